bhasar whole converter: power-up in power-down, wake-up with calibration, eight dc conversions

.param lsb = {2.4/1024}
.param release = 500n
* first valid code after release, from the sequencer's fixed schedule; the deck reads the
* actual valid edges, so a wrong schedule shows up as code errors, never as a pass
.param first_valid = 3.512u
.param frame = 1u
.param change = 20n

.include benches/macro.spice

* differential input, each side through 1 kohm, one value a frame
vinp inp_source 0 pwl(0 {0.6+0.075} {first_valid+change} {0.6+0.075} {first_valid+change+1n} {0.6-0.075}
+ {first_valid+frame+change} {0.6-0.075} {first_valid+frame+change+1n} {0.6+0.225}
+ {first_valid+2*frame+change} {0.6+0.225} {first_valid+2*frame+change+1n} {0.6-0.225}
+ {first_valid+3*frame+change} {0.6-0.225} {first_valid+3*frame+change+1n} {0.6+0.375}
+ {first_valid+4*frame+change} {0.6+0.375} {first_valid+4*frame+change+1n} {0.6-0.375}
+ {first_valid+5*frame+change} {0.6-0.375} {first_valid+5*frame+change+1n} {0.6+0.525}
+ {first_valid+6*frame+change} {0.6+0.525} {first_valid+6*frame+change+1n} {0.6-0.525})
vinn inn_source 0 pwl(0 {0.6-0.075} {first_valid+change} {0.6-0.075} {first_valid+change+1n} {0.6+0.075}
+ {first_valid+frame+change} {0.6+0.075} {first_valid+frame+change+1n} {0.6-0.225}
+ {first_valid+2*frame+change} {0.6-0.225} {first_valid+2*frame+change+1n} {0.6+0.225}
+ {first_valid+3*frame+change} {0.6+0.225} {first_valid+3*frame+change+1n} {0.6-0.375}
+ {first_valid+4*frame+change} {0.6-0.375} {first_valid+4*frame+change+1n} {0.6+0.375}
+ {first_valid+5*frame+change} {0.6+0.375} {first_valid+5*frame+change+1n} {0.6-0.525}
+ {first_valid+6*frame+change} {0.6-0.525} {first_valid+6*frame+change+1n} {0.6+0.525})
rinp inp_source inp 1k
rinn inn_source inn 1k

.include benches/sequencer_cosim.spice
.include benches/output_loads.spice

.control
save pd valid ready data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 comp_clk cal0 cal1 cal2 cal3 cal4 cal5
tran 0.5n 10.6u

* wake-up waveform to 4.6 us, resampled every 10 ns to keep the file small
set tranplot = $curplot
setplot new
let time = vector(461)*10n
setscale time
let pd = interpolate({$tranplot}.v(pd))
let ready = interpolate({$tranplot}.v(ready))
let valid = interpolate({$tranplot}.v(valid))
let comp_clk = interpolate({$tranplot}.v(comp_clk))
let cal0 = interpolate({$tranplot}.v(cal0))
let cal1 = interpolate({$tranplot}.v(cal1))
let cal2 = interpolate({$tranplot}.v(cal2))
let cal3 = interpolate({$tranplot}.v(cal3))
let cal4 = interpolate({$tranplot}.v(cal4))
let cal5 = interpolate({$tranplot}.v(cal5))
set wr_singlescale wr_vecnames
wrdata wakeup.txt pd ready valid comp_clk cal0 cal1 cal2 cal3 cal4 cal5
unset wr_singlescale wr_vecnames
setplot $tranplot

let supply = @vlevel[dc]
let half = supply/2
let lsb = 2.4/1024

meas tran release_time when v(pd)=$&half fall=1
meas tran first_edge when v(valid)=$&half rise=1
meas tran ready_edge when v(ready)=$&half rise=1
let wake = (first_edge - release_time)*1e6
echo wake_us = $&wake

* codes, read 10 ns after each valid edge
let inputs = vector(8)
let inputs[0] = 0.15
let inputs[1] = -0.15
let inputs[2] = 0.45
let inputs[3] = -0.45
let inputs[4] = 0.75
let inputs[5] = -0.75
let inputs[6] = 1.05
let inputs[7] = -1.05
let worst = 0
let conversion = 0
while conversion < 8
  let rise = conversion + 1
  meas tran valid_edge when v(valid)=$&half rise=$&rise
  let when = valid_edge + 10n
  let code = 0
  let bit = 0
  while bit < 10
    meas tran level find v(data{$&bit}) at=$&when
    if level > half
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  let error = abs(code + 0.5 - 512 - inputs[conversion]/lsb)
  let input_mv = inputs[conversion]*1000
  echo input_mv_{$&conversion} = $&input_mv
  echo code_{$&conversion} = $&code
  echo error_lsb_{$&conversion} = $&error
  if error > worst
    let worst = error
  end
  let conversion = conversion + 1
end
echo code_error_lsb = $&worst
.endc

.end
