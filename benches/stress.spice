bootstrap switch device voltages over full-scale steps between samples
* one switch on one array side; samples of 0 V, then 1.2 V, then 0 V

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

* input steps to the far rail in the middle of each hold
vin in_source 0 pwl(0 0 {first+frame/2} 0 {first+frame/2+1n} 1.2 {first+1.5*frame} 1.2 {first+1.5*frame+1n} 0)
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
save in top sample vdda xdut.boost_bottom xdut.boost_top xdut.connect_gate xdut.discharge xdut.drop
+ xdut.dropped xdut.gate xdut.hold_late xdut.hold_slow xdut.late xdut.release xdut.sample_bar
+ xdut.sample_late xdut.starve
tran 0.05n 2.6u

* every pair of device terminals: gate-drain, gate-source, drain-source and gate-body, and the
* two capacitors, by group of devices in the order of the subcircuit; the boosted nfets
* keep their bodies on vss and are boosted only over an inverted channel, so their gate-to-body
* voltage is not across the oxide and prints apart
let limit = 1.98
let worst = 0*time
let peak = 0
foreach across v(sample)-v(xdut.sample_bar) v(sample) v(xdut.sample_bar) v(sample)-v(vdda) v(xdut.sample_bar)-v(vdda)
+ v(xdut.sample_late)-v(xdut.sample_bar) v(xdut.sample_late) v(xdut.sample_late)-v(vdda)
+ v(xdut.drop)-v(xdut.sample_late) v(xdut.drop)-v(xdut.dropped) v(xdut.sample_late)-v(xdut.dropped) v(xdut.drop) v(xdut.dropped)
+ v(sample)-v(xdut.dropped) v(xdut.drop)-v(sample) v(xdut.drop)-v(vdda)
+ v(xdut.hold_slow)-v(xdut.sample_late) v(xdut.hold_slow)-v(xdut.starve) v(xdut.sample_late)-v(xdut.starve) v(xdut.hold_slow)
+ v(vdda)-v(xdut.starve) v(xdut.starve) v(vdda) v(xdut.hold_slow)-v(vdda)
+ v(xdut.release)-v(xdut.hold_slow) v(xdut.release) v(xdut.release)-v(vdda)
+ v(xdut.hold_late)-v(xdut.release) v(xdut.hold_late)-v(xdut.late) v(xdut.release)-v(xdut.late) v(xdut.hold_late) v(xdut.late)
+ v(sample)-v(xdut.late) v(xdut.hold_late)-v(sample) v(xdut.hold_late)-v(vdda)
+ v(xdut.boost_top)-v(xdut.boost_bottom) v(xdut.gate)-v(vdda) v(xdut.gate)-v(xdut.boost_top) v(vdda)-v(xdut.boost_top)
+ v(xdut.boost_bottom) v(xdut.hold_late)-v(xdut.boost_bottom)
+ v(xdut.gate)-v(xdut.discharge) v(vdda)-v(xdut.discharge) v(xdut.drop)-v(xdut.discharge) v(xdut.discharge)
+ v(xdut.connect_gate)-v(xdut.gate) v(xdut.connect_gate)-v(xdut.boost_top) v(xdut.gate)-v(in) v(xdut.gate)-v(xdut.boost_bottom)
+ v(in)-v(xdut.boost_bottom) v(in) v(xdut.sample_late)-v(xdut.connect_gate) v(xdut.sample_late)-v(xdut.boost_bottom)
+ v(xdut.connect_gate)-v(xdut.boost_bottom) v(xdut.connect_gate) v(xdut.connect_gate)-v(vdda)
+ v(xdut.gate)-v(top) v(in)-v(top) v(top)
  let across = abs($across)
  let worst = (worst + across + abs(worst - across))/2
  let most = maximum(across)
  if most > peak
    let peak = most
  end
  if most > limit + 0.01
    echo over the limit: $across peaks at $&most V
  end
end
* the same boosted node is the protect nfet's drain junction, and boost_top the pfets' well
let body = maximum(v(xdut.gate))
let well = maximum(v(xdut.boost_top))
if well > body
  let body = well
end
echo gate_body_v = $&body

* time above the limit; a rail of the bench's supply is 1.98 V plus microvolts of ripple on
* its 1 ohm feed, so the first millivolt above the limit does not count
let above = worst gt (limit + 0.001)
let over = 0
let index = 1
let steps = length(time)
while index < steps
  if above[index] > 0
    let over = over + time[index] - time[index - 1]
  end
  let index = index + 1
end
let over_ns = over*1e9
echo device_v = $&peak
echo over_ns = $&over_ns
.endc
.end
