input-referred noise of the comparator, an estimate from .noise at mid-integration
* ngspice has no periodic noise analysis and its devices make no noise in a transient, so
* this is an estimate: a transient finds the pre-amplifier's mid-integration point and its
* integration time tint, a second copy is held at that point, and .noise gives the
* input-referred density, integrated over the integration bandwidth 1/(2 tint).
* The dynamic pre-amplifier integrates its drain current on C for tint, so its thermal
* noise reaches the input as the density 4kT gamma/gm over the bandwidth 1/(2 tint), and
* equals 4kT gamma/(C G) with the gain G = gm tint/C (An Analysis on a Dynamic Amplifier
* and Calibration Methods for a Pseudo-Differential Dynamic Comparator, section 2.2,
* eqs. 26 and 30); eq. 30, with lambda neglected and the initial kT/C noise in full, is
* printed beside it as formula_mv. The calibration bank sits at its middle code (section 3).

.param first=10n step=1m
.option sparse
* KLU gives wrong .noise results

vdd supply 0 {vdd}
rdd supply vdda 1
vcm cm 0 0.6

* transient copy: a step input sets the gain, the clock starts one integration
vip inp_source cm dc {step}
rip inp_source inp 1k
rin cm inn 1k
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
vclk clock_source 0 pwl(0 0 {first} 0 {first+1n} {vdd} {first+32n} {vdd} {first+33n} 0)
rclk clock_source comp_clk 50
vsh short 0 0
vtr trim 0 0
vc0 cal0 0 0
vc1 cal1 0 0
vc2 cal2 0 0
vc3 cal3 0 0
vc4 cal4 0 0
vc5 cal5 0 {vdd}
.include benches/decision_load.spice
xload dec_p dec_n vdda 0 decision_load
xdut inp inn comp_clk short trim dec_p dec_n cal0 cal0 cal0 cal0 cal0 cal5 vdda 0 comparator

* held copy: clock high, both outputs held at the mid-integration level through
* inductors that carry the drain current at DC; they are noiseless and shunt the drain's
* signal and noise alike, so the input-referred density holds down to the lowest frequency.
* A larger inductor stops ngspice's transient at its first step.
* its inputs are driven straight, so that the noise is referred to the comparator's own
* pins: behind the 1 kohm and the array's capacitance the signal rolls off above 30 MHz
* while the devices' noise does not
vhip hinp cm dc 0 ac 1
vhclk hclock_source 0 {vdd}
rhclk hclock_source hcomp_clk 50 noisy=0
xhload hdec_p hdec_n vdda 0 decision_load
xhold hinp cm hcomp_clk 0 0 hdec_p hdec_n 0 0 0 0 0 cal5 vdda 0 comparator
vhold level 0 1.4
lhp level xhold.outp_int 1m
lhn level xhold.outn_int 1m
* probe for the node capacitance, idle during .noise
iprobe 0 xhold.outp_int dc 0 ac 0

.control
let supply = @vdd[dc]
let half = supply/2
tran 0.01n 40n
let common = (v(xdut.outp_int) + v(xdut.outn_int))/2
meas tran clock_edge when v(comp_clk)=$&half rise=1
* integration ends when the latch decides
meas tran latch_edge when v(xdut.outp)=$&half rise=1
let tint = latch_edge - clock_edge
let tmid = clock_edge + tint/2
meas tran level_mid find common at=$&tmid
meas tran level_end find common at=$&latch_edge
meas tran split_n find v(xdut.outn_int) at=$&latch_edge
meas tran split_p find v(xdut.outp_int) at=$&latch_edge
let gain = (split_n - split_p)/@vip[dc]
set tint = $&tint
set gain = $&gain
set level_mid = $&level_mid
set level_end = $&level_end
setplot const
let tint = $tint
let gain = $gain
let level_mid = $level_mid
let fstop = 1/(2*tint)
let tint_ns = tint*1e9
echo tint_ns = $&tint_ns
echo level_mid_v = $&level_mid
echo level_end_v = $level_end
echo gain = $&gain

alter vhold dc = $&level_mid
* from 1 kHz, so the pair's flicker noise counts down to a millisecond
noise v(xhold.outp_int, xhold.outn_int) vhip dec 50 1k $&fstop
let total = inoise_total
set total = $&total
setplot noise1
let last = length(inoise_spectrum) - 1
let density_low = inoise_spectrum[0]*1e9
let density_high = inoise_spectrum[last]*1e9
echo density_nv_1khz = $&density_low
echo density_nv_top = $&density_high
setplot const
let estimate = $total*1e3
echo estimate_mv = $&estimate

* node capacitance from the impedance at the band's top, for the formula
alter @vhip[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 $&fstop $&fstop
let impedance = abs(v(xhold.outp_int))
set impedance = $&impedance
setplot const
let capacitance = 1/(2*pi*fstop*$impedance)
let kt = 1.380649e-23*(@rip[temp] + 273.15)
let gamma = 2/3
let formula = sqrt(2*kt/(capacitance*abs(gain))*(2*gamma + 1/abs(gain)))*1e3
let capacitance_ff = capacitance*1e15
echo capacitance_ff = $&capacitance_ff
echo formula_mv = $&formula
echo estimate_mv is an estimate from .noise at mid-integration, formula_mv the seed's formula
.endc
.end
