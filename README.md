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
a clean clone of commit 8b06a5e. The comparator is simulated from its drawn layout, extracted
with capacitance only by signoff; the bootstrap switches, the arrays and the sequencer are
simulated from their schematics (the sequencer cosimulated from its RTL, or as synthesised kit
cells in the powerdown bench), with estimated wire loads. Worst figure over tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 125 C), with 20 fixed-seed mismatch samples a corner
for the offset rows. The model rows are the Python model (model/) with its parameters from block
simulations that the model bench runs at each corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| code error, eight DC inputs, tt | at most 16 LSB | 5.5 LSB | tt | met |
| code error, eight DC inputs, every corner | at most 16 LSB | 8.5 LSB | ff_hot | met |
| code error with mismatch, one conversion of 1.05 V, three samples at tt (project row) | at most 16 LSB | 6.5 LSB | tt, sample 2 | met |
| SNDR near Nyquist, -0.5 dBFS, model, lowest of 8 CDAC mismatch draws | at least 55 dB | 61.04 dB | ff_hot | met |
| SNDR near Nyquist, model (stretch) | at least 58 dB | 61.04 dB | ff_hot | met |
| model against transistors, eight DC inputs | at most 1 LSB | 1 LSB | every corner | met |
| comparator input-referred noise at 125 C (estimate from .noise) | at most 0.6 mV | 0.151 mV | ss_cold | met |
| offset after calibration, every sample | at most 1.5 mV | 1.02 mV | ff_hot, sample 10 | met |
| offset before calibration, sigma (reported) | | 3.62 to 3.84 mV | | reported |
| offset before calibration, mean of the samples (reported) | | -0.39, -0.63, -0.83 mV | ss_cold, tt, ff_hot | reported |
| offset before calibration without mismatch, the model bench's offset run (reported) | | -0.28, -0.53, -0.78 mV | ss_cold, tt, ff_hot | reported |
| nearer end of the bank's reach beyond zero, every sample (project row) | at least 0 | 7.9 mV | ss_cold, sample 2 | met |
| decision time, 1 mV beyond the trip, full bank | at most 10 ns | 8.44 ns | ss_cold | met |
| power-down release to first valid code | at most 4 us | 3.01 us | ff_hot | met |
| power-down supply and reference current | at most 2 uA | 0.876 uA | ff_hot | met |
| total power at 1 MS/s, sequencer by library estimate | at most 140 uW | 81.5 uW | tt | met |
| largest voltage across a bootstrap-switch device (project row) | at most 1.98 V | 2.07 V | ff_hot | open: listed |
| sequencer bench, RTL and routed netlist with slow-corner delays | 0 failures | 0 | | met |
| routed sequencer, worst setup slack, slow and fast corners, 5% derate | at least 0 | 14.62 ns | | met |
| routed sequencer, worst hold slack | at least 0 | 0.136 ns | | met |
| routed sequencer, routing DRC and antenna violations | 0 | 0 | | met |
| offset drift with the code held from 27 C (stretch) | at most 2.3 mV | 2.34 mV | tt | missed, expected |

`signoff run signoff/comparator.toml` in the same CI run signs off the drawn comparator alone:
DRC (KLayout deck and Magic), LVS against spice/comparator.spice, the capacitance extraction
and decision_time on it, 8.44 ns at ss_cold, 3.93 ns at tt and 2.53 ns at ff_hot, with its
planted layout fault caught by LVS. Of the converter's three planted faults, the half-sized
CDAC weight (tests/faults/cdac_half_weight.patch) is caught by the model's SNDR row and the
search reading the comparator with the wrong sense (tests/faults/search_wrong_sense.patch) by
the sequencer bench; the longer latch tail (tests/faults/latch_tail_length.patch) is not
caught and is listed.

**Model** (model/, the bench `model`): each weight's top-plate step, Ct and Cp come from a
simulation of the analog top level with its sequencer lines driven by the deck (the cdac
deck that model/blocks.py writes), the comparator's calibrated residual and noise estimate from
the offset and noise decks, all at the bench's corner; the model then runs the SAR search with
kT/C and the comparator's noise on a 4096-point coherent sine of 497.8 kHz at -0.5 dBFS, for
eight fixed-seed CDAC mismatch draws by the kit's law for cap_mim_m3_1 (0.47% over the square
root of the area). The same bench runs the adc deck on transistors and compares its eight codes
with the model's. In the CI run:

| Corner | Cu | Cp (p, n) | Ct/(Ct+Cp) | noise | residual | SNDR lowest / nominal | SFDR lowest | model minus transistors, eight inputs |
|---|---|---|---|---|---|---|---|---|
| tt | 5.444 fF | 73.3, 74.8 fF | 0.9870 | 0.112 mV | -0.539 mV | 61.30 / 61.36 dB | 79.5 dB | 0, 0, 0, 0, 0, 0, +1, 0 |
| ss_cold | 6.790 fF | 73.2, 75.2 fF | 0.9896 | 0.083 mV | -0.332 mV | 61.45 / 61.51 dB | 82.5 dB | -1, 0, 0, +1, 0, -1, -1, 0 |
| ff_hot | 4.304 fF | 73.1, 74.4 fF | 0.9837 | 0.151 mV | -0.464 mV | 61.04 / 61.23 dB | 77.0 dB | 0, 0, -1, 0, 0, -1, -1, -1 |

The model's gain from Cp alone accounts for the transistors' code errors: the largest, at
±1.05 V, lies within one code of the model at every corner. At ff_hot the transistors read one
code above the model on four of the eight inputs, an offset of about half an LSB that the model
does not hold. The model has no sampling distortion and no reference settling beyond what the
steps hold, so its SNDR bounds the transistors' from above; SNDR was not simulated on
transistors.

**Long records** (outside CI, doc/): `make sndr` (doc/sndr.rst) runs the model bench at every
corner and then the model on 16384-point records for 200 mismatch draws at each corner; the
recorded page read the model bench's folders of the CI run above instead of running them again,
and gives an SNDR of 60.84 dB at the lowest (ff_hot; 61.12 at tt, 61.33 at ss_cold) and an SFDR of at least 74.8 dB; `make drift` (doc/drift.rst) calibrates
5000 input-pair mismatch samples at 27 C with the comparator's parameters from the offset deck
at -40, 27 and 125 C and holds the code: the worse of -40 and 125 C over 2.3 mV in 3.3% of the samples, 2.12 mV at the 95th percentile and 4.18 mV at the largest.

**Calibration coverage** (scripts/coverage.py on the same run's offset samples):
the bank corrects raw offsets from -(trip at code 63 - raw) to +(raw - trip at code 0); the
coverage is the distance from the mean raw offset to each end, in sigma.

| Corner | Samples | Raw sigma | Raw mean | Coverage, positive / negative side |
|---|---|---|---|---|
| ss_cold | 20 (CI) | 3.62 mV | -0.39 mV | 4.24 / 4.17 sigma |
| ss_cold | 40 (seed 2) | 2.83 mV | +0.26 mV | 5.17 / 5.55 sigma |
| ss_cold | 60 pooled | 3.10 mV | +0.05 mV | 4.80 / 5.00 sigma |
| tt | 20 (CI) | 3.71 mV | -0.63 mV | 6.51 / 6.79 sigma |
| ff_hot | 20 (CI) | 3.84 mV | -0.83 mV | 9.56 / 10.6 sigma |

The held-out run is `signoff sim signoff/bhasar.toml offset --corner ss_cold --samples 40 --seed 2`.
At ss_cold the CI's samples give less than the 4.5 sigma aimed at; the item is listed in
signoff/pending. The residual of every sample lies between minus one step and zero: the wake-up
search truncates rather than rounds, which is also listed.

**Drift**: At tt the largest offset over the two temperatures is 2.34 mV in the worst of 20 fixed-seed samples (sample 17), 1.03 mV in the median sample and 0.47 mV in the best (clean-clone CI run of 8b06a5e, extracted comparator, schematic elsewhere), over the 2.3 mV stretch row, as the plan expected. The bank's correction follows the pair's Veff, which moves with
temperature; a background calibration is the cure. The row gates nothing.

**Bootstrap stress**: at ff_hot a full-scale step between samples puts 2.07 V for 15.5 ns of
each 2 us frame of the stress bench on the switch's internal timing nodes, which the boost
edge lifts about 90 mV above the 1.98 V supply; the sampling device's gate stays within 1.98 V
of the top plate and the input. tt gives 1.94 V and ss_cold 1.89 V. It is listed.

**Power**: the sequencer's clock gates (thirteen sky130_fd_sc_hd__dlclkp_1) took its library
estimate from 99.05 uW (CI run of 5dd6f4b) to 43.0 uW, over the 40 uW aimed at, since the calibration code takes the
clock with an enable after its gate failed in the drift bench's Verilator cosimulation
(doc/design_notes.rst); the total at tt is 81.5 uW, of which the analog supply and the
reference take the rest. OpenSTA is told each gate's enable activity from the schedule
(flow/power.tcl), since it finds no activity on the frame counter; the counter's own switching
is left out of the estimate. The power-down current at ff_hot rose from 0.685 uA (CI run of 5dd6f4b) to 0.876 uA with the
gates' cells.

`.ci/run` took 29.0 minutes on 8 cores at 8b06a5e, ending SIGNOFF OPEN for bhasar (every
failing item listed in signoff/pending) and SIGNOFF PASS for the comparator. The crossings of the
ranges are recorded in doc/crossings.rst, the datasheet is doc/datasheet.rst.

![comparator layout](doc/comparator_layout.png)

The comparator's layout (24.4 um by 143.3 um, layout/comparator.tcl): from the bottom, the clock
driver, input short switch and set-reset latch; the lvt input pair in an ABBA row with shorted
dummies in its p-tap ring; the clock switches, reset devices and the latch, mirror-symmetric
about the centre; the precharge devices and latch pfets; the two banks interleaved in one
point-symmetric array of 5 rows by 13 unit pairs with edge dummies, in its n-tap ring; the bank
control inverters at the top.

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
| valid | output | vddd | high for one clock cycle when data changes |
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
| spice/cdac.spice | one side's capacitor array and drivers, generated by scripts/gen_cdac.py |
| spice/bhasar.spice | analog top level with estimated wire loads |
| rtl/sequencer.sv | sequencer, with its clock gates |
| model/ | the converter model (converter.py), its block simulations (blocks.py, spice.py), the command bench (bench.py), the measurements (measure.py) and the long records (records.py) |
| benches/ | signoff benches and their shared drive and cosimulation files |
| tb/ | self-checking sequencer testbench, run on the RTL and on the routed netlist (run_gate_level.sh) |
| flow/ | synthesis to sky130_fd_sc_hd, the gate-to-transistor netlister, the library power script, and route.sh, the kit's OpenROAD flow on the sequencer |
| signoff/ | signoff configurations (the converter, bhasar.toml, and the drawn comparator, comparator.toml), the locked limits and the pending list |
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
    make layout     # the comparator's GDS in build/layout/
    make check      # pytest, then signoff run on each configuration in signoff/
    make crossings  # the blocks' shortest benches at the crossing corners (outside CI)
    make sndr       # the model bench at every corner, then doc/sndr.rst (outside CI)
    make drift      # the offset deck at -40, 27 and 125 C, then doc/drift.rst (outside CI)
    make flow       # the sequencer through the OpenROAD flow, in build/flow/
    make gate-level # the sequencer bench on the routed netlist with slow-corner delays
    make datasheet-plots RUN=build/signoff/bhasar LABEL="..."  # the datasheet's plots
