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
