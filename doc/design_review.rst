Design review
=============

The plan was reviewed before design work by reading it against the specification, with hand
calculations from the kit's models. A second reading of the plan added three cases (11 to 13).
Figures in rows 1 to 13 come from ``signoff run signoff/bhasar.toml`` on the schematic, with
20 mismatch samples at each corner for the offset bench. Rows 14 to 19 are the review of the
first whole circuit; their figures are from the extracted comparator (capacitance only) with the
other blocks on the schematic, in the runs that each row names. Rows 20 to 25 and the
points after them are the review of the built converter, with figures from the redrawn
comparator in the runs that each row names; rows M1 to M3 come from a read of the model, its
tests and the pending list at the same time.
Each row gives the failing case, its severity, the fix, and the row or run that covers it.
Rows named in the last column are rows of ``signoff/bhasar.toml`` unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 33 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A search on the sign of the comparator output stops on the last code before the
       residual changes sign, so the residual can reach a whole calibration step. At ff_hot with
       a 1.5 mV step that leaves 1.4 mV before the bank error is added.
     - serious
     - During the search only, the ``trim`` input loads one extra bank unit (half a step) on
       the n side, so the final code rounds to the nearest step.
     - offset_calibrated, sequencer_bench (trim high in the search only)
   * - 2
     - The step follows the input pair's Veff, about 0.09 V at ss_cold and 0.26 V at ff_hot.
       A 2 um2 pair needs a 0.76 mV step at ss_cold to cover 4 sigma, which grows to 2.2 mV at
       ff_hot and breaks the 1.5 mV residual.
     - serious
     - nfet_01v8_lvt pair of W = 8 um, L = 1 um and a MOS load on each pre-amplifier output.
       The offset bench gives steps of 0.50 to 0.63 mV at ss_cold and 1.25 to 1.38 mV at
       ff_hot. The ff_hot step is over the 1.2 mV budget, but every residual stays within
       0.57 mV. Raw sigma is 4.7 to 5.9 mV, above the 3 mV of the pair alone.
     - offset_calibrated, offset_uncalibrated_sigma, step_mv of the offset bench
   * - 3
     - With 1 um by 1 um half-units, Cp of fixed device and wire capacitance grows to 3.7% of
       Ct at the low capacitor corner, and a 1.1 V input reads 17.4 LSB high.
     - serious
     - Half-unit of 1.5 um by 1.5 um (Ct about 5.6 pF typical, 4.4 pF at cap low), with Cp held
       within 2.5% of the low-corner Ct.
     - conversion
   * - 4
     - The kit's ff Liberty gives the sequencer's flip-flops a leakage that alone exceeds the
       2 uA power-down limit at 125 C.
     - serious by Liberty, not by the models
     - The powerdown bench simulates the synthesised sequencer as kit transistors. A pfet_01v8_hvt
       header on vddd is the fallback.
     - powerdown_current
   * - 5
     - Loading the full bank shifts the offset by 31 steps, so a fixed 1 mV input at code 0 or
       63 decides at the speed of a 20 mV input.
     - serious
     - The decision bench searches the trip voltage at codes 0 and 63 and times a decision 1 mV
       beyond it on both sides.
     - decision_time
   * - 6
     - comp_clk falls on the edge at which the sequencer reads the latch, so the reset can win
       and every bit reads as the reset level.
     - minor
     - A set-reset latch in the comparator holds each decision until the next one.
     - conversion_typical
   * - 7
     - The noise budget's terms did not add to the figure quoted, and the stretch SNDR needs
       comparator noise of about 0.45 mV.
     - minor
     - Budget corrected; 0.45 mV is the comparator's design target under the 0.6 mV limit.
     - comparator_noise, sndr rows (not built)
   * - 8
     - A code held from 27 C leaves about 45% of the raw offset at 125 C, because the bank's
       correction follows Veff.
     - minor
     - None. The miss is expected and a background calibration is the cure.
     - offset_drift_stretch (not built)
   * - 9
     - The wake-up count left out the synchroniser and the calibration sampling.
     - minor
     - Counted: 57 cycles (3.56 us) against the 4 us limit.
     - wakeup_time
   * - 10
     - The CI time budget left out the drift bench and the planted faults.
     - minor
     - Budgeted at 240 core-minutes with about 120 spare.
     - CI run time
   * - 11
     - If the trim is half a unit on one side while a step is two units of imbalance, it moves
       the threshold by a quarter step and the residual spans -0.25 to +0.75 step.
     - serious
     - The trim is one whole unit on the n bank, which is half a step. A p-side win keeps
       the trial bit, and the extra n-side load shifts the threshold so that the kept code
       rounds to the nearest step.
     - offset_calibrated; the offset bench prints trim_shift_mv, -0.25 to -0.69 mV, half the
       step at each corner
   * - 12
     - If sample fell on the rising edge that starts the first comparator clock, the comparator
       could fire before the switches open. A near-Nyquist input moves up to 3 LSB in 2 ns.
     - serious
     - sample falls at the falling edge within cycle 3, half a cycle before the first comp_clk
       pulse of cycle 4.
     - sequencer_bench, conversion_typical
   * - 13
     - Powering up with pd tied low leaves the sequencer unreset, with ready and cal[5:0] at
       arbitrary values, and no calibration until pd is pulsed.
     - serious
     - pd must be held high until both supplies are in range and then released, at every
       power-up. The port table states it, and the adc bench ramps the supplies with pd high.
     - conversion_typical, wakeup_time
   * - 14
     - At ss_cold the bank reached 17.9 mV either side of code 32, about 4 sigma of the raw
       offset (4.66 mV over 20 samples); the latch and reset devices, referred through the
       pre-amplifier, made up much of the raw offset.
     - serious
     - Latch and reset devices four times wider, input pair 16 um by 0.5 um. Drawing then added
       about 40 fF of wiring to each pre-amplifier output, so the MOS loads went and the bank
       units grew to 0.6 um. The offset bench prints the trip points at codes 0 and 63 of each
       sample, and scripts/coverage.py gives the reach over sigma. Extracted, 20 samples: raw
       sigma 3.62, 3.71 and 3.84 mV at ss_cold, tt and ff_hot; coverage 4.17 and 4.24 sigma at
       ss_cold, 6.5 at tt, 9.6 at ff_hot. ss_cold misses 4.5 sigma and is listed in
       signoff/pending.
     - offset_reach, offset_uncalibrated_sigma, offset_calibrated;
       ``signoff sim signoff/bhasar.toml offset noise decision drift`` and a held-out run of 40
       samples with seed 2 at ss_cold (README)
   * - 15
     - 9.62 ns decision at ss_cold on the schematic, 4% under the 10 ns row before wiring.
     - serious
     - Shorter, wider input pair, wider clock switches and latch, lighter outputs: 5.27 ns at
       ss_cold on the schematic with the decision loads of row 17. Extracted, 8.44 ns at
       ss_cold.
     - decision_time in both configurations (``signoff run signoff/comparator.toml``)
   * - 16
     - The sequencer's library estimate is 82% of the power.
     - moderate
     - Thirteen kit clock gates (sky130_fd_sc_hd__dlclkp_1): the wake-up registers and the
       search's votes are clocked only while they work, data once a frame, each weight's pair
       twice a frame, and comp_clk comes from a gate too; resets that did nothing went. The
       calibration code takes the clock with an enable (design notes). The library estimate
       fell from 99.05 to 43.0 uW, over the 40 uW aimed at, and the total at tt from 137.5
       to 81.5 uW (clean-clone CI runs of 5dd6f4b and 8b06a5e). The gates' enables are stated to
       OpenSTA from the schedule (flow/power.tcl), since it finds no activity on the frame
       counter; the counter's own switching is left out of both estimates.
     - total_power
   * - 17
     - dec_p and dec_n drove only a bench bridge; the CDAC's dn inputs drove the largest
       weight's 43 um of driver gate straight from the logic.
     - minor
     - The benches load dec_p and dec_n with the sequencer's two input cells (nor2_1,
       a21boi_0) behind an estimated 180 ohm, 24 fF route each (benches/decision_load.spice).
       Each dn input now passes a two-inverter buffer, so bottom plates keep their polarity and
       the logic sees about 2 um of gate on weight 8.
     - conversion rows; driver_settling in doc/crossings.rst
   * - 18
     - Mean raw offset of -1.2 to -1.5 mV at the three corners.
     - minor
     - Without mismatch the first comparator read -0.03 mV at ss_cold: the means were one draw
       of a sample mean with a standard error of about 1 mV, shared by the corners' identical
       seeds. The first drawing did add +0.6 to +1.5 mV through unbalanced bank wiring, which the
       interleaved bank rows removed. Extracted: -0.28, -0.53 and -0.78 mV without mismatch,
       -0.39, -0.63 and -0.83 mV mean of 20 samples, at ss_cold, tt and ff_hot.
     - offset_nominal, offset_uncalibrated_mean
   * - 19
     - 2.17 V across the sampling switch's gate and drain at ff_hot for a full-scale step.
     - minor
     - Sampling starts unboosted, with the bottom plate still grounded, so the top plate
       follows the input before the boost; the bottom plate is released about 18 ns later
       through a starved delay, and a weaker follower and a 53 fF capacitor on the bottom plate
       slow the boost edge: 2.07 V for 15.5 ns at ff_hot on the schematic, the sampling
       device's gate within 1.98 V of the top plate and the input. The rest is not the boost
       edge but the overshoot of the switch's timing logic above its supply as its gates switch;
       a lone 0.42 by 1 um inverter on the bench's clock reads 2.003 V at ff_hot, where the
       supply is 1.98 V. Three further attempts reached 2.040 V at best, with a longer time over
       the limit, and were not kept (doc/design_notes.rst). The switch is now drawn
       (layout/bootstrap_switch.tcl) and signed off alone by signoff/bootstrap_switch.toml:
       DRC and LVS clean, held error spread over the input 0.059, 0.061 and 0.073 mV at tt,
       ss_cold and ff_hot on the extraction, the planted grounded bottom plate caught. On the
       drawn switch the stress bench reads 1.89 V at tt, 1.74 V at ss_cold and 2.05 V for 23.8 ns at ff_hot (clean-clone CI run of c6caca7). ff_hot is out of reach and listed; the
       datasheet states the figure and its duration.
     - bootstrap_stress (project row, every corner, with its attempts as out_of_reach);
       held_spread and the fault bootstrap_bottom_grounded in signoff/bootstrap_switch.toml
   * - 20
     - The drawn comparator's clock and set-reset latch straps ran beside one input each: 2.53
       fF from clk to inp, 2.58 fF from clkb to inn, 2.25 fF from qb to inp and 2.45 fF from q
       to inn. Every clock edge kicked the floating top plates apart (+1.34 to +1.49 mV at tt),
       and the search, with the inputs shorted, saw a trip 0.44 to 0.50 mV above the one that
       the converter sees, which cancelled the trim.
     - serious
     - The input straps run side by side at the cell's left edge between two vss straps, and
       every strap that crosses them crosses both. Every clock and latch net now couples at most
       0.17 fF into either input, matched within 0.02 fF. The kick bench measures a decision's
       kick of 0.006, 0.002 and 0.008 mV and a shorted trip within 0.016 mV of the driven one
       at tt, ss_cold and ff_hot; the planted clock strap beside inn moves the shorted trip by
       0.20 mV at tt. Decision at ss_cold 8.35 ns.
     - kick, shorted_trip, decision_margin, the fault clock_strap_unshielded;
       ``signoff extract signoff/comparator.toml comparator`` for the couplings
   * - 21
     - The ramp read the residual between two decisions, 0.44 mV apart across a frame gap.
     - moderate
     - The residual is searched at the calibrated code in 15.6 uV steps, and its bracket is the
       region between the highest level decided low and the lowest decided high; the ramp
       stays as a check. Brackets are 0.016 mV in all 60 samples; the search's residuals have
       both signs and means within 0.013 mV of zero at every corner. The ramp agrees within
       half of both brackets in 59 of the 60 samples; the miss is listed.
     - residual_bracket, residual_rounding, residual_mean, ramp_check, offset_calibrated
   * - 22
     - At ff, 125 C with vddd at 1.62 V and vdda at 1.98 V the end-of-conversion state took
       129.7 uA from vdda: every vddd-level line landed on a vdda-level pfet of 0.15 um length,
       0.36 V under its source. No bench set the supplies apart.
     - serious
     - Every gate on a vddd line is an nfet or a pfet of 0.35 um length, which conducts 4.7 nA
       at w=0.84 with its gate 0.36 V under its source at ff_hot against 4.9 uA at 0.15 um
       (``signoff sim benches/crossings.toml receiver_leakage --corner ff_hot``): each weight's
       dn and up receivers (scripts/gen_cdac.py) and the comparator's clock and short inverters;
       its cal and trim inverters and the switch's sample receivers already were. Each supply
       has its own source in benches/macro.spice. With the old receivers the power deck at vddd
       1.62 V and vdda 1.98 V gave 235.6 uW at ff_hot (``signoff sim signoff/bhasar.toml power
       --corner ff_hot --at vddd_level=1.62 --at vdda_level=1.98`` at 5e693ee with the
       receivers of 6c1b68c); now 91.0 uW, and 71.8 uW the other way round, with 0.720 and 1.096 uA in power-down (clean-clone CI run of c6caca7). The other way round, the latch holds one
       decision line high at vdda into the sequencer's hvt input cells, which stay within the
       power-down row.
     - power_vddd_low, power_vdda_low, powerdown_vddd_low, powerdown_vdda_low (project rows,
       ff_hot); receiver_leakage in benches/crossings.toml
   * - 24
     - On transistors at tt a 64-point near-Nyquist record gave 53.56 dB SNDR where the model
       gave 61.45 dB: the comparator's kick (row 20), decks that calibrated on the sine to
       different codes, and decisions scattered by reltol=1e-4. Eight DC inputs within one
       code of the model could not show any of it.
     - serious
     - The bench sndr_transistors converts the record in eight decks at reltol=1e-5, each
       calibrated with its inputs at the common mode, beside the model built from the same
       corner's block decks; the model holds the kick bench's kick after a changed and a
       repeated decision. On the redrawn comparator the 64-point record gives 61.93 dB at tt,
       0.96 dB from the model (the run recorded before the switch was drawn; 61.41 dB and 0.23 dB
       with the switch drawn, clean-clone CI run of c6caca7), and the 128-point record 61.72,
       59.95 and 60.98 dB at tt, ss_cold and ff_hot, 0.24, 1.60 and 0.59 dB from the model
       (``make sndr-transistors`` at b2f2d5e). The ss_cold gap is over the 1.5 dB aimed at; the
       model holds no sampling distortion or settling, and the transistors' harmonics lie
       3.2 dB above its own there.
     - sndr_transistors, sndr_model_gap (tt, project rows); ``make sndr-transistors``
       (doc/sndr_transistors.rst)
   * - 25
     - The reference's power was integrated at its source behind the package capacitor; the
       noise estimate's bandwidth basis was unstated; the port tables said valid marks a change
       of data; vss was ideal in every bench; weight 8's drivers settled in 5.63 ns at ss_cold
       against the plan's 5 ns.
     - minor
     - The power deck integrates the reference at its pin, after the bond wire. The datasheet
       states that the noise is integrated to 1/(2 tint) with tint from the clock edge to the
       decision, which holds the regeneration, and that the latch's regeneration noise is left
       out. valid is stated as a pulse in cycle 14 of every frame. vss reaches the macro through
       a 1 nH, 1 ohm bond wire in benches/macro.spice, and the cosimulation's bridges read and
       drive against it. The drivers, widened to 56 and 4 um for weight 8, settle in 4.41 ns at
       ss_cold with the new receivers (``signoff sim benches/crossings.toml driver_settling
       --corner ss_cold`` at d3a71a0).
     - total_power and every converter bench through benches/macro.spice; driver_settling in
       benches/crossings.toml
   * - M1
     - The model bench accepted a log with a failed measure, one ``let step`` served every
       weight so that a failed measure repeated the previous step, and the offset deck's trip
       was used after a run with no flip.
     - moderate
     - model/spice.py voids a run on any error line or failed measure; each weight's step has
       its own name; the trip is used only with a bracket of at most 0.1 mV from its search.
     - tests/test_model.py (refused logs, one name per step, unbracketed trips)
   * - M2
     - The measurement tests passed with transition_offset returning a constant, reading one
       edge or ignoring the code, and with calibration_step returning a constant; the netlister's
       tests skipped without the kit or the build.
     - minor
     - Known sweeps of both signs on a coarse grid and into codes 412 and 612 under a gain
       error, known lines of both slopes; the netlister's tests fail without their inputs and
       write_junctions has a case. The offset figures are computed by the offset deck itself;
       transition_offset serves the model's own cases.
     - tests/test_model.py, tests/test_cells_to_spice.py
   * - M3
     - signoff simulates the kit's standard cells from netlists with no junction geometry, so
       the signed-off power-down figure held no sequencer junction leakage.
     - minor
     - The powerdown bench's post reruns the same deck at ff_hot with the kit cells given
       junction areas and perimeters: 0.925 uA against 0.933 uA without (clean-clone CI run of c6caca7). Junction leakage grows about tenfold
       every 30 C, so the hot fast corner bounds it.
     - powerdown_junctions (project row, ff_hot)

