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
a clean clone of commit df207ab. Every figure is from the schematic with estimated wire loads;
nothing is drawn or extracted yet. Worst figure over tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C)
and ff_hot (1.98 V, 125 C), with 20 fixed-seed mismatch samples a corner for the offset rows.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| code error, eight DC inputs, tt | at most 16 LSB | 4.5 LSB | tt | met |
| code error, eight DC inputs, every corner | at most 16 LSB | 6.5 LSB | ff_hot | met |
| comparator input-referred noise at 125 C (estimate from .noise) | at most 0.6 mV | 0.232 mV | ss_cold | met |
| offset after calibration, every sample | at most 1.5 mV | 0.564 mV | ff_hot, sample 18 | met |
| offset before calibration, sigma (reported) | | 4.66 to 5.91 mV | | reported |
| decision time, 1 mV beyond the trip, full bank | at most 10 ns | 9.62 ns | ss_cold | met |
| power-down release to first valid code | at most 4 us | 3.01 us | ss_cold | met |
| power-down supply and reference current | at most 2 uA | 0.643 uA | ff_hot | met |
| total power at 1 MS/s, sequencer by library estimate | at most 140 uW | 121.2 uW | tt | met |
| sequencer testbench failures | 0 | 0 | | met |
| SNDR near Nyquist (model), at least 55 dB, stretch 58 dB | | | | open: model not built |
| model against transistors, eight DC inputs | at most 1 LSB | | | open: model not built |
| routed sequencer slack and violations | | | | open: flow not built |
| offset drift with the code held from 27 C (stretch) | at most 2.3 mV | | | open: bench not built |

In the same run the code error grows with the input at every corner. The ±0.15 V inputs read
0.5 LSB from their ideal codes, and the ±1.05 V inputs 3.5 to 6.5 LSB (6.5 LSB at -1.05 V,
ff_hot). That is the pattern of the gain error that the top-plate parasitic gives, though the
run does not separate it from offset. The sequencer's share of the total power, 99 uW in the
same run, is OpenSTA's estimate with the comparator outputs toggling every clock cycle and all
other activity propagated by OpenSTA. Every open item, with its reason, is listed in
signoff/pending.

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
| rtl/sequencer.sv | sequencer |
| benches/ | signoff benches and their shared drive and cosimulation files |
| tb/ | self-checking sequencer testbench |
| flow/ | synthesis to sky130_fd_sc_hd, the gate-to-transistor netlister, the library power script |
| signoff/ | signoff configurations (the converter, bhasar.toml, and the drawn comparator, comparator.toml), the locked limits and the pending list |
| benches/crossings.toml, scripts/crossings.py | the blocks' shortest benches at the crossings of the ranges, run by `make crossings` outside CI |
| scripts/coverage.py | calibration coverage (bank reach over raw-offset sigma) from offset runs |
| tests/ | pytest cases with their inputs, and the planted faults |
| doc/ | design review, design notes, the crossings record and the layout plot |

## Use

The project needs ngspice with XSPICE d_cosim, Icarus Verilog, Verilator and g++ (the drift
bench's cosimulation), Yosys, OpenSTA, Magic and Netgen, Python 3 with pytest, KLayout's Python
module for the layout plot, the sky130A kit under $PDK_ROOT, and the sign-off tool `signoff`,
which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. Rows that are not met yet are listed in signoff/pending.

    make run      # converts the eight dc inputs at tt and prints the codes
    make layout   # the comparator's GDS in build/layout/
    make check    # pytest, then signoff run on each configuration in signoff/
    make crossings  # the blocks' shortest benches at the crossing corners (outside CI)
