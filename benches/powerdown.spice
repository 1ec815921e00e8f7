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
tran 5n 2u

* supply and reference pin currents over the second microsecond, 16 clock cycles; the pin
* current is taken after the bond wire, because the package capacitor is still recharging
* through its 10 ohm from the supply ramp. The supply current is flat from 1 us on (0.806 uA in
* each half microsecond from 1 to 3 us at ff_hot), while the reference pin's still falls as the
* top plates relax (0.18 uA from 1 to 1.5 us, 0.07 uA from 2.5 to 3 us), so this window reads
* about 0.06 uA higher than the third microsecond and the deck runs a third shorter (this deck
* at 65f5bc6, run to 3 us with those averages added, in ngspice at ff_hot)
meas tran vdda_current avg i(vdda_source) from=1u to=2u
meas tran vddd_current avg i(vddd_source) from=1u to=2u
meas tran reference_current avg i(lref) from=1u to=2u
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
meas tran dec_p_v avg v(dec_p) from=1u to=2u
meas tran dec_n_v avg v(dec_n) from=1u to=2u
.endc

.end
