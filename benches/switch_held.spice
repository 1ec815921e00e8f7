bootstrap switch held error over the input, one array side as a capacitor
* inputs of 0.05, 0.6 and 1.15 V, each sampled after the far rail was held

* the spread is hundredths of a millivolt, finer than the default reltol resolves
.options reltol=1e-5

.param frame = 1u
.param first = 100n
.param width = {3.5*62.5n}

vdd supply 0 {vdd}
rdd supply vdda 1

* one value a frame, changed in the middle of each hold: 1.2, 0.05, 1.2, 0.6, 0, 1.15 V
vin in_source 0 pwl(0 1.2
+ {first+0.5*frame} 1.2 {first+0.5*frame+1n} 0.05
+ {first+1.5*frame} 0.05 {first+1.5*frame+1n} 1.2
+ {first+2.5*frame} 1.2 {first+2.5*frame+1n} 0.6
+ {first+3.5*frame} 0.6 {first+3.5*frame+1n} 0
+ {first+4.5*frame} 0 {first+4.5*frame+1n} 1.15)
rin in_source in 1k
cwire_in in 0 20f

* sample as the sequencer makes it: up at a rising clock edge, down 3.5 cycles later at a falling one
vsample sample_source 0 pulse(0 {vdd} {first} 1n 1n {width-1n} {frame})
rsample sample_source sample 50

xdut in top sample vdda 0 bootstrap_switch

* array side in its sampling state: every bottom plate is held at vss or vref, so the side is one
* capacitor of its size to ground; the comparator's input pair (w=16 l=0.5) adds about 70 fF
xarray top 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
cwire_top top 0 35f
cinput top 0 70f

.control
save in_source top sample
tran 0.1n 5.36u
let supply = @vdd[dc]
let half = supply/2

* held value 20 ns after the switch opens, against the input
let frames = vector(3)
let frames[0] = 1
let frames[1] = 3
let frames[2] = 5
let lowest = 1e3
let highest = -1e3
let index = 0
while index < 3
  let fall = frames[index] + 1
  meas tran open when v(sample)=$&half fall=$&fall
  let before = open - 1n
  let after = open + 20n
  meas tran input find v(in_source) at=$&before
  meas tran held find v(top) at=$&after
  let held_mv = (held - input)*1000
  echo held_error_mv_{$&index} = $&held_mv
  if held_mv < lowest
    let lowest = held_mv
  end
  if held_mv > highest
    let highest = held_mv
  end
  let index = index + 1
end

* the common part cancels between the two sides; the spread over the input does not
let spread = highest - lowest
echo held_spread_mv = $&spread
.endc
.end
