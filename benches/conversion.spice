bhasar whole converter, one conversion: power-up in power-down, wake-up with calibration, one dc input
* the adc deck's first conversion alone, for the crossing corners; 1.05 V is the input that
* the gain error moves most

.param lsb = {2.4/1024}
.param release = 500n
.param input = 1.05
.csparam lsb={lsb} input={input}

.include benches/macro.spice

* differential input, each side through 1 kohm
vinp inp_source 0 {0.6+input/2}
vinn inn_source 0 {0.6-input/2}
rinp inp_source inp 1k
rinn inn_source inn 1k

.include benches/sequencer_cosim.spice
.include benches/output_loads.spice

.control
save pd valid data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
* the first valid edge comes at 3.51 us
tran 0.5n 3.6u
let supply = @vlevel[dc]
let half = supply/2

meas tran release_time when v(pd)=$&half fall=1
meas tran valid_edge when v(valid)=$&half rise=1
let wake = (valid_edge - release_time)*1e6
echo wake_us = $&wake

* the code, read 10 ns after the valid edge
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
let error = abs(code + 0.5 - 512 - input/lsb)
echo code = $&code
echo code_error_lsb = $&error
.endc

.end
