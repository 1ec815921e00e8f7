# bhasar

bhasar is a 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro in SKY130,
for automotive sensor-conditioning chips. It runs from 1.62 to 1.98 V over -40 to 125 C, converts
a ±1.2 V differential input at a 0.6 V common mode against a 1.2 V reference, and draws only
leakage in power-down. Each wake-up runs a foreground calibration of the comparator's offset.

The input is sampled onto the top plates of two capacitor arrays by bootstrapped switches. A
dynamic comparator resolves one bit per clock cycle. Its pre-amplifier integrates on an
nfet_01v8_lvt pair onto precharged outputs and drives a pseudo-differential latch. Two 6-bit
banks of pfet_01v8 MOS capacitors on the pre-amplifier outputs trade slew rate between the two
sides, and so trim the offset. A synchronous sequencer runs sixteen cycles of the 16 MHz clock a
conversion, and at wake-up drives a successive-approximation search onto the banks with the
comparator's inputs shorted. There is no static bias current anywhere, so stopping the clock
powers the macro down.

```
 inp --[bootstrap_switch]-- top_p ---+------------------------+
                                     |                        |   +--------------+
                               [cdac, p side]                 +---| comparator   |--- dec_p
                                vref    vss                       |  pre-amp     |--- dec_n
                               [cdac, n side]                 +---|  latch       |
                                     |                        |   |  cal banks   |
 inn --[bootstrap_switch]-- top_n ---+------------------------+   +--------------+
                                                                   ^ comp_clk, short, trim, cal[5:0]
 clk, pd --> [sequencer] -- sample, dn/up (4 x 9) ------------------+
                        \-- data[9:0], valid, ready
```

## Results

The table is signoff's spec table from `signoff run signoff/bhasar.toml`, as run by `.ci/run` on
a clean clone of commit c6caca7. The comparator and the bootstrap switches are simulated from
their drawn layouts, extracted with capacitance only by signoff; the arrays and the sequencer
are simulated from their schematics (the sequencer cosimulated from its RTL, or as synthesised
kit cells in the powerdown benches), with estimated wire loads. Worst figure over tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 125 C), with 20 fixed-seed mismatch samples a
corner for the offset rows. The model rows are the Python model (model/) with its parameters
from block simulations that the model bench runs at each corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| code error, eight DC inputs, tt | at most 16 LSB | 6.5 LSB | tt | met |
| code error, eight DC inputs, every corner | at most 16 LSB | 8.5 LSB | ff_hot | met |
| code error with mismatch, one conversion of 1.05 V, three samples at tt (project row) | at most 16 LSB | 6.5 LSB | tt, sample 1 | met |
| SNDR near Nyquist, -0.5 dBFS, model, lowest of 8 CDAC mismatch draws | at least 55 dB | 61.09 dB | ff_hot | met |
| SNDR near Nyquist, model (stretch) | at least 58 dB | 61.09 dB | ff_hot | met |
| model against transistors, eight DC inputs | at most 1 LSB | 1 LSB | ss_cold, ff_hot | met |
| SNDR on transistors, 64-point near-Nyquist record, tt (project row) | at least 55 dB | 61.41 dB | tt | met |
| model's SNDR against the transistors' on the same record, tt (project row) | at most 1.5 dB | 0.23 dB | tt | met |
| model's DNL, nominal arrays (project row) | at most 0.5 LSB | 0.118 LSB | ff_hot | met |
| model's INL, nominal arrays, end-point line (project row) | at most 0.45 LSB | 0.148 LSB | ff_hot | met |
| comparator input-referred noise at 125 C (estimate from .noise to 1/(2 tint), tint clock edge to decision; the latch's regeneration noise left out, so it may read 1.2 to 1.5 times low) | at most 0.6 mV | 0.148 mV | ss_cold | met |
| offset after calibration, every sample | at most 1.5 mV | 0.59 mV | ff_hot, sample 8 | met |
| residual over half a step plus 62.5 uV, every sample (project row) | at most 1 | 0.85 | ff_hot, sample 8 | met |
| mean of the signed residuals (project row) | within ±0.1 mV | -0.083 mV | tt | met |
| bracket of the residual's search, every sample (project row) | at most 0.1 mV | 0.016 mV | every corner | met |
| ramp's trip against the search's, over half of both brackets (project row) | at most 1 | 1.16 | tt, sample 8 | open: listed |
| offset before calibration, sigma (reported) | | 3.82 to 4.06 mV | | reported |
| offset before calibration, mean of the samples (reported) | | +0.79, +0.94, +1.11 mV | ss_cold, tt, ff_hot | reported |
| offset before calibration without mismatch, the model bench's offset run (reported) | | +0.47, +0.66, +0.91 mV | ss_cold, tt, ff_hot | reported |
| nearer end of the bank's reach beyond zero, every sample (project row) | at least 0 | 5.62 mV | ss_cold, sample 7 | met |
| comparator's kick on its floating inputs, one decision (project row) | at most 0.12 mV | 0.008 mV | ff_hot | met |
| shorted trip against driven trip (project row) | at most 0.1 mV | 0.016 mV | tt | met |
| decision time, 1 mV beyond the trip, full bank | at most 10 ns | 8.35 ns | ss_cold | met |
| decision time with 10% margin (project row) | at most 9 ns | 8.35 ns | ss_cold | met |
| power-down release to first valid code | at most 4 us | 3.01 us | ff_hot | met |
| power-down supply and reference current | at most 2 uA | 0.933 uA | ff_hot | met |
| the same, with junction geometry on the sequencer's kit cells (project row) | at most 2 uA | 0.925 uA | ff_hot | met |
| the same, vddd 1.62 V and vdda 1.98 V (project row) | at most 2 uA | 0.720 uA | ff_hot | met |
| the same, vddd 1.98 V and vdda 1.62 V (project row) | at most 2 uA | 1.096 uA | ff_hot | met |
| total power at 1 MS/s, sequencer by library estimate | at most 140 uW | 83.8 uW | tt | met |
| the same, vddd 1.62 V and vdda 1.98 V (project row) | at most 140 uW | 91.0 uW | ff_hot | met |
| the same, vddd 1.98 V and vdda 1.62 V (project row) | at most 140 uW | 71.8 uW | ff_hot | met |
| largest voltage across a bootstrap-switch device (project row) | at most 1.98 V | 2.05 V | ff_hot | open: listed, out of reach |
| sequencer bench, RTL and routed netlist with slow-corner delays | 0 failures | 0 | | met |
| routed sequencer, worst setup slack, slow and fast corners, 5% derate | at least 0 | 14.62 ns | | met |
| routed sequencer, worst hold slack | at least 0 | 0.136 ns | | met |
| routed sequencer, routing DRC and antenna violations | 0 | 0 | | met |
| offset drift with the code held from 27 C (stretch) | at most 2.3 mV | 2.91 mV | tt, sample 7 | missed (stretch, gates nothing) |

`signoff run signoff/comparator.toml` in the same CI run signs off the drawn comparator alone:
DRC (KLayout deck and Magic), LVS against spice/comparator.spice, the capacitance extraction
and decision_time on it, 8.35 ns at ss_cold, 3.88 ns at tt and 2.47 ns at ff_hot, with its
planted layout fault caught by LVS; `signoff run signoff/bootstrap_switch.toml` signs off the
drawn switch the same way (see below). Of the converter's four planted faults, the half-sized
CDAC weight (tests/faults/cdac_half_weight.patch) is caught by the model's DNL row (four codes
go missing at each transition of weight 3), the search reading the comparator with the wrong
sense (tests/faults/search_wrong_sense.patch) by the sequencer bench, and the clock strap drawn
beside an input without its shield (tests/faults/clock_strap_unshielded.patch) by the kick
bench's shorted-trip row; the longer latch tail (tests/faults/latch_tail_length.patch) is not
caught and is listed. A clock edge's kick on the inputs cancels over a whole cycle, so the strap
fault does not move the decision's kick but moves the shorted trip from the driven one (0.19,
0.08 and 0.22 mV at tt, ss_cold and ff_hot in the CI run's faults check, missing the row at two).

**SNDR on transistors** (the bench `sndr_transistors`, model/transistor_sndr.py): the whole
converter on transistors converts a 64-point coherent sine of 31/64 MHz at -0.5 dBFS, each side
through 1 kohm, in eight decks of eight conversions that run side by side at reltol=1e-5. Each
deck holds its inputs at the common mode until the wake-up search ends, so all eight calibrate
to the same code, which the bench checks, and the sine ramps in before the deck's first sample.
The bench runs the model's block decks too and converts the same input values with the model,
without noise since the transient has none. In the CI run at tt, with the switches drawn and
extracted: an SNDR of 61.41 dB, an SFDR of 71.44 dB and 9.91 effective bits, with calibration
code 31 in every deck; the model gave 61.64 dB on the same input values, 0.23 dB from the
transistors (61.93 dB and 0.96 dB on the schematic switch at 6c1b68c's design).

`make sndr-transistors` runs the same bench on a 128-point record (63/128 MHz, eight decks of
sixteen conversions) at every corner and writes doc/sndr_transistors.rst, at b2f2d5e, on the
schematic switch (not run again on the drawn one):

| Corner | Calibration code | SNDR | SFDR | ENOB | Model SNDR | Gap |
|---|---|---|---|---|---|---|
| tt | 31 | 61.72 dB | 72.08 dB | 9.96 | 61.48 dB | 0.24 dB |
| ss_cold | 31 | 59.95 dB | 71.04 dB | 9.67 | 61.55 dB | 1.60 dB |
| ff_hot | 31 | 60.98 dB | 71.29 dB | 9.84 | 61.57 dB | 0.59 dB |

At ss_cold the transistors lie 1.60 dB under the model, over the 1.5 dB aimed at. The model has
no sampling distortion and no settling beyond what the array's steps hold: the transistors'
harmonics (second to ninth, aliased into the 128 bins) lie 3.2 dB above the model's there
(-68.1 against -71.3 dBc), and the rest of the error 1.3 dB above it (-60.7 against
-62.0 dBc), read from the record's codes.csv. The bootstrap switch's distortion and the slower
drivers and reference at ss_cold are the terms that the model lacks; neither was simulated
apart. The row sndr_model_gap is judged at tt only, in CI.

**Comparator kick** (the bench `kick`, model/kick.py): the comparator's inputs float on the top
plates through a conversion, so its own edges can move them. The kick deck loads each input with
an array's capacitance, samples it, and makes sixteen decisions of alternating and repeated sign
on the floating inputs; a decision's kick is how far the input difference moves from the cycle
before it to the next. The trip deck runs the wake-up search and then finds the trip at its code
with trim, once with the inputs driven apart and once shorted as in the search, through an
offset source in series with one side's input-pair gates, in 15.6 uV steps. In the CI run:
a decision's kick of 0.006, 0.001 and 0.008 mV and a shorted trip 0.016, 0 and 0 mV from the driven one at tt, ss_cold and ff_hot. The first drawn comparator left 1.45 mV at tt after a changed decision and put the
shorted trip 0.48 mV from the driven one (`signoff sim signoff/bhasar.toml kick --corner tt` at
9a17953), which cancelled the wake-up search's trim.

**Model** (model/, the bench `model`): each weight's top-plate step, Ct and Cp come from a
simulation of the analog top level with its sequencer lines driven by the deck (the cdac
deck that model/blocks.py writes), the comparator's calibrated residual and noise estimate from
the offset and noise decks, and its kick after a changed and after a repeated decision from the
kick deck, all at the bench's corner; the model then runs the SAR search with kT/C and the
comparator's noise and kick on a 4096-point coherent sine of 497.8 kHz at -0.5 dBFS, for eight
fixed-seed CDAC mismatch draws by the kit's law for cap_mim_m3_1 (0.47% over the square root of
the area). The same bench runs the adc deck on transistors and compares its eight codes with
the model's. In the CI run:

| Corner | Cu | Cp (p, n) | Ct/(Ct+Cp) | noise | residual | kick, changed decision | SNDR lowest / nominal | SFDR lowest | model minus transistors, eight inputs |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.445 fF | 80.6, 79.7 fF | 0.9858 | 0.109 mV | +0.164 mV | -0.006 mV | 61.28 / 61.37 dB | 79.8 dB | 0, 0, 0, 0, 0, 0, 0, 0 |
| ss_cold | 6.789 fF | 80.5, 80.0 fF | 0.9886 | 0.083 mV | +0.055 mV | -0.001 mV | 61.38 / 61.44 dB | 81.5 dB | 0, 0, 0, 0, 0, +1, 0, 0 |
| ff_hot | 4.304 fF | 80.5, 79.3 fF | 0.9821 | 0.145 mV | +0.555 mV | -0.008 mV | 61.09 / 61.19 dB | 76.4 dB | 0, 0, 0, 0, 0, -1, 0, 0 |

The model has no sampling distortion and no reference settling beyond what the steps hold. The
offset figures (raw offset, residual, step and reach) are computed by the offset deck itself from
its trip searches; model/measure.py's transition_offset, which reads an offset from the codes of
a sweep, serves the model's own test cases.

**Long records** (outside CI, doc/): `make sndr` (doc/sndr.rst) runs the model bench at every
corner and then the model on 16384-point records for 200 mismatch draws at each corner;
the page reads the model bench's folders of the CI run above instead of running them again, and gives an SNDR of 60.88 dB at the lowest (ff_hot; 61.07 at tt, 61.33 at ss_cold) and an SFDR of at least 74.8 dB. `make drift` (doc/drift.rst) calibrates 5000 input-pair mismatch samples at 27 C
with the comparator's parameters from the offset deck at -40, 27 and 125 C and holds the code:
the worse of -40 and 125 C over 2.3 mV in 3.3% of the samples, 2.12 mV at the 95th percentile
and 4.18 mV at the largest (recorded at 48a8c93 on the first drawn comparator, not run again).

**Offset calibration**: the residual is read by a forced search at the calibrated code in
15.6 uV steps, bracketed by the region between the highest level decided low and the lowest
decided high over all its decisions; a slow ramp in conversion mode checks it. In the CI run
the signed residuals span -0.36 to +0.30 mV at tt, -0.23 to +0.20 mV at ss_cold and -0.55 to
+0.59 mV at ff_hot, with means of -0.083, -0.015 and -0.024 mV: the search rounds. Every
bracket is 0.016 mV. The ramp agrees with the search within half of both brackets in 59 of the
60 samples; at tt in sample 8 it lies 1.16 half-brackets away, which is listed.

**Calibration coverage** (scripts/coverage.py on the offset samples): the bank corrects raw
offsets from -(trip at code 63 - raw) to +(raw - trip at code 0); the coverage is the distance
from the mean raw offset to each end, in sigma.

| Corner | Samples | Raw sigma | Raw mean | Coverage, positive / negative side |
|---|---|---|---|---|
| ss_cold | 20 (CI) | 3.82 mV | +0.79 mV | 3.71 / 4.27 sigma |
| ss_cold | 20 (6c1b68c) | 3.20 mV | +0.58 mV | 4.50 / 5.01 sigma |
| ss_cold | 80 (seed 2, 6c1b68c) | 2.65 mV | +0.45 mV | 5.48 / 6.03 sigma |
| tt | 20 (CI) | 3.92 mV | +0.94 mV | 5.78 / 6.88 sigma |
| ff_hot | 20 (CI) | 4.06 mV | +1.11 mV | 8.6 / 10.6 sigma |

The 6c1b68c rows are `signoff sim signoff/bhasar.toml offset --corner ss_cold --samples 20` and
`--samples 80 --seed 2` on that commit's comparator. The bank's reach is the same on both
(15.0 mV down and 15.5 mV up at ss_cold), but since the comparator's clock and short inverters
went to 0.35 um length the same seeds draw larger raw offsets, so the CI's 20 samples give
3.71 sigma on the positive side, under the 4.5 sigma aimed at; the item is listed in
signoff/pending.

**Drift**: at tt the largest offset over -40 and 125 C with the code held from 27 C is 2.91 mV in the worst of 20 fixed-seed samples (sample 7), over the 2.3 mV stretch row, against 1.84 mV in the previous record on the redrawn comparator; the raw offsets of this run's draws are larger (see the coverage above). The bank's correction follows the pair's Veff, which moves with
temperature; a background calibration is the cure. The row gates nothing.

**Bootstrap stress** (clean-clone CI run of c6caca7): on the drawn switch the stress bench reads 1.89 V at tt, 1.74 V at ss_cold and 2.05 V at ff_hot, where it stays over 1.98 V for 23.8 ns of the bench's two full-scale steps. The
sampling device's gate stays within 1.98 V of the top plate and the input; what exceeds the
limit at ff_hot is the overshoot of the switch's timing logic above its supply as its gates
switch, through gate-drain overlap, which no circuit removes where the supply is itself 1.98 V:
a lone 0.42 by 1 um inverter on the bench's clock reads 2.003 V there. Six attempts are recorded
in doc/design_notes.rst, the last three in the row's out_of_reach; the row is listed.

**Supplies apart**: each supply may lie anywhere in 1.62 to 1.98 V. Every gate on the vdda side
that takes a vddd-level line is an nfet or a pfet of 0.35 um length, which stays off with its
gate 0.36 V under its source (4.7 nA at w=0.84 at ff_hot against 4.9 uA at 0.15 um,
`signoff sim benches/crossings.toml receiver_leakage --corner ff_hot` at f6fe4cb). At ff_hot in the CI run,
vddd at 1.62 V with vdda at 1.98 V gives 91.0 uW and 0.720 uA in power-down, and vddd at
1.98 V with vdda at 1.62 V 71.8 uW and 1.096 uA (power_vddd_low, power_vdda_low,
powerdown_vddd_low and powerdown_vdda_low); with the former receivers the first case took
235.6 uW (`signoff sim signoff/bhasar.toml power --corner ff_hot --at vddd_level=1.62 --at
vdda_level=1.98` at 5e693ee with the receivers of 6c1b68c). Weight 8's drivers, widened for the receivers' stage, settle within 1.17 mV in 4.41 ns
at ss_cold, within the plan's 5 ns (`signoff sim benches/crossings.toml driver_settling --corner
ss_cold` at d3a71a0).

**Static linearity** (the bench `linearity`, model/linearity.py): the model built from the cdac
deck's steps alone, with its nominal arrays and no noise or kick, gives its 1023 transition
levels exactly from the search's steps. In the CI run the largest DNL is 0.118 LSB and the
largest INL against the end-point line 0.148 LSB over the three corners, with no missing code.
The rows (at most 0.5 and 0.45 LSB) keep every code at least half an LSB wide and the INL's
share of a -0.5 dBFS sine's error within the 55 dB SNDR row.

**Power** (clean-clone CI run of c6caca7): the total at tt is 83.8 uW (34.4 uW from the supplies, 6.4 uW from vref at its pin), of which the sequencer's library estimate is 43.0 uW (thirteen
sky130_fd_sc_hd__dlclkp_1 clock gates; the calibration code takes the clock with an enable,
doc/design_notes.rst), over the 40 uW aimed at. OpenSTA is told each gate's enable activity from
the schedule (flow/power.tcl), since it finds no activity on the frame counter; the counter's own
switching is left out of the estimate. signoff simulates the kit's standard cells from netlists
without junction geometry, so the powerdown bench's post (benches/powerdown_junctions.py) reruns
the same deck at ff_hot with the cells given junction areas and perimeters: 0.925 uA, against 0.933 uA without. The
reference's power is integrated at its pin, after the bond wire.

**Bench times** in the CI run, minutes of wall time a run from its folder's run.log.cmd to its
last write (median over samples), with every bench of the three configurations running side by
side on 8 cores:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_transistors (eight decks side by side and the model's block decks) | 28.4 | | |
| model (block decks and the adc deck) | 9.1 | 9.6 | 8.4 |
| adc | 8.0 | 8.7 | 8.6 |
| offset, median of 20 samples | 1.8 | 2.0 | 1.7 |
| kick | 2.5 | 2.8 | 2.4 |
| noise (125 C) | 0.4 | 0.6 | 0.5 |
| decision | 1.3 | 1.5 | 1.7 |
| linearity | 2.2 | 2.4 | 2.3 |
| powerdown (at ff_hot with the junction rerun) | 9.2 | 9.5 | 26.4 |
| powerdown_apart, vddd low / vdda low | | | 12.8 / 14.5 |
| power; vddd low / vdda low | 5.6 | | 9.9 / 9.4 |
| conversion, median of 3 samples | 7.5 | | |
| drift, median of 20 samples | 0.7 | | |
| stress | 5.4 | 5.8 | 4.9 |
| sequencer, flow | 3.2, 2.3 | | |

The four planted faults took 148 s together (signoff's report), the comparator's configuration
ran its decision bench in about 2 minutes a corner, and the switch's configuration its
held_spread deck in 17 s in all.

`.ci/run` took 59.4 minutes on 8 cores at c6caca7, ending SIGNOFF OPEN for bhasar (every
failing item listed in signoff/pending) and SIGNOFF PASS for the comparator and the bootstrap
switch. That is over the 40 minutes aimed at, and listed: signoff queues the project rows after
the locked ones, so sndr_transistors began at minute 28, and its decks ran 28.4 minutes against
12.5 in this table's previous record. The vss bond wire is one
cause: the run's first deck took 16.1 minutes alone in ngspice, and 11.4 with the bond wire's
1 nH set to 1 pH; the item is listed. The crossings of the
ranges are recorded in doc/crossings.rst, the datasheet is doc/datasheet.rst.

![comparator layout](doc/comparator_layout.png) ![bootstrap switch layout](doc/bootstrap_switch_layout.png)

The comparator's layout (24.4 um by 142.1 um, layout/comparator.tcl): from the bottom, the clock
driver, input short switch and set-reset latch, with the input straps at the left edge between two
vss straps; the lvt input pair in an ABBA row with shorted dummies in its p-tap ring; the clock
switches, reset devices and the latch, mirror-symmetric about the centre; the precharge devices
and latch pfets; the two banks interleaved in one point-symmetric array of 5 rows by 13 unit pairs
with edge dummies, in its n-tap ring; the bank control inverters at the top.

The bootstrap switch's layout (29.9 um by 47.0 um, layout/bootstrap_switch.tcl), one cell for
both array sides: from the bottom, the input and top-plate tracks, the sampling device and its
follower, the boost devices and the timing logic, with the release delay's long devices at the
top; the 206 fF boost capacitor beside the boost devices on the right and the 53 fF steadying
capacitor above it; vin and vout run only in the bottom channel, and a vss strap parts the
sample_late and hold_late straps. Its
extraction couples 0.043 fF from the boosted gate and 0.004 fF from the boost capacitor's bottom
plate into the top plate, 0.14 and 0.10 fF into the input (doc/design_notes.rst).
`signoff run signoff/bootstrap_switch.toml` signs it off alone: DRC, LVS against
spice/bootstrap_switch.spice, and the held error's spread over the input with one array side
as its load, 0.058, 0.061 and 0.073 mV at tt, ss_cold and ff_hot in the clean-clone CI run of
c6caca7 (held_spread, at most 0.1 mV); the boost
capacitor's bottom plate left grounded through sampling (tests/faults/bootstrap_bottom_grounded.patch)
moves it to 193, 409 and 45 mV at tt, ss_cold and ff_hot and is caught (the faults check of the
same CI run).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 1.62 to 1.98 V | comparator, switches, array drivers |
| vddd | supply | 1.62 to 1.98 V | sequencer |
| vss | ground | 0 V | common ground |
| vref | input | 1.2 V | array reference, no on-chip buffer |
| inp, inn | input | 0 to 1.2 V | differential input at 0.6 V common mode |
| clk | input | vddd | 16 MHz, 50% duty |
| pd | input | vddd | power-down when high, asynchronous. Must be held high from the start of every power-up until both supplies are in range |
| data[9:0] | output | vddd | offset-binary code, 512 at zero input |
| valid | output | vddd | high for frame cycle 14 of every conversion frame, one clock cycle, whether the code changed or not; data takes the new code at its rising edge |
| ready | output | vddd | high once calibration is done and conversions run |

The sequencer has no power-on reset. pd high is its only reset, so a macro whose pd is tied low
powers up in an arbitrary state, possibly uncalibrated and with ready high. After pd falls, a
two-stage synchroniser, four start-up cycles, two cycles of calibration sampling, the 24-cycle
calibration search and the first conversion take 48 to 49 clock cycles to the first valid code,
depending on the clock phase at release. In the run named under Results, the sequencer
testbench saw 48 cycles in eight wake-ups and 49 in six, and the adc bench 3.01 us at every
corner.

## Conversion timing

| Cycle | Action |
|---|---|
| 0 to 3 | sample high; it falls at the falling clock edge within cycle 3. Bottom plates in their sampling state |
| 4 to 13 | decisions 1 to 10, one comp_clk pulse in each clock high phase. Each decision is read at the falling edge and the next weight switches in the low phase |
| 14 | data and valid update |
| 15 | spare |

## Files

| Path | Contents |
|---|---|
| spice/comparator.spice | comparator with clock driver, input short switch, pre-amplifier, latch, set-reset latch and calibration banks |
| layout/comparator.tcl | the comparator's layout: a Magic Tcl script placing the kit's generated devices, with the common-centroid input pair and banks; layout/plot.py renders doc/comparator_layout.png |
| spice/bootstrap_switch.spice | one side's bootstrapped sampling switch |
| layout/bootstrap_switch.tcl | the switch's layout, one cell for both sides, in the comparator's manner; layout/plot.py renders doc/bootstrap_switch_layout.png |
| spice/cdac.spice | one side's capacitor array and drivers, generated by scripts/gen_cdac.py |
| spice/bhasar.spice | analog top level with estimated wire loads |
| rtl/sequencer.sv | sequencer, with its clock gates |
| model/ | the converter model (converter.py), its block simulations (blocks.py, spice.py), the command bench (bench.py), the measurements (measure.py), the long records (records.py), the comparator's kick bench (kick.py), the whole converter's SNDR on transistors beside the model (transistor_sndr.py), and the model's static transfer, DNL and INL (linearity.py) |
| benches/ | signoff benches and their shared drive and cosimulation files |
| tb/ | self-checking sequencer testbench, run on the RTL and on the routed netlist (run_gate_level.sh) |
| flow/ | synthesis to sky130_fd_sc_hd, the gate-to-transistor netlister, the library power script, and route.sh, the kit's OpenROAD flow on the sequencer |
| signoff/ | signoff configurations (the converter, bhasar.toml, the drawn comparator, comparator.toml, and the drawn switch, bootstrap_switch.toml, with its held-error deck benches/switch_held.spice), the locked limits and the pending list |
| benches/crossings.toml, scripts/crossings.py | the blocks' shortest benches at the crossings of the ranges, run by `make crossings` outside CI |
| scripts/coverage.py | calibration coverage (bank reach over raw-offset sigma) from offset runs |
| scripts/datasheet_plots.py | the datasheet's plots from a recorded signoff run |
| tests/ | pytest cases with their inputs, and the planted faults |
| doc/ | datasheet, design review, design notes, the crossings, SNDR and drift records, and the plots |

## Use

The project needs ngspice with XSPICE d_cosim, Icarus Verilog, Verilator and g++ (the drift
bench's cosimulation), Yosys, OpenSTA, OpenROAD with the OpenROAD flow scripts under
$FLOW_HOME (platform sky130hd), Magic and Netgen, Python 3 with NumPy and pytest, KLayout's
Python module for the layout plot and matplotlib in $PYTHON_EXE for the datasheet plots, the
sky130A kit under $PDK_ROOT, and the sign-off tool `signoff`, which judges every figure against
the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. Rows that
are not met yet are listed in signoff/pending.

    make run        # converts the eight dc inputs at tt and prints the codes
    make layout     # the comparator's and the bootstrap switch's GDS in build/layout/
    make check      # pytest, then signoff run on each configuration in signoff/
    make crossings  # the blocks' shortest benches at the crossing corners (outside CI)
    make sndr       # the model bench at every corner, then doc/sndr.rst (outside CI)
    make sndr-transistors  # SNDR on transistors, 128 points at every corner, then doc/sndr_transistors.rst (outside CI)
    make drift      # the offset deck at -40, 27 and 125 C, then doc/drift.rst (outside CI)
    make flow       # the sequencer through the OpenROAD flow, in build/flow/
    make gate-level # the sequencer bench on the routed netlist with slow-corner delays
    make datasheet-plots RUN=build/signoff/bhasar LABEL="..."  # the datasheet's plots
