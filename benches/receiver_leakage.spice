receiver pfets with their gate 0.36 V under their source: a logic line at vddd on a vdda-level receiver
* Each supply may lie anywhere in 1.62 to 1.98 V, so a line high at vddd can sit 0.36 V under
* the vdda at its receiver's pfet source. One w=0.84 device of each candidate, its drain at vss
* as the receiver's on nfet holds it; the last is the long device with its gate at its source,
* its leakage when the line is at vdda

vsource source 0 {vdd}
vline line 0 {vdd-0.36}
vdrain_short drain_short 0 0
vdrain_hvt drain_hvt 0 0
vdrain_long drain_long 0 0
vdrain_off drain_off 0 0

xshort drain_short line source source sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhvt drain_hvt line source source sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlong drain_long line source source sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff drain_off source source source sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
save i(vdrain_short) i(vdrain_hvt) i(vdrain_long) i(vdrain_off)
* from a transient, as every idle current here
tran 1n 200n
meas tran short_current avg i(vdrain_short) from=100n to=200n
meas tran hvt_current avg i(vdrain_hvt) from=100n to=200n
meas tran long_current avg i(vdrain_long) from=100n to=200n
meas tran off_current avg i(vdrain_off) from=100n to=200n
let short_ua = short_current*1e6
let hvt_ua = hvt_current*1e6
let long_na = long_current*1e9
let off_na = off_current*1e9
echo short_ua = $&short_ua
echo hvt_ua = $&hvt_ua
echo long_na = $&long_na
echo off_na = $&off_na
.endc
.end
