bootstrap switch settling and sampled error on one array side
* inputs of 0.05, 0.6 and 1.15 V, each sampled after the far rail was held

.param frame = 1u
.param first = 100n
.param width = {3.5*62.5n}

vdd supply 0 {vdd}
rdd supply vdda 1
vlevel level 0 {vdd}

* reference: package decoupling, bond wire
vref vref_source 0 1.2
rref vref_source vref_package 10
cref vref_package 0 100n
lref vref_package vref_bond 1n
rbond vref_bond vref 1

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

* array side in its sampling state, its top-plate route and the comparator input
xdac top vref 0 vdda 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
cwire_top top 0 35f
vcm cm 0 0.6
rcm cm other 1k
xother other 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcomparator top other 0 0 0 decision_p decision_n 0 0 0 0 0 level vdda 0 comparator
cdp decision_p 0 10f
cdn decision_n 0 10f

.control
save in_source top sample
tran 0.1n 5.4u
let supply = @vlevel[dc]
let half = supply/2

* error at the end of each window, just before the switch opens, and the held value after
let frames = vector(3)
let frames[0] = 1
let frames[1] = 3
let frames[2] = 5
let worst = 0
let lowest = 1e3
let highest = -1e3
let index = 0
while index < 3
  let fall = frames[index] + 1
  meas tran open when v(sample)=$&half fall=$&fall
  let before = open - 1n
  let after = open + 20n
  meas tran input find v(in_source) at=$&before
  meas tran settled find v(top) at=$&before
  meas tran held find v(top) at=$&after
  let error_mv = (settled - input)*1000
  let held_mv = (held - input)*1000
  let input_mv = input*1000
  echo input_mv_{$&index} = $&input_mv
  echo window_error_mv_{$&index} = $&error_mv
  echo held_error_mv_{$&index} = $&held_mv
  if abs(error_mv) > worst
    let worst = abs(error_mv)
  end
  if held_mv < lowest
    let lowest = held_mv
  end
  if held_mv > highest
    let highest = held_mv
  end
  let index = index + 1
end

* the held error's common part cancels between the two sides; its spread over the input does not
let spread = highest - lowest
echo error_mv = $&worst
echo held_spread_mv = $&spread
.endc
.end
