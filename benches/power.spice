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
save valid supply vref_source i(vdd) i(vref)
tran 0.5n 5.8u
let supply = @vlevel[dc]
let half = supply/2

* two whole frames, from the first valid edge to the third
meas tran start when v(valid)=$&half rise=1
meas tran stop when v(valid)=$&half rise=3
let span = stop - start
meas tran supply_charge integ i(vdd) from=$&start to=$&stop
meas tran reference_charge integ i(vref) from=$&start to=$&stop
let analog = -supply*supply_charge/span*1e6
let reference = -1.2*reference_charge/span*1e6
echo analog_uw = $&analog
echo reference_uw = $&reference
let both = analog + reference
echo macro_uw = $&both
.endc

.end
