bhasar power-down current: whole macro with the synthesised sequencer as kit transistors, clock running

.include build/sequencer/sequencer.spice
.include build/sequencer/sky130_fd_sc_hd_junctions.spice

* pd is never released
.param release = 1

.include benches/macro.spice

* inputs at the common mode
vcm cm 0 0.6
rinp cm inp 1k
rinn cm inn 1k

xsequencer clk pd dec_p dec_n sample short trim comp_clk cal0 cal1 cal2 cal3 cal4 cal5
+ dn_p0 dn_p1 dn_p2 dn_p3 dn_p4 dn_p5 dn_p6 dn_p7 dn_p8
+ up_p0 up_p1 up_p2 up_p3 up_p4 up_p5 up_p6 up_p7 up_p8
+ dn_n0 dn_n1 dn_n2 dn_n3 dn_n4 dn_n5 dn_n6 dn_n7 dn_n8
+ up_n0 up_n1 up_n2 up_n3 up_n4 up_n5 up_n6 up_n7 up_n8
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid ready vddd vss sequencer

.include benches/output_loads.spice

.control
save i(vdda_source) i(vddd_source) i(lref) dec_p dec_n
* a 5 ns step limit gave the same averages as 1 ns within 0.03% at ff_hot, in less time
tran 5n 3u

* supply and reference pin currents over the last microsecond, 16 clock cycles; the pin
* current is taken after the bond wire, because the package capacitor is still recharging
* through its 10 ohm from the supply ramp
meas tran vdda_current avg i(vdda_source) from=2u to=3u
meas tran vddd_current avg i(vddd_source) from=2u to=3u
meas tran reference_current avg i(lref) from=2u to=3u
let vdda_ua = -vdda_current*1e6
let vddd_ua = -vddd_current*1e6
let supply_ua = vdda_ua + vddd_ua
let reference_ua = reference_current*1e6
* the top plates still relax from the power-up ramp through junctions, so the pin can
* return charge to vref: its magnitude counts, never a credit
let total = supply_ua + abs(reference_ua)
echo vdda_ua = $&vdda_ua
echo vddd_ua = $&vddd_ua
echo supply_ua = $&supply_ua
echo reference_ua = $&reference_ua
echo current_ua = $&total
* the set-reset latch holds one decision line high at vdda through power-down, into the
* sequencer's cells on vddd
meas tran dec_p_v avg v(dec_p) from=2u to=3u
meas tran dec_n_v avg v(dec_n) from=2u to=3u
.endc

.end
