bhasar power at 1 MS/s: supply and reference charge over two conversions after wake-up

.param release = 500n
.param first_valid = 3.512u
.param frame = 1u
.param change = 20n

.include benches/macro.spice

* three conversions at different codes, so the reference charge is not that of one code
vinp inp_source 0 pwl(0 {0.6+0.225} {first_valid+change} {0.6+0.225} {first_valid+change+1n} {0.6-0.375}
+ {first_valid+frame+change} {0.6-0.375} {first_valid+frame+change+1n} {0.6+0.525})
vinn inn_source 0 pwl(0 {0.6-0.225} {first_valid+change} {0.6-0.225} {first_valid+change+1n} {0.6+0.375}
+ {first_valid+frame+change} {0.6+0.375} {first_valid+frame+change+1n} {0.6-0.525})
rinp inp_source inp 1k
rinn inn_source inn 1k

.include benches/sequencer_cosim.spice
.include benches/output_loads.spice

.control
save valid supply_a supply_d vref vdda vddd i(vdda_source) i(vddd_source) i(lref)
tran 0.5n 5.8u
let supply = @vlevel[dc]
let half = supply/2

* two whole frames, from the first valid edge to the third
meas tran start when v(valid)=$&half rise=1
meas tran stop when v(valid)=$&half rise=3
let span = stop - start
* each supply at its source, which the 1 ohm of its feed to the macro separates from the other;
* the reference at its pin, after the bond wire, since the package capacitor behind the bond
* carries part of each frame's charge
let analog_power = -v(supply_a)*i(vdda_source)
let logic_power = -v(supply_d)*i(vddd_source)
let reference_power = v(vref)*i(lref)
meas tran analog_energy integ analog_power from=$&start to=$&stop
meas tran logic_energy integ logic_power from=$&start to=$&stop
meas tran reference_energy integ reference_power from=$&start to=$&stop
meas tran vdda_v avg v(supply_a) from=$&start to=$&stop
meas tran vddd_v avg v(supply_d) from=$&start to=$&stop
let vdda_uw = analog_energy/span*1e6
let vddd_uw = logic_energy/span*1e6
let analog = vdda_uw + vddd_uw
let reference = reference_energy/span*1e6
echo vdda_v = $&vdda_v
echo vddd_v = $&vddd_v
echo vdda_uw = $&vdda_uw
echo vddd_uw = $&vddd_uw
echo analog_uw = $&analog
echo reference_uw = $&reference
let both = analog + reference
echo macro_uw = $&both
.endc

.end
