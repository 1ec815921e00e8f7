decision time of the comparator with the full calibration bank
* the search finds the trip point at codes 0 and 63, then times a decision 1 mV beyond it on both sides

.param first=10n second=200n

vdd supply 0 {vdd}
rdd supply vdda 1
vcm cm 0 0.6
vip inp_source cm pwl(0 0 1 0)
rip inp_source inp 1k
rin cm inn 1k
* one array's capacitance on each input
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52

* two clock pulses, the second after the input has settled to its new value
vclk clock_source 0 pwl(0 0 {first} 0 {first+1n} {vdd} {first+32n} {vdd} {first+33n} 0 {second} 0 {second+1n} {vdd} {second+32n} {vdd} {second+33n} 0)
rclk clock_source comp_clk 50
vsh short 0 0
vtr trim 0 0
vc0 cal0 0 0
vc1 cal1 0 0
vc2 cal2 0 0
vc3 cal3 0 0
vc4 cal4 0 0
vc5 cal5 0 0
.include benches/decision_load.spice
xload dec_p dec_n vdda 0 decision_load
xdut inp inn comp_clk short trim dec_p dec_n cal0 cal1 cal2 cal3 cal4 cal5 vdda 0 comparator

.control
let supply = @vdd[dc]
let half = supply/2
let worst = 0
let code = 0
while code < 2
  let level = code*supply
  alter vc0 dc = $&level
  alter vc1 dc = $&level
  alter vc2 dc = $&level
  alter vc3 dc = $&level
  alter vc4 dc = $&level
  alter vc5 dc = $&level

  * trip point, from the latch state at the end of the first pulse; the bank's ends lie near
  * 60 mV at ff_hot on the schematic, which has no wiring on the pre-amplifier outputs
  let low = -0.12
  let high = 0.12
  let step = 0
  while step < 15
    let middle = (low + high)/2
    alter vip pwl = [ 0 $&middle 1 $&middle ]
    tran 0.05n 40n
    let last = length(time) - 1
    let difference = v(xdut.outp)[last] - v(xdut.outn)[last]
    set difference = $&difference
    setplot const
    destroy all
    if $difference > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trip = (low + high)/2
  let trip_mv = trip*1000
  let cal = code*63
  echo trip_mv_cal{$&cal} = $&trip_mv
  
  * 1 mV beyond the trip point, after a first decision 20 mV the other way
  let side = -1
  while side < 2
    let before = trip - side*0.02
    let after = trip + side*0.001
    alter vip pwl = [ 0 $&before 60n $&before 61n $&after 1 $&after ]
    tran 0.05n 260n
    meas tran clock_edge when v(comp_clk)=$&half rise=2
    if side > 0
      meas tran output_edge when v(dec_p)=$&half rise=1 from=150n
    else
      meas tran output_edge when v(dec_n)=$&half rise=1 from=150n
    end
    let delay = (output_edge - clock_edge)*1e9
    set delay = $&delay
    setplot const
    destroy all
    let delay = $delay
    if side > 0
      echo delay_ns_cal{$&cal}_above = $&delay
    else
      echo delay_ns_cal{$&cal}_below = $&delay
    end
    if delay > worst
      let worst = delay
    end
    let side = side + 2
  end
  let code = code + 1
end
echo time_ns = $&worst
.endc
.end
