Design review
=============

The plan was reviewed before design work by reading it against the specification, with hand
calculations from the kit's models. A second reading of the plan added three cases (11 to 13).
Figures quoted from benches come from ``signoff run signoff/bhasar.toml`` on the schematic, with
20 mismatch samples at each corner for the offset bench.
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
