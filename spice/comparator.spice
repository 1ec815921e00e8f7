* bhasar comparator: dynamic pre-amplifier, regenerative latch, set-reset latch, calibration banks

.subckt comparator inp inn comp_clk short trim dec_p dec_n cal0 cal1 cal2 cal3 cal4 cal5 vdda vss

* clock driver
* clkb turns the latch tail on a gate delay ahead of the pre-amplifier, which is harmless
* because the reset devices hold the latch outputs low until the pre-amplifier moves
xck1 clkb comp_clk vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ a third wider for the longer xck4 gate
xck2 clkb comp_clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ receiver of comp_clk at vddd, which may lie 0.36 V under vdda: l=0.35 holds it off (at ff_hot a w=0.84 pfet with its gate 0.36 V under its source conducts 4.9 uA at l=0.15 and 4.7 nA at l=0.35: receiver_leakage bench of benches/crossings.toml); it only ends the decision, so its drive is not timed
* clk edge sets the start of integration, so it is driven hard
xck3 clk clkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.58 ps=7.58
xck4 clk clkb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ off in power-down: l=0.15 leaked 1 uA at ff 125 C, l=0.18 leaks 10 nA; w=8 keeps the ss drive

* input short switch
xsh1 shortb short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsh2 shortb short vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ receiver of short at vddd: l=0.35 as xck2
* 2 um each: equalises the two 5.6 pF arrays in about 4 ns, adds about 3 fF to each top plate
xsh3 inp short inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh4 inp shortb inn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pre-amplifier, p side
* 8 um2 lvt pair: 1.9 mV threshold sigma per device, 0.6 V common mode still in moderate inversion at ss_cold
* l=0.5 rather than 1 gives four times the current for the same area, so integration at ss_cold is fast
xpa1 outp_int inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* clock switch stays in deep triode, so the pair's source sits near ground
xpa2 srcp clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpa3 outp_int clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* no separate load: the drawn comparator's wiring puts about 40 fF on each pre-amplifier output,
* which took the place of the first cut's 25 fF MOS load; the calibration step is a bank unit
* over that node's whole capacitance and follows the pair's Veff

* pre-amplifier, n side
xpb1 outn_int inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb2 srcn clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb3 outn_int clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch
* the kit's threshold mismatch of a short nfet grows steeply below 1 um2 (44 mV at 0.5 by 0.15):
* latch and reset devices are four times the first cut's width, which took the raw offset
* sigma at ss_cold from 4.4 to 2.8 mV, close to the 2.7 mV of the pair alone
xla1 tail clkb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ l=0.18 against power-down leakage
xla2 outp outn tail vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla3 outp outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla4 outn outp tail vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla5 outn outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset devices, gated by the pre-amplifier outputs: the faster-falling side releases first
xla6 outp outp_int vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla7 outn outn_int vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* set-reset latch holds the decision through the next reset phase
xsr1 q outn qb vdda vss comparator_nor2
xsr2 qb outp q vdda vss comparator_nor2
xob1 dec_p qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xob2 dec_p qb vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ off in power-down when dec_p is low: l=0.18 against 0.33 uA of leakage at ff 125 C; wider for the same drive
xob3 dec_n q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xob4 dec_n q vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as xob2, when dec_n is low

* bank control: p bank follows cal, n bank its complement
* a unit is on (inverted channel) when its gate is low
xcb0 calb0 cal0 vdda vss comparator_inv
xcb1 calb1 cal1 vdda vss comparator_inv
xcb2 calb2 cal2 vdda vss comparator_inv
xcb3 calb3 cal3 vdda vss comparator_inv
xcb4 calb4 cal4 vdda vss comparator_inv
xcb5 calb5 cal5 vdda vss comparator_inv
xcc0 calc0 calb0 vdda vss comparator_inv
xcc1 calc1 calb1 vdda vss comparator_inv
xcc2 calc2 calb2 vdda vss comparator_inv
xcc3 calc3 calb3 vdda vss comparator_inv
xcc4 calc4 calb4 vdda vss comparator_inv
xcc5 calc5 calb5 vdda vss comparator_inv
xtb trimb trim vdda vss comparator_inv

* p bank on outp_int: raising cal loads outp_int, slows the p side and moves the trip point up
xbp outp_int calb0 calb1 calb2 calb3 calb4 calb5 vdda vdda vdda comparator_bank

* n bank on outn_int, with the dummy unit always on (code 32 then loads both sides alike)
* and the search trim: one unit, half a calibration step, on the n side, so that the
* keep-when-p-wins search rounds rather than truncates
xbn outn_int calc0 calc1 calc2 calc3 calc4 calc5 vss trimb vdda comparator_bank

.ends comparator

.subckt comparator_inv y a vdda vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static lines: long channel, l=0.15 leaked 0.15 uA when off at ff 125 C; as receiver of cal and trim at vddd it also holds off with its gate 0.36 V under vdda
.ends comparator_inv

.subckt comparator_nor2 y a b vdda vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid a vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp2 y b mid vdda sky130_fd_pr__pfet_01v8 w=1.64 l=0.18 ad=0.4756 as=0.4756 pd=3.86 ps=3.86 $ holds the stack off in power-down: l=0.18 against 0.25 uA of leakage at ff 125 C; wider for the same drive
.ends comparator_nor2

.subckt comparator_bank out g0 g1 g2 g3 g4 g5 dummy trim vdda
* 0.6 um by 0.15 um unit, on when its gate is low; bit k is 2^k units, each with its own mismatch draw
* 0.6 rather than 0.42 um: with the drawn wiring on the node, the bank reaches about 15 mV either
* side at ss_cold; 0.7 um reached 16 mV but the extracted decision at ss_cold took 9.17 ns
xu0_0 out g0 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu1_0 out g1 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu1_1 out g1 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu2_0 out g2 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu2_1 out g2 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu2_2 out g2 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu2_3 out g2 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu3_0 out g3 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu3_1 out g3 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu3_2 out g3 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu3_3 out g3 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu3_4 out g3 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu3_5 out g3 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu3_6 out g3 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu3_7 out g3 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_0 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_1 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_2 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_3 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_4 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_5 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_6 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_7 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_8 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_9 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_10 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_11 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_12 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_13 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_14 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4_15 out g4 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_0 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_1 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_2 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_3 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_4 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_5 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_6 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_7 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_8 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_9 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_10 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_11 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_12 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_13 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_14 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_15 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_16 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_17 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_18 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_19 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_20 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_21 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_22 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_23 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_24 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_25 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_26 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_27 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_28 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_29 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_30 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5_31 out g5 out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xud out dummy out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xut out trim out vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends comparator_bank
