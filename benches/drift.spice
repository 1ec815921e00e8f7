offset drift of the comparator with the calibration code held from 27 C
* the sequencer (rtl/sequencer.sv) runs in Verilator through d_cosim, in a bench wrapper that
* forces calibration codes and searches the input for the trip point; each tran sets the
* circuit up again, and d_cosim with it, so the sequencer starts from reset in every run and
* the held code passes from run to run in the sources vheld0 to vheld5
* 27 C: wake-up calibration, then trip searches at the sequencer's code and at code 32;
* -40 C and 125 C: the same searches with that code held, in the same mismatch sample
* offset_mv is the larger trip magnitude of the two held runs; raw_*_mv are the trips at
* code 32, and sensor_*_mv a diode-connected nfet's gate voltage, which shows that the
* kit's models followed each change of temperature

.param period=62.5n release=100n
.param stop_cal=4.8u stop_held=1.8u
* XSPICE devices cut trtol to 1, which costs steps everywhere: tick sets the step where it counts
.option xtrtol=7
.param lsb={64m/1024}
.csparam stop_cal={stop_cal} stop_held={stop_held} lsb={lsb}

vdd supply 0 {vdd}
rdd supply vdda 1
vcm cm 0 0.6

* input: the trip search's code (lsb a code, 512 at zero)
bip inp_source 0 v = 0.6 + {lsb}*(512*v(a9) + 256*v(a8) + 128*v(a7) + 64*v(a6) + 32*v(a5) + 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0) - 512)
rip inp_source inp 1k
rin cm inn 1k
* one array's capacitance on each input
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52

* sequencer clock, power-down
vclk clock 0 pulse(0 {vdd} 20n 1n 1n {period/2-1n} {period})
vpd powerdown 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
* the held code, set between runs
vhold hold 0 0
vheld0 held0 0 0
vheld1 held1 0 0
vheld2 held2 0 0
vheld3 held3 0 0
vheld4 held4 0 0
vheld5 held5 0 0
ain [clock powerdown dec_p dec_n held0 held1 held2 held3 held4 held5 hold] [d_clk d_pd d_dec_p d_dec_n d_held0 d_held1 d_held2 d_held3 d_held4 d_held5 d_hold] to_logic
* the latch's own outputs, which end each decision's fine time steps
alatch [xdut.outp xdut.outn] [d_latch_p d_latch_n] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

.model sequencer d_cosim simulation="$ROOT/build/cosim/drift_cosim.so"
* a vector's bits are listed from its most significant
aseq [d_latch_n d_latch_p d_hold d_held5 d_held4 d_held3 d_held2 d_held1 d_held0 d_dec_n d_dec_p d_pd d_clk] [d_tick d_strobe d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_short d_trim d_comp_clk d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0 d_ready] sequencer

aout [d_ready d_cal0 d_cal1 d_cal2 d_cal3 d_cal4 d_cal5 d_comp_clk d_trim d_short] [ready cal0 cal1 cal2 cal3 cal4 cal5 clock_out trim short] to_supply
.model to_supply dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
acode [d_a0 d_a1 d_a2 d_a3 d_a4 d_a5 d_a6 d_a7 d_a8 d_a9 d_strobe] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 strobe] to_unit
.model to_unit dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* tick's edges set ngspice's time step through each decision
atick [d_tick] [tick] to_tick
.model to_tick dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
rtick tick 0 1k

rclk clock_out comp_clk 50
* the sequencer's input cells on dec_p and dec_n, ahead of the comparator as in the offset
* bench, so that a sample draws the same mismatch in both
.include benches/decision_load.spice
xload dec_p dec_n vdda 0 decision_load
cready ready 0 10f
xdut inp inn comp_clk short trim dec_p dec_n cal0 cal1 cal2 cal3 cal4 cal5 vdda 0 comparator

* temperature sensor: the simulator's temperature, and a kit nfet's gate voltage at 1 uA;
* after the comparator, so that its mismatch draw leaves the comparator's as it is
btemp temp_c 0 v=temper
isense vdda sense 1u
xsense sense sense 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save inp inn cal0 cal1 cal2 cal3 cal4 cal5 strobe sense temp_c
let supply = @vdd[dc]
let temps = vector(3)
let temps[0] = 27
let temps[1] = -40
let temps[2] = 125
let trips = vector(3)
let raws = vector(3)
let codes = vector(3)
let sensors = vector(3)
let readback = vector(3)
let k = 0
* calibration at 27 C at any corner; option temp reaches the models at the next tran, which
* sets the circuit up again at that temperature; the mismatch drawn at parse time stays
while k < 3
  let t = temps[k]
  option temp=$&t
  if k = 0
    tran 5n $&stop_cal
  else
    tran 5n $&stop_held
  end
  let vin = v(inp) - v(inn)
  let code_wave = (v(cal0) + 2*v(cal1) + 4*v(cal2) + 8*v(cal3) + 16*v(cal4) + 32*v(cal5))/supply
  meas tran sensor find v(sense) at=50n
  meas tran sim_temp find v(temp_c) at=50n
  let sensors[k] = sensor*1e3
  let readback[k] = sim_temp
  * the two searches, read while each result is held; every measure has its own name, and
  * each tran's results stand in a new plot, so none can fall back on an earlier value
  meas tran strobe_first when v(strobe)=0.5 fall=1
  let at_first = strobe_first - 2n
  meas tran held_first find vin at=$&at_first
  meas tran code_now find code_wave at=$&at_first
  let trips[k] = (held_first + lsb/2)*1e3
  let codes[k] = code_now
  meas tran strobe_second when v(strobe)=0.5 fall=2
  let at_second = strobe_second - 2n
  meas tran held_second find vin at=$&at_second
  let raws[k] = (held_second + lsb/2)*1e3
  if k = 0
    * hold the sequencer's code
    let code = code_now
    let b0 = code - 2*floor(code/2)
    let b1 = floor(code/2) - 2*floor(code/4)
    let b2 = floor(code/4) - 2*floor(code/8)
    let b3 = floor(code/8) - 2*floor(code/16)
    let b4 = floor(code/16) - 2*floor(code/32)
    let b5 = floor(code/32)
    alter vheld0 dc = b0*supply
    alter vheld1 dc = b1*supply
    alter vheld2 dc = b2*supply
    alter vheld3 dc = b3*supply
    alter vheld4 dc = b4*supply
    alter vheld5 dc = b5*supply
    alter vhold dc = supply
  end
  let k = k + 1
end

let code = codes[0]
let trip_27 = trips[0]
let trip_cold = trips[1]
let trip_hot = trips[2]
let offset = abs(trip_cold)
if abs(trip_hot) > offset
  let offset = abs(trip_hot)
end
let raw_27 = raws[0]
let raw_cold = raws[1]
let raw_hot = raws[2]
* the held runs must have used the calibrated code
let held_code_error = abs(codes[1] - code) + abs(codes[2] - code)
let temp_27 = readback[0]
let temp_cold = readback[1]
let temp_hot = readback[2]
let sensor_27 = sensors[0]
let sensor_cold = sensors[1]
let sensor_hot = sensors[2]
echo code = $&code
echo held_code_error = $&held_code_error
echo trip_27_mv = $&trip_27
echo trip_cold_mv = $&trip_cold
echo trip_hot_mv = $&trip_hot
echo offset_mv = $&offset
echo raw_27_mv = $&raw_27
echo raw_cold_mv = $&raw_cold
echo raw_hot_mv = $&raw_hot
echo temp_27_c = $&temp_27
echo temp_cold_c = $&temp_cold
echo temp_hot_c = $&temp_hot
echo sensor_27_mv = $&sensor_27
echo sensor_cold_mv = $&sensor_cold
echo sensor_hot_mv = $&sensor_hot
.endc
.end
