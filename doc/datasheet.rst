bhasar 10-bit 1 MS/s SAR ADC
============================

bhasar is a 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro in SKY130.
It runs from 1.62 to 1.98 V over -40 to 125 C and converts a ±1.2 V differential input at a
0.6 V common mode against an external 1.2 V reference. One LSB is 2.34 mV. The macro has no
static bias current, so in power-down it draws only leakage. Every wake-up from power-down runs a
foreground calibration of the comparator's offset before the first conversion.

Each input is sampled onto the top plate of its own capacitor array by a bootstrapped switch. A
dynamic comparator resolves one bit per clock cycle, and a synchronous sequencer runs sixteen
cycles of the 16 MHz clock per conversion. The comparator's pre-amplifier integrates on an
nfet_01v8_lvt pair and drives a pseudo-differential latch. Two 6-bit banks of MOS capacitors on
the pre-amplifier outputs trim its offset, and the sequencer sets them by a
successive-approximation search at wake-up with the comparator's inputs shorted.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up case
applies to it.

Block diagram
-------------

::

   inp --[bootstrap switch]-- top_p --+---------------------+
                                      |                     |   +-------------+
                                [array, p side]             +---| comparator  |--- dec_p
                                 vref   vss                     |  pre-amp    |--- dec_n
                                [array, n side]             +---|  latch      |
                                      |                     |   |  cal banks  |
   inn --[bootstrap switch]-- top_n --+---------------------+   +-------------+
                                                                  ^ comp_clk, short, trim, cal[5:0]
   clk, pd --> [sequencer] -- sample, dn/up (4 x 9) --------------+
                           \-- data[9:0], valid, ready

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - bootstrap switch
     - one per side, samples the input onto the array's top plate for 3.5 clock cycles a frame
   * - array
     - one per side, nine binary weights split into halves with their own drivers from vref and
       vss, about 5.6 pF in total at typical and 4.4 pF at the low capacitor corner
   * - comparator
     - clock driver, input short switch, dynamic pre-amplifier, latch, set-reset output latch and
       the two calibration banks
   * - sequencer
     - conversion schedule, wake-up schedule, calibration search, reset synchroniser and clock
       gate, synthesised to sky130_fd_sc_hd cells

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 58

   * - Port
     - Direction
     - Level
     - Function
   * - vdda
     - supply
     - 1.62 to 1.98 V
     - comparator, switches, array drivers
   * - vddd
     - supply
     - 1.62 to 1.98 V
     - sequencer
   * - vss
     - ground
     - 0 V
     - common ground
   * - vref
     - input
     - 1.2 V
     - array reference, no on-chip buffer
   * - inp, inn
     - input
     - 0 to 1.2 V
     - differential input at 0.6 V common mode
   * - clk
     - input
     - vddd
     - 16 MHz, 50% duty
   * - pd
     - input
     - vddd
     - power-down when high, asynchronous. Must be held high from the start of every power-up
       until both supplies are in range
   * - data[9:0]
     - output
     - vddd
     - offset-binary code, 512 at zero input
   * - valid
     - output
     - vddd
     - high for frame cycle 14 of every conversion frame, one clock cycle, whether the code
       changed or not; data takes the new code at its rising edge
   * - ready
     - output
     - vddd
     - high once calibration is done and conversions run

Supply, reference and input
---------------------------

vdda and vddd are separate pins with a common vss, each anywhere from 1.62 to 1.98 V
independently of the other: no tracking between them is needed. Every gate on the vdda side that
takes a vddd-level line (the arrays' dn and up receivers, the comparator's clock, short, trim and
bank-control inverters, the switch's sample receivers) is an nfet or a pfet of 0.35 um length,
which stays off with its gate 0.36 V under its source: 4.7 nA at w=0.84 at ff_hot, against
4.9 uA at 0.15 um (receiver_leakage, ``signoff sim benches/crossings.toml receiver_leakage
--corner ff_hot``). The other way round, the comparator's set-reset latch holds one decision line
high at vdda into the sequencer's input cells, which are of the hvt flavour. The benches of the
whole converter feed each supply from its own source through 1 ohm, both at the corner's supply
unless a row sets them apart, and ramp them from 0 V to their levels in 200 ns with pd already
high; vss returns to the board through a 1 nH, 1 ohm bond wire, as the reference does. The supply
current is the charge taken at each clock edge, because no block has a static bias.

.. list-table:: Supplies at opposite ends of their range, ff_hot, clean-clone CI run of c6caca7
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row
     - Limit
     - vddd 1.62 V, vdda 1.98 V
     - vddd 1.98 V, vdda 1.62 V
     - both 1.98 V
   * - total power at 1 MS/s, sequencer by library estimate at 1.8 V (uW)
     - at most 140
     - 91.0
     - 71.8
     - 90.3 (a)
   * - power-down supply and reference current (uA)
     - at most 2
     - 0.720
     - 1.096
     - 0.933

(a) ``signoff sim signoff/bhasar.toml power --corner ff_hot --at vddd_level=1.98 --at
vdda_level=1.98`` at 2901bc5; the specification's power row is at tt. The sequencer's share of
the power rows is its library estimate at 1.8 V; at 1.98 V it would be
about a fifth higher. Before the receivers were lengthened, vddd at 1.62 V and vdda at 1.98 V
gave 235.6 uW at ff_hot (doc/design_notes.rst).

vref has no buffer on the macro, so the arrays take their switching charge straight from the
pin at every decision. Every bench that converts models the reference as follows, and only this
network has been simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Element
     - Value in the benches
   * - reference source
     - 1.2 V through 10 ohm
   * - package decoupling
     - 100 nF at the package, after the 10 ohm
   * - bond wire to the vref pin
     - 1 nH and 1 ohm
   * - on-macro routing (estimated)
     - 2 ohm and 200 fF to the arrays

With this network the largest weight's bottom plates settle within 1.17 mV (half an LSB) in
4.41 ns at ss_cold, inside the 31 ns low phase in which the weights switch and within the plan's
5 ns (``signoff sim benches/crossings.toml driver_settling --corner ss_cold`` at d3a71a0, on the
schematics of the array and its drivers). The reference draws 6.4 uW at tt and 1 MS/s,
integrated at its pin after the bond wire (clean-clone CI run of c6caca7).

Each input side is a sampling switch into one array. The benches drive each side from its
source through 1 kohm, with 20 fF of estimated wire at the pin. Tracking lasts 3.5 clock cycles
(219 ns) a frame, and with that source the sampled value settles within 1 uV of the input at
0.05, 0.6 and 1.15 V (switch_settling in the crossings record, run at b8beb79 on the schematics
of one switch and one array side). The wake-up samples the input and then shorts the
comparator's inputs at the sampled common mode, so the calibration is made at the common mode
that the input has when pd falls. Every bench holds the inputs at 0.6 V common mode through the
wake-up.

The benches drive clk with a 16 MHz square wave of 1 ns edges through 50 ohm with 10 fF at the
pin, drive pd through 50 ohm with 10 fF, and load each digital output with 10 fF.

Conversion timing
-----------------

A conversion takes sixteen cycles of clk, so the sample rate is the clock frequency over 16
(1 MS/s at 16 MHz). Cycles are counted from the rising clock edge that starts the frame.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cycle
     - Action
   * - 0 to 3
     - sample is high and the arrays track the input. The bottom plates return to their sampling
       state in cycle 0. sample falls at the falling clock edge within cycle 3, which is the
       sampling instant
   * - 4 to 13
     - decisions 1 to 10, one comp_clk pulse in each clock high phase. Each decision is read at
       the falling edge and the next weight switches in the low phase
   * - 14
     - data and valid change at the rising edge
   * - 15
     - spare

The code appears 10.5 cycles (656 ns at 16 MHz) after the sampling instant. data holds for the
whole frame until the rising edge of the next cycle 14, and valid is high for cycle 14 alone, so
data can be taken at the rising edge that ends valid or at any time before the next valid. The
adc bench reads data 10 ns after each rising edge of valid.

Power-up, power-down and wake-up
--------------------------------

The sequencer has no power-on reset, and pd high is its only reset. pd must be high from the
start of every power-up until both supplies are in range, and then be released. A macro whose pd
is tied low powers up in an arbitrary state, possibly uncalibrated and with ready high.

While pd is high the sequencer is held in reset, clk is gated at the macro's input, the
comparator sits in its reset phase, the sampling switches are open and the bottom plates hold
their sampling state. data reads 512, and valid and ready are low. clk may keep running, as it
does in the powerdown bench. Raising pd at any time aborts a conversion or a calibration in
progress.

When pd falls, a two-stage synchroniser releases the reset at the second rising clock edge. The
wake-up then runs this schedule, in cycles after the reset release.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cycle
     - Action
   * - 0 to 3
     - start-up, cal[5:0] at 32, comparator idle
   * - 4 to 5
     - sample high, both arrays take the input
   * - 6 to 7
     - sample low, the arrays hold
   * - 8 to 31
     - short and trim high, calibration search from cal[5] down to cal[0], four cycles a bit.
       The first cycle settles the trial code, and three comparator decisions follow. Their
       majority keeps or clears the bit at the falling edge of the fourth cycle
   * - 32
     - short and trim low. cal[5:0] holds its result until the next power-down
   * - 33 to 48
     - the first conversion, frame cycles 0 to 15. data, valid and ready change together at
       frame cycle 14 (cycle 47)

The first valid code therefore comes at the 49th rising clock edge after pd falls, 48 clock
cycles plus the time from the release to the first rising edge, that is 3.00 to 3.06 us at
16 MHz. The adc bench, which releases pd 10 ns before a rising edge, measures 3.01 us at every
corner (clean-clone CI run of c6caca7, extracted comparator and switch, schematic elsewhere), against the
specification's limit of 4 us. The calibration runs only at wake-up, so pulsing pd is the way to
calibrate again, for example after a change of temperature (see Drift).

.. image:: wakeup.png
   :alt: pd, the calibration code, comp_clk, ready and valid from release to the second conversion

The plot shows pd, the calibration code cal[5:0] read from its six lines, comp_clk, ready and
valid from the adc bench at tt in the clean-clone CI run of c6caca7 (its wakeup.txt, every
10 ns; extracted comparator and switch, schematic elsewhere). The search ends at code 31.

Electrical characteristics
--------------------------

The corners are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 40

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - resistors and capacitors high
   * - ff_hot
     - ff
     - 1.98 V
     - 125 C
     - resistors and capacitors low

Every figure below is from ``signoff run signoff/bhasar.toml`` in the clean-clone CI run of
c6caca7. Each bench simulates the comparator and the bootstrap switches as extracted from their
layouts by Magic, with capacitance only, and the arrays and the sequencer as schematics with
estimated wire loads (extracted comparator and switch, schematic elsewhere). signoff's spec table prints
these rows as "on the schematic". Where a bench needs the sequencer, it is cosimulated from
its RTL, except in the powerdown bench, which simulates it as the synthesised kit cells. Offset rows use 20 fixed-seed
mismatch samples at each corner.

.. list-table:: Clean-clone CI run of c6caca7, extracted comparator and switch, schematic elsewhere
   :header-rows: 1
   :widths: 36 14 12 12 12 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - largest code error, eight DC inputs
     - at most 16
     - 6.5
     - 5.5
     - 8.5
     - LSB
   * - gain error, codes at ±1.05 V (see Gain error)
     -
     - +1.45
     - +1.23
     - +1.79
     - percent
   * - largest DNL of the model, nominal arrays from the cdac deck (see Model)
     - at most 0.5
     - 0.077
     - 0.025
     - 0.118
     - LSB
   * - largest INL of the model against the end-point line, nominal arrays
     - at most 0.45
     - 0.086
     - 0.034
     - 0.148
     - LSB
   * - largest code error with mismatch, one conversion of 1.05 V, three samples
     - at most 16
     - 6.5
     -
     -
     - LSB
   * - comparator input-referred noise at 125 C, estimate from .noise
     - at most 0.6
     - 0.147
     - 0.148
     - 0.145
     - mV rms
   * - comparator offset before calibration, sigma
     - reported
     - 3.92
     - 3.82
     - 4.06
     - mV
   * - comparator offset before calibration, mean of the samples
     - reported
     - +0.94
     - +0.79
     - +1.11
     - mV
   * - comparator offset before calibration without mismatch
     - reported
     - +0.66
     - +0.47
     - +0.91
     - mV
   * - comparator offset after calibration, worst sample
     - at most 1.5
     - 0.36
     - 0.23
     - 0.59
     - mV
   * - calibration step, over the samples
     -
     - 0.75 to 0.81
     - 0.44 to 0.50
     - 1.19 to 1.28
     - mV
   * - nearer end of the bank's reach beyond zero input, worst sample
     - at least 0
     - 14.1
     - 5.6
     - 26.4
     - mV
   * - decision time, 1 mV beyond the trip, full bank
     - at most 10
     - 3.88
     - 8.35
     - 2.47
     - ns
   * - power-down release to first valid code
     - at most 4
     - 3.011
     - 3.011
     - 3.012
     - us
   * - power-down current, supplies and vref
     - at most 2
     - 0.203
     - 0.182
     - 0.933
     - uA
   * - the same, with junction geometry on the sequencer's kit cells
     - at most 2
     -
     -
     - 0.925
     - uA
   * - total power at 1 MS/s, sequencer by library estimate
     - at most 140
     - 83.8
     -
     -
     - uW
   * - largest voltage across a bootstrap switch device, full-scale steps
     - at most 1.98
     - 1.89
     - 1.74
     - 2.05
     - V

The noise row runs each corner's process and supply at 125 C. ngspice's devices are silent in
transient, so the comparator's noise is an estimate from .noise at the pre-amplifier's
mid-integration point, integrated from 1 kHz to 1/(2 tint). tint is taken in the noise deck's
transient from the clock edge to the latch's decision, so it holds the latch's regeneration as
well as the pre-amplifier's integration: the bandwidth is narrower than the integration alone
sets, and the estimate may read 1.2 to 1.5 times low. The latch's own noise during regeneration
is left out. Read 1.5 times low, the highest corner's estimate would still lie under half of
the 0.6 mV row. The mismatch conversion row includes the
mismatch of the arrays and the comparator and was run at tt alone. The total power at tt is
34.4 uW from the supplies, 6.4 uW from vref, integrated at its pin after the bond wire, and
43.0 uW for the sequencer by
OpenSTA's estimate from the kit's Liberty, with each clock gate's enable activity stated from the
schedule (flow/power.tcl); OpenSTA finds no activity on the frame counter, so the counter's own
switching is not in the estimate. The bootstrap switch row is missed at ff_hot: on the drawn switch the full-scale steps of the
stress bench put 2.05 V for 23.8 ns in all on the switch's timing nodes, the overshoot of its
logic above the 1.98 V supply as its gates switch, which no circuit removes where the supply is
itself 1.98 V (a lone 0.42 by 1 um inverter on the bench's clock reads 2.003 V); six attempts
are in doc/design_notes.rst. The sampling device's gate stays within 1.98 V of the top plate
and the input. The sequencer's self-checking testbench and reset test in Icarus ran with no failure in the same
run, on the RTL and on the routed netlist with the slow corner's delays.

.. list-table:: Model and routed sequencer, clean-clone CI run of c6caca7
   :header-rows: 1
   :widths: 36 14 12 12 12 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - SNDR near Nyquist (497.8 kHz, -0.5 dBFS), model, lowest of 8 CDAC mismatch draws
     - at least 55
     - 61.28
     - 61.38
     - 61.09
     - dB
   * - SFDR, model, lowest of the same draws
     -
     - 79.8
     - 81.5
     - 76.4
     - dB
   * - largest code difference, model against transistors, eight DC inputs
     - at most 1
     - 0
     - 1
     - 1
     - LSB
   * - routed sequencer, worst setup slack over ss_n40C_1v60 and ff_n40C_1v95, 5% derate
     - at least 0
     - 14.62
     -
     -
     - ns
   * - routed sequencer, worst hold slack over the same corners
     - at least 0
     - 0.136
     -
     -
     - ns
   * - routed sequencer, routing DRC and antenna violations
     - 0
     - 0
     -
     -
     -

Model
-----

The SNDR rows are judged on a Python model of the converter (model/converter.py), whose
parameters come from block simulations that its bench runs at the same corner: each weight's
top-plate step and the top plate's total capacitance from the analog top level with its
sequencer lines driven by the deck, one half-unit's value from the kit's capacitor model, and
the comparator's calibrated residual and noise estimate from the offset and noise decks, and
the comparator's kick on the floating top plates after a changed and after a repeated decision
from the kick deck. It holds the gain that the top-plate parasitic gives, kT/C, the
comparator's noise and kick at each decision and the SAR search; CDAC mismatch is drawn by the
kit's law for cap_mim_m3_1 (0.47% over the square root of the area in um2) with fixed seeds. It
has no sampling distortion and no reference or driver settling beyond what the simulated steps
hold. The bench ``linearity`` builds the same model from the cdac deck alone, with nominal
arrays and no noise or kick, and computes its 1023 transition levels exactly from the search's
steps: the DNL and INL rows above, no missing code at any corner. The model bench converts the
adc bench's eight DC inputs on transistors and compares the
codes. The kick after a changed decision is -0.006, -0.001 and -0.008 mV at tt, ss_cold and
ff_hot in the same run, which moves no code.

.. list-table:: Model parameters from the block simulations, clean-clone CI run of c6caca7
   :header-rows: 1

   * - Corner
     - half-unit Cu (fF)
     - Cp, p and n side (fF)
     - Ct/(Ct+Cp)
     - kT/C (mV rms)
     - comparator noise at the corner's temperature (mV rms)
     - calibrated residual (mV)
   * - tt
     - 5.445
     - 80.6, 79.7
     - 0.9858
     - 0.038
     - 0.109
     - +0.164
   * - ss_cold
     - 6.789
     - 80.5, 80.0
     - 0.9886
     - 0.030
     - 0.083
     - +0.055
   * - ff_hot
     - 4.304
     - 80.5, 79.3
     - 0.9821
     - 0.050
     - 0.145
     - +0.555

.. image:: model_spectrum.png
   :alt: the model's near-Nyquist spectrum at tt

The model's spectrum at tt for its lowest-SNDR mismatch draw, 4096 points, from the model
bench's spectrum.csv in the same run. The long record (doc/sndr.rst, 16384 points, 200 draws a
corner, read from the model folders of the run recorded there, not run again on this one) gives an SNDR of 60.88 dB at the lowest (ff_hot;
61.07 at tt, 61.33 at ss_cold) and an SFDR of at least 74.8 dB.

SNDR on transistors
-------------------

The whole converter on transistors converts a coherent near-Nyquist sine at -0.5 dBFS, each side
through 1 kohm, split over eight decks that run side by side at reltol=1e-5. Each deck holds its
inputs at the common mode through the wake-up search, so that all calibrate to the same code,
and ramps the sine in before its first sample. The model converts the same input values without
noise, as the transient has none.

.. list-table:: SNDR on transistors beside the model
   :header-rows: 1
   :widths: 30 10 12 12 10 14 12

   * - Record and run
     - Corner
     - SNDR (dB)
     - SFDR (dB)
     - ENOB
     - model SNDR (dB)
     - gap (dB)
   * - 64 points, 31/64 MHz, drawn switch, clean-clone CI run of c6caca7
     - tt
     - 61.41
     - 71.44
     - 9.91
     - 61.64
     - 0.23
   * - 128 points, 63/128 MHz, schematic switch, ``make sndr-transistors`` at b2f2d5e
     - tt
     - 61.72
     - 72.08
     - 9.96
     - 61.48
     - 0.24
   * - the same
     - ss_cold
     - 59.95
     - 71.04
     - 9.67
     - 61.55
     - 1.60
   * - the same
     - ff_hot
     - 60.98
     - 71.29
     - 9.84
     - 61.57
     - 0.59

.. image:: sndr_transistors_spectrum.png
   :alt: spectrum of the 128-point record on transistors at ss_cold

The spectrum of the 128-point record at ss_cold, the corner with the lowest SNDR
(doc/sndr_transistors.rst). At ss_cold the model lies 1.60 dB above the transistors. It has no
sampling distortion and no settling beyond the array's simulated steps, and the transistors'
harmonics there lie 3.2 dB above the model's. The SNDR rows of the specification are judged on
the model; the transistor row at tt is a project row.

Gain error
----------

The top-plate parasitic of each array attenuates the weights' steps but not the sampled input,
so the full scale is vref times Ct/(Ct + Cp) and codes lie farther from mid-scale than the ideal
±1.2 V transfer gives. The adc bench's eight DC inputs show it. Their code error grows with the
input, from 0.5 to 1.5 LSB at ±0.15 V to 5.5 to 8.5 LSB at ±1.05 V.

The gain error is read from the two codes at ±1.05 V. The ideal span between them is 2.1 V, or
896 LSB, and the gain error is the measured span over 896, less one. The offset is the mean of
the two codes less 511.5, the ideal mid-point. Each code is one conversion, quantised to 1 LSB,
so the reading resolves the gain to about ±0.1% and the offset to about ±0.5 LSB. A straight-line
fit to all eight codes gives the same picture, +1.41, +1.19 and +1.77% with offsets of 0 to
-0.25 LSB and no code more than 0.4 LSB from the line. The run does not separate the parasitic from
other causes of gain error.

.. list-table:: Clean-clone CI run of c6caca7, adc bench, extracted comparator and switch, schematic elsewhere
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Code at +1.05 V
     - Code at -1.05 V
     - Span (LSB)
     - Gain error
     - Offset (LSB)
     - Full scale
   * - ideal
     - 959 or 960
     - 63 or 64
     - 896
     -
     -
     - ±1.200 V
   * - tt
     - 966
     - 57
     - 909
     - +1.45%
     - 0.0
     - ±1.183 V
   * - ss_cold
     - 965
     - 58
     - 907
     - +1.23%
     - 0.0
     - ±1.185 V
   * - ff_hot
     - 967
     - 55
     - 912
     - +1.79%
     - -0.5
     - ±1.179 V

The full scale is 1.2 V over one plus the gain error. An input beyond it reads 0 or 1023.

Offset calibration
------------------

At wake-up the sequencer shorts the comparator's inputs and searches the calibration code that
balances the banks, with the trim input loading one extra bank unit on the n side during the
search, so that the final code rounds. The code is held until the next power-down. The offset
bench reads the offset before calibration as the trip point at code 32, and the offset after
calibration as the trip point at the code that the wake-up search left, each from a forced
search of the input with the comparator clocked every cycle. The residual's search steps
15.6 uV, and its bracket is the region between the highest input decided low and the lowest
decided high over all the search's decisions. A slow input ramp in conversion mode checks it.

.. image:: offset_calibration.png
   :alt: comparator offset of 20 mismatch samples at each corner before and after calibration

Comparator offset of each fixed-seed mismatch sample before calibration (offset.raw_mv) and the
magnitude of its offset after calibration (offset.residual_mv), from the clean-clone CI run of c6caca7 (extracted
comparator and switch, schematic elsewhere).

.. list-table:: Offset after calibration, 20 fixed-seed samples a corner, clean-clone CI run of c6caca7
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - signed residual, least and greatest (mV)
     - -0.359 to +0.305
     - -0.234 to +0.203
     - -0.555 to +0.586
   * - mean of the signed residuals (mV)
     - -0.083
     - -0.015
     - -0.024
   * - largest residual over half a step plus 62.5 uV
     - 0.79
     - 0.75
     - 0.85
   * - residual's bracket (mV)
     - 0.016
     - 0.016
     - 0.016

The search rounds: residuals of both signs occur at every corner, and each lies within half a
calibration step plus 62.5 uV of zero. The ramp's trip agrees with the search's within half of
both brackets in 59 of the 60 samples; at tt in sample 8 they lie 1.16 half-brackets apart.

The first drawn comparator's search truncated instead of rounding: its clock straps coupled
about 2.5 fF into one input each, and the kick that they left at the decision differed between
the shorted inputs of the search and the driven inputs of a conversion by 0.25 to 0.59 mV,
which cancelled the trim's half step. The kick bench now holds both trips within 0.1 mV (see
Comparator kick).

The bank corrects raw offsets between the trip points at codes 0 and 63. The coverage on each
side is the distance from the mean raw offset to that end of the reach, in sigma of the raw
offset (scripts/coverage.py).

.. list-table:: Calibration coverage, extracted comparator
   :header-rows: 1
   :widths: 14 34 14 14 24

   * - Corner
     - Samples and run
     - Raw sigma
     - Raw mean
     - Coverage, positive / negative side
   * - ss_cold
     - 20, clean-clone CI run of c6caca7
     - 3.82 mV
     - +0.79 mV
     - 3.71 / 4.27 sigma
   * - ss_cold
     - 20, ``signoff sim signoff/bhasar.toml offset --corner ss_cold --samples 20`` at 6c1b68c,
       before the clock and short inverters went to 0.35 um
     - 3.20 mV
     - +0.58 mV
     - 4.50 / 5.01 sigma
   * - ss_cold
     - 80, seed 2, on 6c1b68c's comparator,
       ``signoff sim signoff/bhasar.toml offset --corner ss_cold --samples 80 --seed 2``
     - 2.65 mV
     - +0.45 mV
     - 5.48 / 6.03 sigma
   * - tt
     - 20, clean-clone CI run of c6caca7
     - 3.92 mV
     - +0.94 mV
     - 5.78 / 6.88 sigma
   * - ff_hot
     - 20, clean-clone CI run of c6caca7
     - 4.06 mV
     - +1.11 mV
     - 8.6 / 10.6 sigma

The bank's reach at ss_cold is the same in both 20-sample runs (15.0 mV down, 15.5 mV up), but
the same seeds draw larger raw offsets on the comparator with its inverters lengthened, and the
CI run's samples give 3.71 sigma on the positive side, under the 4.5 sigma
that the design aims at. A part whose raw offset lies beyond the bank's reach is left at code 0
or 63 with the rest of its offset uncorrected.

Comparator kick
---------------

A dynamic comparator's own edges couple into its inputs, which float on the top plates during a
conversion. The kick bench (model/kick.py) loads each input with an array's capacitance, leaves
them floating through sixteen decisions of alternating and repeated sign, and reads how far each
decision moves the input difference from one cycle to the next. It also searches the trip at
the calibrated code with trim, once with the inputs driven apart and once shorted as in the
wake-up search, the second through an offset source in series with one side's input-pair gates.

.. list-table:: Comparator kick, clean-clone CI run of c6caca7
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - largest kick of one decision (mV)
     - at most 0.12
     - 0.006
     - 0.001
     - 0.008
   * - shorted trip against driven trip (mV)
     - at most 0.1
     - 0.016
     - 0
     - 0

In the extraction every clock and latch net couples at most 0.17 fF into either input, and the
two inputs' couplings from each such net match within 0.02 fF. The first drawn comparator left
1.45 mV at tt after a changed decision, and its shorted trip lay 0.48 mV from the driven one.

Drift
-----

The calibration code is held from the wake-up, so the offset moves with temperature after it.
The drift bench calibrates at 27 C and then holds the code at -40 C and at 125 C. At tt the
largest offset over the two temperatures is 2.91 mV in the worst of 20 fixed-seed samples
(sample 7), 0.94 mV in the median sample and 0.22 mV in the best (clean-clone CI run of c6caca7,
extracted comparator and switch, schematic elsewhere), over the 2.3 mV stretch row, which gates
nothing; the next worst sample gives 2.28 mV. This run's seeds draw larger raw offsets than the
run before (see Offset calibration), where the worst sample gave 1.84 mV.
The bank's correction follows the input pair's Veff, which moves with temperature, while the
threshold mismatch that it cancels does not. The model's record (doc/drift.rst, recorded on the first drawn comparator and not run again:
the comparator's nominal parameters from the offset deck at the three temperatures, 5000
input-pair mismatch samples) gives the worse of -40 and 125 C over 2.3 mV in 3.3% of the samples, 2.12 mV at the 95th percentile and 4.18 mV at the largest. An application that needs the calibrated offset over a wide
temperature change must pulse pd to calibrate again.

Layout
------

The comparator (24.4 um by 142.1 um, layout/comparator.tcl) and the bootstrap switch (29.9 um by
47.0 um, layout/bootstrap_switch.tcl, one cell for both array sides) are drawn. The comparator
has a common-centroid input pair and interleaved banks; its input straps run side by side at the
cell's left edge between two vss straps, and every strap that crosses them crosses both. The
switch keeps its gate and boost nets away from its input and output, which run only in its
bottom channel: its extraction couples 0.043 fF from the boosted gate and 0.004 fF from the
bottom plate into the top plate (doc/design_notes.rst). Each passed DRC (the KLayout deck and
Magic) and LVS against its schematic in ``signoff run signoff/comparator.toml`` and
``signoff run signoff/bootstrap_switch.toml`` of clean-clone CI run of c6caca7, and every converter bench
simulates both extracted (capacitance only). On its extraction the switch's held error varies
over the input (0.05, 0.6 and 1.15 V) by 0.058, 0.061 and 0.073 mV at tt, ss_cold and ff_hot, with one array
side as its load (held_spread, at most 0.1 mV). The macro's outline, pin placement and the
layout of the arrays do not exist yet.

Not characterised
-----------------

The following were not run, and no figure in this manual covers them.

- Linearity (INL and DNL) on transistors, and with the model over mismatch. The transistor
  benches convert eight DC inputs; the model's static transfer is given for the nominal arrays.
- SNDR on transistors over CDAC mismatch. The transistor records run the nominal arrays; the
  model's SNDR rows draw the mismatch.
- Noise in transient. ngspice's devices are silent in transient, and the comparator's noise is
  only the .noise estimate above.
- Total power at ss_cold and ff_hot. The specification sets it at tt. The sequencer's share is
  a library estimate without the frame counter's own switching.
- The sequencer's cells' timing checks in the gate-level bench (Icarus skips them; the flow's
  timing analysis covers setup and hold), and the routed sequencer's LVS, which the flow's
  `make lvs` does not run as installed.
- Mismatch of the whole converter beyond three samples at tt and one conversion of 1.05 V.
- Extraction with resistance, and extraction of the arrays, which are not drawn.
- A reference network, input source impedance, input common mode, clock frequency or duty cycle
  other than the benches' (see Supply, reference and input), and the shortest pd pulse that
  resets the sequencer. Every bench holds pd high for at least 100 ns.

These figures were run and are not met, and each stands in signoff/pending:

- the bootstrap switch's largest device voltage at ff_hot, 2.05 V for 23.8 ns against 1.98 V, out of
  reach (see Electrical characteristics);
- the calibration coverage at ss_cold, 3.71 sigma in the CI run's 20 samples against the
  4.5 sigma aimed at;
- the ramp's check of the residual, at tt in sample 8, 1.16 half-brackets from the search's trip.

The sequencer's library estimate is 43.0 uW, over the 40 uW aimed at by the clock gating, since
the calibration code takes the clock with an enable (doc/design_notes.rst). The planted
latch_tail_length fault is not caught by decision_time (9.49 ns at ss_cold with the faulty
latch tail, in the faults check of the clean-clone CI run of c6caca7) and is listed. On the 128-point
record at ss_cold the model's SNDR lies 1.60 dB above the transistors', over the 1.5 dB aimed
at (see SNDR on transistors). The benches work around two tool limits listed there, ngspice's
Icarus shim, which misroutes or drops the bits of an output vector wider than 32 bits, and the
kit's cell netlists, which give no junction geometry.
