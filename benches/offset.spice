offset of the comparator before and after the sequencer's wake-up calibration
* the sequencer (rtl/sequencer.sv) runs in Icarus through d_cosim, in a bench wrapper that
* can also force calibration codes and search the input for the trip point
* wake-up calibration, then a slow ramp through zero in conversion mode, then trip searches
* with the comparator clocked every cycle: residual_mv is the trip at the calibrated code,
* searched in 62.5 uV steps and bracketed by a decision on either side of the result;
* raw_mv at code 32, step_mv from codes 32 and 33, trim_shift_mv from trim at code 32, and
* the trip points at codes 0 and 63, the reach of the bank; margin_mv is how far the nearer
* end lies beyond zero input. The ramp's trip is a check on the search within its bracket
* load-capacitance calibration (An Analysis on a Dynamic Amplifier and Calibration Methods
* for a Pseudo-Differential Dynamic Comparator, section 3): a code moves the trip by one unit
* on each side, so the trim's single unit is half a step; the search keeps a bit when
* dec_p wins, so it rounds only if trim moves the trip down

.param period=62.5n release=100n
.param ramp_start=3.1u ramp_stop=6.4u range=1.6m measure_start=6.5u stop=12.2u
* XSPICE devices cut trtol to 1, which costs steps everywhere: tick sets the step where it counts
.option xtrtol=7
* decisions within a search step of the trip scatter at reltol=1e-4
.options reltol=1e-5
.param lsb={64m/1024}
.csparam stop={stop} ramp_start={ramp_start} ramp_stop={ramp_stop} range={range} measure_start={measure_start} lsb={lsb}

vdd supply 0 {vdd}
rdd supply vdda 1
vcm cm 0 0.6

* input: the ramp, and the trip search's input code (lsb a code, 512 at zero, four lsb when
* wide, a quarter when fine)
vramp ramp 0 pwl(0 0 {ramp_start} 0 {ramp_start+100n} {-range} {ramp_stop} {range} {ramp_stop+10n} 0)
bip inp_source 0 v = 0.6 + v(ramp) + {lsb}*(1 + 3*v(wide))*(1 - 0.75*v(fine))*(512*v(a9) + 256*v(a8) + 128*v(a7) + 64*v(a6) + 32*v(a5) + 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0) - 512)
rip inp_source inp 1k
rin cm inn 1k
* one array's capacitance on each input
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52

* sequencer clock, power-down, measure phase
vclk clock 0 pulse(0 {vdd} 20n 1n 1n {period/2-1n} {period})
vpd powerdown 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
vms measure 0 pwl(0 0 {measure_start} 0 {measure_start+1n} {vdd})
ain [clock powerdown dec_p dec_n measure] [d_clk d_pd d_dec_p d_dec_n d_measure] to_logic
* the latch's own outputs, which end each decision's fine time steps
alatch [xdut.outp xdut.outn] [d_latch_p d_latch_n] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/offset_cosim.vvp"]
* a vector's bits are listed from its most significant
aseq [d_latch_n d_latch_p d_measure d_dec_n d_dec_p d_pd d_clk] [d_span4 d_span3 d_span2 d_span1 d_span0 d_ordered d_bracketed d_fine d_wide d_tick d_strobe d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_short d_trim d_comp_clk d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0 d_ready] sequencer

aout [d_ready d_cal0 d_cal1 d_cal2 d_cal3 d_cal4 d_cal5 d_comp_clk d_trim d_short] [ready cal0 cal1 cal2 cal3 cal4 cal5 clock_out trim short] to_supply
.model to_supply dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
acode [d_a0 d_a1 d_a2 d_a3 d_a4 d_a5 d_a6 d_a7 d_a8 d_a9 d_strobe d_wide d_fine] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 strobe wide fine] to_unit
aspan [d_bracketed d_ordered d_span0 d_span1 d_span2 d_span3 d_span4] [bracketed ordered span0 span1 span2 span3 span4] to_unit
.model to_unit dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* tick's edges set ngspice's time step through each decision
atick [d_tick] [tick] to_tick
.model to_tick dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
rtick tick 0 1k

rclk clock_out comp_clk 50
.include benches/decision_load.spice
xload dec_p dec_n vdda 0 decision_load
cready ready 0 10f
xdut inp inn comp_clk short trim dec_p dec_n cal0 cal1 cal2 cal3 cal4 cal5 vdda 0 comparator

.control
let supply = @vdd[dc]
let half = supply/2
tran 5n $&stop
let vin = v(inp) - v(inn)
let span_wave = v(span0) + 2*v(span1) + 4*v(span2) + 8*v(span3) + 16*v(span4)
let code_wave = (v(cal0) + 2*v(cal1) + 4*v(cal2) + 8*v(cal3) + 16*v(cal4) + 32*v(cal5))/supply

* calibration
meas tran ready_edge when v(ready)=$&half rise=1
meas tran code find code_wave at=$&ramp_start
let ready_us = ready_edge*1e6

* ramp: the first high decision, and the low one before it
let search_from = ramp_start + 200n
let flip = 0
meas tran flip when v(dec_p)=$&half rise=1 from=$&search_from to=$&ramp_stop
if flip > 0
  let edge_from = flip - 20n
  meas tran edge when v(comp_clk)=$&half rise=1 from=$&edge_from
  let before_to = edge - 10n
  meas tran before when v(comp_clk)=$&half rise=last from=$&search_from to=$&before_to
  meas tran vin_edge find vin at=$&edge
  meas tran vin_before find vin at=$&before
  let ramp_trip = (vin_edge + vin_before)/2
  let ramp_bracket = vin_edge - vin_before
else
  * no flip: the trip lies beyond the ramp, which then cannot agree with the search
  let ramp_trip = range
  let ramp_bracket = 0
end

* trip searches, read while each result is held: the trip lies midway across the region
* between the highest level decided low and the lowest decided high, and the bracket is that
* region, plus one step where the decisions overlap; a search that never decided both ways is
* known only within its range
let trips = vector(6)
let brackets = vector(6)
let k = 0
while k < 6
  let count = k + 1
  meas tran strobe_end when v(strobe)=0.5 fall=$&count
  let at_end = strobe_end - 2n
  meas tran held find vin at=$&at_end
  meas tran both find v(bracketed) at=$&at_end
  meas tran ordered_at find v(ordered) at=$&at_end
  meas tran span_at find span_wave at=$&at_end
  let width = lsb
  if k = 0
    let width = lsb/4
  end
  if k > 3
    let width = 4*lsb
  end
  let span = floor(span_at + 0.5)
  let trips[k] = held + span*width/2
  let brackets[k] = span*width
  if ordered_at < 0.5
    let brackets[k] = (span + 1)*width
  end
  if both < 0.5
    let brackets[k] = 1024*width
  end
  let k = k + 1
end

let trip = trips[0]
let residual = abs(trip)*1e3
let trip_mv = trip*1e3
let residual_bracket = brackets[0]*1e3
let raw = trips[1]*1e3
let step = (trips[2] - trips[1])*1e3
let trim_shift = (trips[3] - trips[1])*1e3
let trim_units = trim_shift/step*2
let bottom = trips[4]*1e3
let top = trips[5]*1e3
let margin = -bottom
if top < margin
  let margin = top
end
let search_bracket = brackets[1]
if brackets[2] > search_bracket
  let search_bracket = brackets[2]
end
if brackets[3] > search_bracket
  let search_bracket = brackets[3]
end
let search_bracket = search_bracket*1e3
let reach_bracket = brackets[4]
if brackets[5] > reach_bracket
  let reach_bracket = brackets[5]
end
let reach_bracket = reach_bracket*1e3

* residual within half a step plus 62.5 uV: at most 1
let rounding = residual/(abs(step)/2 + 0.0625)

* the ramp agrees with the search when their trips lie within half of both brackets
let ramp_trip_mv = ramp_trip*1e3
let ramp_bracket_mv = ramp_bracket*1e3
let ramp_agreement = abs(ramp_trip - trip)/(ramp_bracket/2 + brackets[0]/2)
echo ready_us = $&ready_us
echo code = $&code
echo trip_mv = $&trip_mv
echo residual_mv = $&residual
echo residual_bracket_mv = $&residual_bracket
echo rounding = $&rounding
echo ramp_trip_mv = $&ramp_trip_mv
echo ramp_bracket_mv = $&ramp_bracket_mv
echo ramp_agreement = $&ramp_agreement
echo raw_mv = $&raw
echo step_mv = $&step
echo trim_shift_mv = $&trim_shift
echo trim_units = $&trim_units
echo search_bracket_mv = $&search_bracket
echo trip_code0_mv = $&bottom
echo trip_code63_mv = $&top
echo reach_bracket_mv = $&reach_bracket
echo margin_mv = $&margin
.endc
.end
