cdac drivers: weight 8's two halves from the sequencer's output cells, settling and skew
* one array side; the logic sets weight 8 (dn8 and up8 rise together) and clears it half a
* cycle later. The halves move in opposite directions, so the top plate stays near its level
* and each driver carries its half's whole capacitance, more than in a conversion.
* A half's settling time runs from its logic pin's 50% crossing to the last time its bottom
* plate is farther than 1.17 mV from its final rail. 1.17 mV is 1/2 LSB of the converter
* (2.4 V / 1024 = 2.34 mV), the figure that gen_cdac.py sizes the drivers to; a half of
* weight 8 is a quarter of the side, so on the top plate it is 1/8 LSB: the budget, with margin.

.include build/sequencer/sky130_fd_sc_hd_junctions.spice

.param cycle = 62.5n
.param window = {cycle/2}
.param first = 5n

vdd supply 0 {vdd}
rdda supply vdda 1
rddd supply vddd 1
vlevel level 0 {vdd}

* reference: package decoupling, bond wire, then the spine along the arrays as in bhasar.spice
vref vref_source 0 1.2
rref vref_source vref_package 10
cref vref_package 0 100n
lref vref_package vref_bond 1n
rbond vref_bond vref_pin 1
rwire_vref vref_pin vref 2
cwire_vref vref 0 200f

* logic: the sequencer's output cells (buf_2, as synthesised) from one 0.15 ns edge, each
* behind about 200 um of met2 to the array as the decision lines (0.12 fF and 0.9 ohm an um)
vlogic logic 0 pulse(0 {vdd} {first} 0.15n 0.15n {window-0.15n} {cycle})
xcell_dn logic 0 0 vddd vddd dn8_cell sky130_fd_sc_hd__buf_2
xcell_up logic 0 0 vddd vddd up8_cell sky130_fd_sc_hd__buf_2
rroute_dn dn8_cell dn8 180
croute_dn_near dn8_cell 0 12f
croute_dn_far dn8 0 12f
rroute_up up8_cell up8 180
croute_up_near up8_cell 0 12f
croute_up_far up8 0 12f

* one side; weights 0 to 7 hold their sampling state (r halves at vref, s halves at vss)
xdac top vref 0 vdda 0 0 0 0 0 0 0 0 dn8 0 0 0 0 0 0 0 0 up8 cdac

* top plate floats on its route and the comparator input, as in conversion; the 10 Mohm only
* sets its operating point (46 us with the 4.6 pF side, against a 67.5 ns run)
cwire_top top 0 35f
vcm cm 0 0.6
rbias cm top 10meg
rcm cm other 1k
xother other 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcomparator top other 0 0 0 decision_p decision_n 0 0 0 0 0 level vdda 0 comparator
cdp decision_p 0 10f
cdn decision_n 0 10f

.control
save dn8_cell up8_cell vref v(xdac.bottom8r) v(xdac.bottom8s)
tran 10p 67.5n
let supply = @vlevel[dc]
let half = supply/2
let threshold = 1.17e-3
let rise_edge = 5n
let fall_edge = rise_edge + 31.25n
let rise_end = fall_edge
let fall_end = fall_edge + 31.25n
let window_ns = 31.25

* logic edges at the cells' outputs
meas tran dn_rise when v(dn8_cell)=$&half rise=1
meas tran up_rise when v(up8_cell)=$&half rise=1
meas tran dn_fall when v(dn8_cell)=$&half fall=1
meas tran up_fall when v(up8_cell)=$&half fall=1

* final rails: vss, and the vref pin at the end of each window
meas tran vref_rise_end find v(vref) at=$&rise_end
meas tran vref_fall_end find v(vref) at=$&fall_end

* set: the r half falls to vss, the s half rises to vref
let error_r = abs(v(xdac.bottom8r))
let error_s = abs(v(xdac.bottom8s) - vref_rise_end)
meas tran last_r_rise when error_r=$&threshold cross=last from=$&rise_edge to=$&rise_end
meas tran last_s_rise when error_s=$&threshold cross=last from=$&rise_edge to=$&rise_end
meas tran end_r_rise find error_r at=$&rise_end
meas tran end_s_rise find error_s at=$&rise_end
meas tran mid_r_rise when v(xdac.bottom8r)=0.6 fall=1 from=$&rise_edge to=$&rise_end
meas tran mid_s_rise when v(xdac.bottom8s)=0.6 rise=1 from=$&rise_edge to=$&rise_end

* clear: the r half rises to vref, the s half falls to vss
let error_r = abs(v(xdac.bottom8r) - vref_fall_end)
let error_s = abs(v(xdac.bottom8s))
meas tran last_r_fall when error_r=$&threshold cross=last from=$&fall_edge to=$&fall_end
meas tran last_s_fall when error_s=$&threshold cross=last from=$&fall_edge to=$&fall_end
meas tran end_r_fall find error_r at=$&fall_end
meas tran end_s_fall find error_s at=$&fall_end
meas tran mid_r_fall when v(xdac.bottom8r)=0.6 rise=1 from=$&fall_edge to=$&fall_end
meas tran mid_s_fall when v(xdac.bottom8s)=0.6 fall=1 from=$&fall_edge to=$&fall_end

* a half still outside the threshold at the end of its window has not settled in it
let dn_rise_ns = (last_r_rise - dn_rise)*1e9
let up_rise_ns = (last_s_rise - up_rise)*1e9
let dn_fall_ns = (last_r_fall - dn_fall)*1e9
let up_fall_ns = (last_s_fall - up_fall)*1e9
if end_r_rise > threshold
  let dn_rise_ns = window_ns
end
if end_s_rise > threshold
  let up_rise_ns = window_ns
end
if end_r_fall > threshold
  let dn_fall_ns = window_ns
end
if end_s_fall > threshold
  let up_fall_ns = window_ns
end

* skew: the r half's 50% crossing less the s half's, on each edge
let skew_rise_ns = (mid_r_rise - mid_s_rise)*1e9
let skew_fall_ns = (mid_r_fall - mid_s_fall)*1e9

* each figure is the worse edge's
let settle_dn_ns = dn_rise_ns
if dn_fall_ns > settle_dn_ns
  let settle_dn_ns = dn_fall_ns
end
let settle_up_ns = up_rise_ns
if up_fall_ns > settle_up_ns
  let settle_up_ns = up_fall_ns
end
let settle_ns = settle_dn_ns
if settle_up_ns > settle_ns
  let settle_ns = settle_up_ns
end
let skew_ns = abs(skew_rise_ns)
if abs(skew_fall_ns) > skew_ns
  let skew_ns = abs(skew_fall_ns)
end
echo settle_dn_rise_ns = $&dn_rise_ns
echo settle_dn_fall_ns = $&dn_fall_ns
echo settle_up_rise_ns = $&up_rise_ns
echo settle_up_fall_ns = $&up_fall_ns
echo skew_rise_ns = $&skew_rise_ns
echo skew_fall_ns = $&skew_fall_ns
echo settle_dn_ns = $&settle_dn_ns
echo settle_up_ns = $&settle_up_ns
echo settle_ns = $&settle_ns
echo skew_ns = $&skew_ns
.endc
.end
