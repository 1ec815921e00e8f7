Design notes
============

Each design failure met while building the converter, with its cause and its fix.

Calibration step too coarse at the fast corner
----------------------------------------------

The first comparator had only the latch and the bank on each pre-amplifier output. Its
calibration step was 1.2 mV at tt and 1.65 mV at ff, 125 C, 1.98 V, over the 1.2 mV that the
offset budget allows at ff_hot. The step is the bank unit's capacitance over the node's whole
capacitance times the integration swing, so the node was too lightly loaded. A 2 um by 2.5 um
nfet_01v8 MOS load of about 40 fF on each output brought the step to 0.82 mV at tt, 0.51 mV at
ss_cold and 1.15 mV at ff_hot, from a binary search of the trip voltage at neighbouring codes in
plain ngspice runs of the comparator alone.

Bank unit picked a bad model bin
--------------------------------

A bank drawn as one multi-finger pfet_01v8 (W = 6.72 um, nf = 16) stopped the simulation with a
negative mobility from the bin that the model selected. Each bank unit is now its own 0.42 um by
0.15 um device, which also gives every unit its own mismatch draw.

Latch read during its reset
---------------------------

The first decision bench read the latch outputs after comp_clk had fallen, when the reset had
already pulled both sides low, and its trip search gave no answer. The bench now reads the
latch during the clock's high phase.

Sampled input moved by the bootstrap's bottom-plate pull-down
-------------------------------------------------------------

The first bootstrap switch grounded the boost capacitor's bottom plate with ``sample_bar``, at
the same moment as the gate discharge. While the gate was still high, the pull-down dragged the
input node down through the follower device, by 0.2 V at a 1.2 V input, and the switch carried
the dip onto the top plate. The held error then depended on the input by 1.0 mV differential at
ff_hot. The pull-down now takes a later phase (``hold_late``, one inverter after
``sample_late``), so the bottom plate is grounded only after the gate has fallen. The
input-dependent part fell to 0.31 mV at tt and 0.25 mV at ff_hot, from plain ngspice runs of one
switch on one array side.

Array drivers too slow at ss_cold
---------------------------------

With 20 um pfets and 2 um nfets on the largest weight, the bottom plate of weight 8 took 7.4 ns
to settle within 1.17 mV at ss_cold on its vss-to-vref edge, over the 5 ns driver budget. The
pfet has only 1.2 V of gate drive from vref. The drivers were doubled (40 um and 3 um on weight
8, halving per weight), and every weight now settles within 4.5 ns at ss_cold in plain ngspice.
The driver_settling bench, which drives weight 8 from the sequencer's buf_2 output cells
through an estimated route with vref behind its package and bond wire, later measured 5.6 ns
at ss_cold for both halves, over that 5 ns budget though well inside the 31 ns low phase in
which the weights switch. The figure is listed in signoff/pending.

Sequencer outputs lost in cosimulation
--------------------------------------

ngspice's Icarus shim delivered no events from an output vector wider than 32 bits, so the
first cosimulation wrapper, with one 58-bit output, left every analog control at its reset
value. The wrapper now has two output vectors of 28 and 30 bits. Each vector is listed in the
deck from its most significant bit.

Unknown sequencer state at power-up
-----------------------------------

With pd low at time zero, the cosimulated sequencer started with unknown registers, and the
bridges' mid-level outputs made the transient crawl (0.1 us of simulated time in over ten
minutes). The benches drive pd high from the start of the supply ramp, which is also the
power-up sequence that the macro requires, so the asynchronous reset holds from the first
step.

Trip points shifted by the simulator's time step
------------------------------------------------

In the offset bench, ngspice's own step choice moved the comparator's trip point by 0.2 to
0.5 mV, and a decision after an idle period showed a false 0.9 mV offset. The bench's
cosimulated wrapper now raises a tick output through each decision that counts, and its
edges force 250 ps steps until the latch output crosses half the supply.

Noise referred through the source network
-----------------------------------------

The first noise estimate, 0.70 mV, referred the output noise to the source behind 1 kohm and
the array's capacitance, whose RC rolls the signal off above 30 MHz while the devices' noise
carries on. The held copy of the comparator is now driven at its own input pins.

Aliased sequencer outputs glitched in synthesis
-----------------------------------------------

The RTL drives up_n from dn_p and up_p from dn_n, and trim from the search state like short.
Synthesis buffered the aliases, so they switched one gate later than their sources and the
gate-level testbench saw the two sides of the array disagree. Every output bit now gets its own
buffer, so aliased outputs switch together. The reset synchroniser's flip-flop drives every
flip-flop's reset and was given the 4x drive, because the 1x cell's 1.6 ns edge exceeded the
library's limit.

Kit cells without junction geometry
-----------------------------------

The kit's standard-cell netlists give no diffusion areas or perimeters, so their junction
leakage defaults to zero. The netlister writes a build copy of the cells with each diffusion
taken as a 0.29 um strip, and the powerdown bench simulates that copy.

Comparator logic leaked in power-down
-------------------------------------

The first powerdown run at ff_hot gave 4.6 uA against the 2 uA limit. The comparator alone drew
2.6 uA from vdda, almost all through off pfet_01v8 devices of 0.15 um length in its clock
driver, bank-control inverters, output buffers and set-reset gates. Such a device leaks about
200 nA per um at ff, 125 C, against 1.4 to 9 nA per um at 0.18 um and 0.03 nA per um at 0.25 um.
The clock driver, output buffers and the NOR gates' outer pfet now have 0.18 um channels, widened
for the same drive at ss_cold, and the static inverters 0.35 um channels. The comparator now
draws 0.20 uA, most of it in the latch tail, and the decision time at ss_cold grew by 36 ps.

Power-down bench measured the package capacitor
------------------------------------------------

The same run read 1.63 uA at the reference source. That was the bench's 100 nF package
capacitor recharging through its 10 ohm, with a 1 us time constant, from the 8 pC that the
macro took from vref during the supply ramp. The bench now measures the current in the bond
wire, at the macro's own vref pin, and counts its magnitude, because the top plates still
return a little charge as they relax. Most of that start-up charge is crowbar current in the
array's vss-half drivers while their input passes mid-supply during the ramp. A pfet_01v8_hvt
pull-up cut it by 60% but missed the 5 ns settling budget at ss_cold, so the drivers are
unchanged and the start-up charge is a property of the macro that the reference must supply.

Raw offset set by the latch's short devices
-------------------------------------------

The first comparator's raw offset had a sigma of 4.66 mV over the 20 samples at ss_cold, about
1.7 times the 2.7 mV of its input pair alone, so the bank reached only about 4 sigma either side.
The kit's threshold mismatch for a short nfet_01v8 grows steeply under 1 um2 (the mismatch
constant of 3.356 mV um is multiplied by factors in 1/L, 1/W and 1/(WL), giving about 44 mV for
0.5 um by 0.15 um), and the latch's cross-coupled and reset devices, referred to the input
through a pre-amplifier gain of about 6, were the main part. The latch tail, cross-coupled pair
and reset devices are now four times wider. With the input pair at 16 um by 0.5 um, a plain
ngspice trip search over 30 samples at ss_cold went from 4.36 to 2.76 mV.

Decision time at ss_cold
------------------------

The first comparator decided in 9.62 ns at ss_cold on the schematic, 4% inside the 10 ns row
before any wiring. At -40 C and 1.62 V the pre-amplifier integrated slowly on a 1 um long pair
and heavily loaded outputs. The pair went to 0.5 um length (four times the current for the same
area), its clock switches and the latch devices doubled to quadrupled, and the outputs' MOS load
shrank. The schematic then decided in 5.27 ns at ss_cold with the sequencer's input cells on
dec_p and dec_n (``signoff sim signoff/bhasar.toml decision --corner ss_cold --schematic``).

Mean raw offset from correlated samples
---------------------------------------

The first comparator's raw offset averaged -1.2 to -1.5 mV over the 20 samples at each corner,
which looked like a systematic offset. The same comparator without mismatch read -0.03 mV at
ss_cold. The three corners draw the same fixed seeds, so their means are one draw of a sample
mean whose standard error was about 1 mV, not three independent findings. The offset rows now
print both the mean over the samples (offset_uncalibrated_mean) and the figure without mismatch
(offset_nominal) at each corner.

Drawn wiring shrank the calibration reach
-----------------------------------------

The first drawn comparator met its decision time (8.07 ns at ss_cold, extracted) but the
wiring added about 40 fF to each pre-amplifier output and 6 fF between them. The calibration step
is a bank unit over the node's whole capacitance, so the bank's reach at ss_cold fell from
-15.6/+16.2 mV on the schematic to -9.7/+11.3 mV, about 3 sigma of the raw offset. The 25 fF MOS
load on each output, which had been there only to set the step, is gone, and the bank units grew
from 0.42 um to 0.6 um width. With the bank's wiring balanced (next note), the extracted
comparator reaches -15.2/+15.1 mV at ss_cold without mismatch and decides in 8.44 ns
(``signoff run signoff/comparator.toml``). Units of 0.7 um reached -16.1/+16.1 mV, but the
decision at ss_cold took 9.17 ns, so the units stay at 0.6 um.

Bank wiring unbalanced the pre-amplifier outputs
------------------------------------------------

In the first drawn bank, the two channels at the bank's edges, next to the vdda guard ring,
both carried outp_int, and the strap of outp_int ran between two bank-control straps. The
extraction put 40.0 fF of wiring on outp_int against 35.9 fF on outn_int, and the raw offset
without mismatch read +0.59, +0.91 and +1.53 mV at ss_cold, tt and ff_hot (about 1.1 steps at
each corner, as a capacitance imbalance gives). Every bank row now alternates which side of the
centre column holds the p unit below its n partner, so every channel carries both outputs over
half its width. The extraction gives 42.2 and 41.0 fF, and the raw offset without mismatch reads
-0.28, -0.53 and -0.78 mV (``signoff sim signoff/bhasar.toml offset --samples 0``).

Calibration search truncates instead of rounding
------------------------------------------------

The trim unit should make the search round to the nearest code, so that the residual spans
half a step either side of zero. On the first drawn comparator the residuals of every sample at
every corner lay between minus one step and zero (at tt, -0.026 to -0.79 mV with a 0.75 to
0.81 mV step), as if the trim had no effect, and the residual met the 1.5 mV row only with its
whole step (1.02 mV at ff_hot, clean-clone CI run of 8b06a5e).

The cause was the comparator's kick on its own inputs (next note). With the inputs shorted, as
the search runs, the clock straps' couplings left a different share of their kick at the
decision than with the inputs driven apart. The kick bench's forced searches at the calibrated
code with trim put the shorted trip 0.48 mV above the driven one at tt (0.25 mV at ss_cold,
0.59 mV at ff_hot), which cancelled the trim's half step of 0.44 mV. Once the straps were
redrawn, the two trips agree within 0.016 mV at every corner, and the residual, now read by a
forced search at the calibrated code in 15.6 uV steps, has both signs at every corner: within
0.39, 0.25 and 0.62 mV at tt, ss_cold and ff_hot, at most 0.90 of half a step plus 62.5 uV, and
with means of +0.013, -0.013 and -0.009 mV over the 20 samples
(``signoff sim signoff/bhasar.toml offset --corner C``, redrawn comparator).

A forced search's decisions near the trip do not repeat exactly. The first residual search
checked its result with one decision at it and one a step above, and those two decisions went
the same way in at least 13 of the 120 searches of the 20 samples at tt, in 62.5 uV steps. The bench now takes the region between the highest level decided low and the
lowest decided high over every decision of the search, and reads the trip as its middle and
the bracket as its width.

Array dn inputs loaded the logic
--------------------------------

Each weight's dn input drove its output stage directly, 43 um of gate on weight 8, while up
passed a small lead inverter, so one logic output cell carried about 70 fF. A lead inverter
alone would invert the r half and change the sequencer's meaning of dn, so dn now passes a
two-inverter buffer: a near-minimum first stage, about 2 um of gate on weight 8, then a stage
sized as the up lead. The r half settles 0.03 ns later at tt than before
(``signoff sim benches/crossings.toml driver_settling --corner tt``).

Bootstrap switch over-stressed on a full-scale step
---------------------------------------------------

At ff_hot, with the held sample at 0 V and the input at 1.2 V, the first switch boosted its gate
to about 3 V while the top plate was still at the last sample, and 2.38 V stood across the
sampling device's gate and top plate for 18 ns (stress bench, on the switch as first built).
Three attempts, each measured with the stress and switch_settling benches:

1. Sampling starts unboosted: the gate charges to vdda with the bottom plate still grounded,
   so the top plate follows the input first, and a starved delay releases the bottom plate
   about 9 ns later. 2.08 V for 42 ns at ff_hot.
2. A weaker follower (0.42 um by 0.5 um) and 53 fF on the bottom plate slow the boost edge;
   the discharge got a low-threshold protect device and a pull-up on its middle node, whose
   drain-source had taken 2.16 V at ss_cold. 2.07 V for 14 ns at ff_hot, 1.94 V at tt.
3. The release delay doubled (about 18 ns) and the follower went to 1 um length. 2.07 V for
   15.5 ns at ff_hot, 1.94 V at tt, 1.89 V at ss_cold; the held error varies by 0.05 mV over
   the input at ff_hot, against 0.52 mV on the first switch.

The sampling device's gate now stays within 1.98 V of the top plate and the input. The
remaining 2.07 V is not the boost edge but the overshoot of the switch's timing logic at the
clock edges: a node held at vdda by a device that its own input edge is turning off is lifted
through gate-drain overlap, and a node held at ground is pulled under it. In the stress run at
ff_hot (signoff sim signoff/bhasar.toml stress --corner ff_hot) sample_late reads 2.072 V to ground, the
buffer nfet's drain-source, as the clock falls at the end of the 1.2 V sample: the inverter's
output and the drop nand's output rise under it while the buffer pfet that holds it turns off.
drop reads 2.069 V as sample_late rises under it at the start of a sample, connect_gate 2.060 V
through the kick and release devices at the same edge, release 2.049 V as hold_late rises under
it at the end, and the clock inverter's own output 2.005 V as the clock rises. The same
overshoot sets the figure at tt, 1.937 V on sample_late over the 1.8 V supply (the same command
at tt). The deck prints the pairs above 1.99 V; those below are named from the same deck with
its print threshold lowered.

Three further attempts, each on the stress bench at ff_hot with the attempt's netlist
(signoff sim signoff/bhasar.toml stress --corner ff_hot):

4. A 1 um by 1 um nfet gate from sample_late to the clock, whose falling edge takes sample_late
   down while the edges under it lift it, and a 2 um by 2 um nfet gate from release to ground.
   sample_late stays under 1.99 V and release reaches 2.009 V, but the figure moves to drop:
   2.072 V for 16.7 ns.
5. As 4, with the buffer pfet at 0.42 um by 0.8 um, so that sample_late rises more slowly under
   drop and connect_gate: 2.053 V for 18.6 ns, now connect_gate to vdda across the release
   device, as connect_gate, tied to the bottom plate, is pulled under ground at the end of
   sampling by the gate discharge, which drags the boost capacitor down through the connect
   device, and by the kick device's falling gate.
6. As 5, with the bottom-plate pull-down at 2 um: 2.040 V for 19.2 ns, still connect_gate to
   vdda. At tt 1.889 V, at ss_cold 1.909 V, there on the protect device as before (the same
   command at tt and ss_cold). The held error varies by 0.036 mV over the input at ff_hot, and
   the sampled value lies within 0.00014 mV of the input at ss_cold (signoff sim
   benches/crossings.toml switch_settling --corner ff_hot, and --corner ss_cold).

The figure cannot reach 1.98 V at ff_hot, where the supply itself is 1.98 V: any gate on the
clock lifts its output above the supply as the clock rises, and the clock inverter's output
reads 2.005 V in each attempt above; capacitance and stronger holds only make the overshoot
smaller. The switch is kept as it was, and the row stays listed in signoff/pending.

Comparator clock glitched on the routed netlist
-----------------------------------------------

comp_clk was the clock anded with comp_enable, a falling-edge register. On the routed netlist
with slow-corner delays (tb/run_gate_level.sh) comp_enable rose before the clock's falling edge
reached the and gate through the tree, so each search group and frame began with a 1.5 ns pulse:
the bench counted 24 search votes for 18 and 11 decisions a frame for 10. comp_clk now comes from
the kit's clock-gate cell, whose latch holds comp_enable through the high phase.

Calibration code behind a clock gate lost its first bit in the drift bench
--------------------------------------------------------------------------

With the calibration code behind the search's clock gate, the clean-clone CI run of 747cea8
gave 8.22 mV on the drift stretch row (2.34 mV before): the drift bench, whose sequencer runs in
Verilator through d_cosim, ended every wake-up at code 31, dropping the first bit whatever the
offset (sample 2 wants 41, the nominal comparator 32). Icarus, the offset bench, the RTL bench
and the gate-level bench with the kit's cell models all gave the right codes. Giving the votes a
reset changed nothing; clocking the code from the inverted clock with an enable, its votes still
gated, gave code 32 at the nominal corner and 28 and 41 in samples 1 and 2 in the drift bench, as
the offset bench does (`signoff sim signoff/bhasar.toml drift --corner tt --samples 2`). The gate's latch and the code's
asynchronous reset together are where Verilator's order differs; the cause inside Verilator was
not isolated. The code now takes the clock with an enable, which costs 9.3 uW in the library
estimate (43.0 uW for the sequencer, over the 40 uW aimed at).

Clock and latch straps kicked the comparator inputs
---------------------------------------------------

In the first drawn comparator each input strap ran on metal3 through the output logic between a
clock strap and a set-reset latch strap, 0.4 um from each: inp between qb and clk, inn between
clkb and q. The extraction (``signoff extract signoff/comparator.toml comparator``) gave 2.53 fF
from clk to inp (0.26 fF to inn), 2.58 fF from clkb to inn (0.03 fF to inp), 2.25 fF from qb to
inp (0.25 fF to inn) and 2.45 fF from q to inn (0.01 fF to inp), and the inputs' tracks in the
logic channels added 0.43 fF from dec_p to inn. clk and clkb swing in opposite directions, as
do q and qb, so every clock edge and every change of decision kicked the floating top plates
apart. The short switch now sits in the logic's leftmost column, and the two input straps run
side by side at the left edge, between the vss strap and a vss shield strap. Their tracks lie
at the top of the logic's upper channel, between a vdda and a vss track, under the pair's gates,
and reach equally far, so that the clk, outp and outn straps that cross them cross both. The
largest couplings are now 0.17 fF from outp to each input, 0.15 and 0.16 fF from outn to inp
and inn, 0.08 and 0.06 fF from clk and 0.06 fF from comp_clk; every other clock or latch net
couples 0.03 fF or less. The decision at ss_cold takes 8.35 ns, against 8.44 ns before
(``signoff run signoff/comparator.toml``).

Transistor SNDR decks calibrated on the sine
--------------------------------------------

The first SNDR record of the whole converter on transistors (64 points of 31/64 MHz at
-0.5 dBFS, eight decks of eight conversions at tt) gave 53.56 dB where the model gave 61.45 dB.
Three causes were separated. The drawn comparator kicks its floating inputs (4.9 dB, see the
kick bench). Decks whose sine was already on the inputs during the wake-up search ended at
different calibration codes (31 and 33 on the same part), which cost 1.7 dB. At reltol=1e-4,
decisions within 0.9 mV of the trip scattered, which cost 2.4 dB. The bench sndr_transistors
now holds the inputs at the common mode until the search ends (short falls) and ramps the sine
in during the 60 ns before frame 0 samples, so every deck calibrates to the same code, which the
bench checks. The decks run at reltol=1e-5 through a ``.options`` line after signoff's header,
whose reltol=1e-4 it overrides, as ngspice's option listing after the transient shows. The
model takes the kick from the kick deck. The same record at tt then gave 56.92 dB with code 32
in every deck, and the model 55.77 dB with the kick (`signoff sim signoff/bhasar.toml
sndr_transistors --corner tt` at 8137510).

On the redrawn comparator the 128-point record gives 61.72, 59.95 and 60.98 dB at tt, ss_cold
and ff_hot, against the model's 61.48, 61.55 and 61.57 dB (``make sndr-transistors`` at b2f2d5e,
doc/sndr_transistors.rst). The gap at ss_cold, 1.60 dB, is over the 1.5 dB aimed at; there the
transistors' harmonics lie 3.2 dB above the model's and the rest of the error 1.3 dB above it,
which points at the sampling switch's distortion and the drivers' and reference's settling at
ss_cold, none of which the model holds.

Bootstrap switch drawn: couplings into the input and the top plate
------------------------------------------------------------------

The drawn switch (layout/bootstrap_switch.tcl) keeps the gate and boost nets above the sampling
row and runs vin and vout only in the bottom channel. Its extraction gives these couplings into
the two signal nets, in fF (``signoff extract signoff/bootstrap_switch.toml bootstrap_switch``,
then the capacitors on vin or vout in build/extracted/bootstrap_switch.spice):

========================  =======  =======
net                       vin      vout
========================  =======  =======
gate                      0.142    0.043
boost_bottom              0.098    0.004
boost_top                 none     none
connect_gate              none     none
sample_late               0.005    none
drop                      none     none
release                   none     none
vdda                      none     0.092
vin                                0.457
vss                       1.388    0.817
========================  =======  =======

No boost edge reaches the top plate through the wiring. The 0.043 fF from the gate lies in the
sampling device's own cell (0.037 fF from its poly to each diffusion strip, extracted from a lone
generated nfet_01v8 of 2 um by 0.15 um). Removed from the extracted netlist, it moves the held
error by 0.016 to 0.026 mV and its spread over the input at ff_hot from 0.071 to 0.067 mV, and
all of the wiring capacitance together moves that spread to 0.042 mV, as on the schematic (plain
ngspice runs of the switch_held deck that signoff wrote). Of the 0.457 fF from vin to vout,
0.33 fF lies between the same device's two diffusion strips. In hold it passes 8e-5 of an input
change onto the 5.5 pF side, 0.1 mV for a 1.2 V change. Near Nyquist that is at most 0.2 mV
differential over a conversion, nearly linear in the input, against the 1.51 mV rms of noise and
distortion that 55 dB allows, so the drawing was left as it is.

The switch_held deck first ran at ngspice's default reltol and read 0.23 mV at ff_hot on the
schematic. The deck now sets reltol=1e-5, which gives 0.042 mV there, and reltol=1e-6 gives
0.041 mV (``signoff sim signoff/bootstrap_switch.toml switch_held --corner ff_hot --schematic``,
the second figure from the same deck run by hand).

Drawn switch lifted its timing nodes above the supply
-----------------------------------------------------

In the first drawing the sample_late and hold_late straps ran side by side on metal3 for about
30 um, 0.5 um apart, and coupled 3.5 fF. hold_late rises at the end of sampling while
sample_late is still high, and sample_late rises at the start while hold_late is high, so each
edge lifted the other. With the extracted switch, the stress bench gave 2.10 V for 24.5 ns at
ff_hot on sample_late, against 2.07 V on the schematic (``signoff sim signoff/bhasar.toml
stress --corner ff_hot``). The vss strap now runs between the two straps, and the logic
channels put release beside vss, starve, sample and vdda, away from the nets that rise at the end of
sampling. The same bench now gives 2.05 V for 23.7 ns. The largest peaks are drop, release and
sample_late at 2.05 V, and hold_late stays at 2.00 V.

The coupling had also delayed sample_late's fall at the end of sampling, which kept the held
error more even over the input. Restoring the 3.5 fF alone in the redrawn extraction gives a
spread of 0.026 mV at ff_hot against 0.071 mV without it (plain ngspice runs of the switch_held
deck). The row is met at 0.073 mV (``signoff sim signoff/bootstrap_switch.toml switch_held
--corner ff_hot``), and a later fall of sample_late in the schematic could buy that back.

Logic lines held short receivers on with the supplies apart
-----------------------------------------------------------

Each supply may lie anywhere in 1.62 to 1.98 V. With vddd at 1.62 V and vdda at 1.98 V a
sequencer line high at vddd leaves its receiver's pfet with its gate 0.36 V under its source.
The arrays' dn and up inputs and the comparator's comp_clk and short inverters took the lines
on pfet_01v8 devices of 0.15 um length; at ff_hot such a device conducts 4.9 uA at w=0.84 with
its gate 0.36 V under its source, against 0.41 uA as pfet_01v8_hvt and 4.7 nA at 0.35 um
(``signoff sim benches/crossings.toml receiver_leakage --corner ff_hot``). The power deck with
the supplies apart took 187.5 uW from vdda and gave 235.6 uW in all, over the 140 uW of
total_power (``signoff sim signoff/bhasar.toml power --corner ff_hot --at vddd_level=1.62 --at
vdda_level=1.98`` at 5e693ee with the receivers of 6c1b68c). Every gate on a vddd line is now
a 0.35 um pfet, or an nfet: each weight's dn line passes a receiver whose pfet is four times its
nfet's width, its up line a least-size receiver and a second stage ahead of its lead, so that
the s half keeps its sense; the comparator's clock and short inverters (xck2, xsh2) are 0.35 um
long, as its bank-control and trim inverters and the bootstrap switch's sample inverters already
were. The same run now takes 42.2 uW from vdda, 90.4 uW in all.

The receivers' stage slowed weight 8's drivers, which settled within 1.17 mV 5.79 ns after the
logic edge at ss_cold, against 5.63 ns before; widened from 40 and 3 um to 56 and 4 um they
settled in 4.34 ns. The up line's second stage, off in power-down with its output low, first had
a 0.18 um pfet: the macro then drew 0.46 uA from vdda in power-down at ff_hot, against 0.25 uA
before the receivers (powerdown_apart bench, both supplies at 1.98 V). At 0.35 um and twice the
width the macro draws 0.25 uA from vdda, and weight 8 settles in 4.41 ns, within the 5 ns budget
(``signoff sim benches/crossings.toml driver_settling --corner ss_cold``).

The other way round, with vddd at 1.98 V and vdda at 1.62 V, the comparator's decision line
that is high leaves the pfets of the sequencer's input cells, kit cells of the hvt flavour, with
their gate 0.36 V under their source. The set-reset latch holds dec_p high through power-down,
so at ff_hot vddd draws 0.80 uA against 0.53 uA with both supplies at 1.98 V, and the
power-down current is 1.03 uA against 0.86 uA (``signoff sim signoff/bhasar.toml
powerdown_apart --corner ff_hot --at vddd_level=1.98 --at vdda_level=1.62``, and with both at
1.98 V); within the 2 uA of powerdown_current, so the kit cells stay.
