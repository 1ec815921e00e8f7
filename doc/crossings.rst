Crossings of the ranges
=======================

Each block's shortest benches at the crossings of the specification's ranges, outside CI:
the comparator's decision and noise benches, the bootstrap switch's stress and settling
benches, the array drivers' settling bench, and one whole conversion (wake-up, calibration
and one conversion of 1.05 V). The comparator is the drawn one, extracted with capacitance
only; the other blocks are schematics.

Made by ``python3 scripts/crossings.py --out build/crossings -j 4`` (what ``make crossings``
runs, with four jobs) at commit b8beb79, which ran every bench at all four corners with no
failed run. Rows are checked only where the locked limits give one (decision_time,
comparator_noise); the tables below are the script's output as written, and the notes after
them say what each shows.

Corners:

- ss_cold: ss, 1.62 V, -40 C, passives high
- ff_hot_low_supply: ff, 1.62 V, 125 C, passives low
- ss_cold_low_passives: ss, 1.62 V, -40 C, passives low
- ff_hot_high_passives: ff, 1.98 V, 125 C, passives high

.. csv-table:: decision
   :header: figure, ss_cold, ff_hot_low_supply, ss_cold_low_passives, ff_hot_high_passives

   "status", "ok", "ok", "ok", "ok"
   "run at", "ss, 1.62 V, -40 C, res high, cap high", "ff, 1.62 V, 125 C, res low, cap low", "ss, 1.62 V, -40 C, res low, cap low", "ff, 1.98 V, 125 C, res high, cap high"
   "trip_mv_cal0", "-15.1721", "-34.8157", "-15.26", "-36.2952"
   "delay_ns_cal0_below", "8.4377", "2.4004", "8.457", "2.5163"
   "delay_ns_cal0_above", "8.3887", "2.3809", "8.4091", "2.4997"
   "trip_mv_cal63", "15.1282", "39.4006", "14.9963", "41.1511"
   "delay_ns_cal63_below", "6.5946", "2.0167", "6.6145", "2.005"
   "delay_ns_cal63_above", "6.4302", "2.0138", "6.4502", "1.9977"
   "time_ns", "8.4377", "2.4004", "8.457", "2.5163"

- row decision_time, met on the schematic: 8.457 ns (at most 10) at ss_cold_low_passives; 4 values from 2.4004 to 8.457

.. csv-table:: noise
   :header: figure, ss_cold, ff_hot_low_supply, ss_cold_low_passives, ff_hot_high_passives

   "status", "ok", "ok", "ok", "ok"
   "run at", "ss, 1.62 V, 125 C, res high, cap high", "ff, 1.62 V, 125 C, res low, cap low", "ss, 1.62 V, 125 C, res low, cap low", "ff, 1.98 V, 125 C, res high, cap high"
   "tint_ns", "2.68179", "1.73095", "2.67778", "1.88573"
   "level_mid_v", "1.32642", "1.32349", "1.32867", "1.52795"
   "level_end_v", "0.812554", "0.719557", "0.817544", "0.822507"
   "gain", "-5.6567", "-0.7796", "-4.3291", "-6.6979"
   "density_nv_1khz", "142.497", "169.447", "142.496", "170.488"
   "density_nv_top", "10.9579", "9.28671", "10.9565", "9.09235"
   "estimate_mv", "0.15146", "0.161655", "0.151441", "0.151142"
   "capacitance_ff", "163.218", "153.737", "163.301", "149.078"
   "formula_mv", "0.134097", "0.489866", "0.155973", "0.127768"

- row comparator_noise, met on the schematic: 0.161655 mV (at most 0.6) at ff_hot_low_supply temp=125; 4 values from 0.15114 to 0.16165

.. csv-table:: stress
   :header: figure, ss_cold, ff_hot_low_supply, ss_cold_low_passives, ff_hot_high_passives

   "status", "ok", "ok", "ok", "ok"
   "run at", "ss, 1.62 V, -40 C, res high, cap high", "ff, 1.62 V, 125 C, res low, cap low", "ss, 1.62 V, -40 C, res low, cap low", "ff, 1.98 V, 125 C, res high, cap high"
   "gate_body_v", "2.74646", "2.72195", "2.72624", "3.08496"
   "device_v", "1.88603", "1.72687", "1.84428", "2.07228"
   "over_ns", "0", "0", "0", "15.1124"

.. csv-table:: switch_settling
   :header: figure, ss_cold, ff_hot_low_supply, ss_cold_low_passives, ff_hot_high_passives

   "status", "ok", "ok", "ok", "ok"
   "run at", "ss, 1.62 V, -40 C, res high, cap high", "ff, 1.62 V, 125 C, res low, cap low", "ss, 1.62 V, -40 C, res low, cap low", "ff, 1.98 V, 125 C, res high, cap high"
   "input_mv_0", "50", "50", "50", "50"
   "window_error_mv_0", "0.00013", "-0.00023", "5E-05", "-0.00014"
   "held_error_mv_0", "-0.38834", "-0.65273", "-0.59265", "-0.59887"
   "input_mv_1", "600", "600", "600", "600"
   "window_error_mv_1", "0", "-0.0008", "0", "-0.0008"
   "held_error_mv_1", "-0.4113", "-0.6804", "-0.6301", "-0.6281"
   "input_mv_2", "1150", "1150", "1150", "1150"
   "window_error_mv_2", "0", "0.001", "0", "0.001"
   "held_error_mv_2", "-0.41", "-0.684", "-0.623", "-0.623"
   "error_mv", "0.00013", "0.001", "5E-05", "0.001"
   "held_spread_mv", "0.02296", "0.03127", "0.03745", "0.02923"

.. csv-table:: driver_settling
   :header: figure, ss_cold, ff_hot_low_supply, ss_cold_low_passives, ff_hot_high_passives

   "status", "ok", "ok", "ok", "ok"
   "run at", "ss, 1.62 V, -40 C, res high, cap high", "ff, 1.62 V, 125 C, res low, cap low", "ss, 1.62 V, -40 C, res low, cap low", "ff, 1.98 V, 125 C, res high, cap high"
   "settle_dn_rise_ns", "5.10851", "3.21948", "3.37939", "3.91097"
   "settle_dn_fall_ns", "5.63469", "2.23262", "3.7105", "2.81363"
   "settle_up_rise_ns", "5.6143", "2.27986", "3.69015", "2.83201"
   "settle_up_fall_ns", "5.05125", "3.11544", "3.3223", "3.83133"
   "skew_rise_ns", "-0.70461", "0.632776", "-0.416259", "0.548362"
   "skew_fall_ns", "0.86298", "-0.52115", "0.57531", "-0.46143"
   "settle_dn_ns", "5.63469", "3.21948", "3.7105", "3.91097"
   "settle_up_ns", "5.6143", "3.11544", "3.69015", "3.83133"
   "settle_ns", "5.63469", "3.21948", "3.7105", "3.91097"
   "skew_ns", "0.86298", "0.632776", "0.57531", "0.548362"

.. csv-table:: conversion
   :header: figure, ss_cold, ff_hot_low_supply, ss_cold_low_passives, ff_hot_high_passives

   "status", "ok", "ok", "ok", "ok"
   "run at", "ss, 1.62 V, -40 C, res high, cap high", "ff, 1.62 V, 125 C, res low, cap low", "ss, 1.62 V, -40 C, res low, cap low", "ff, 1.98 V, 125 C, res high, cap high"
   "wake_us", "3.01125", "3.01145", "3.01141", "3.0114"
   "code", "965", "966", "968", "964"
   "code_error_lsb", "5.5", "6.5", "8.5", "4.5"

What the crossings show
-----------------------

- decision: slow and cold is the slow case whatever the passives, 8.44 ns with passives high and
  8.46 ns with them low, against the 10 ns row. Fast and hot at 1.62 V decides in 2.40 ns.
- noise: met everywhere, 0.151 to 0.162 mV against 0.6 mV. At ff, 1.62 V, 125 C the
  pre-amplifier's gain at mid-integration falls to 0.78 (5.7 at ss_cold) and the hand formula
  that the bench prints beside the estimate gives 0.49 mV there, against the .noise estimate
  of 0.16 mV; the row uses the estimate, and the gap is not explained yet.
- stress: ff with passives high, 1.98 V, 125 C gives 2.07 V for 15.1 ns, as at ff_hot; the
  project's bootstrap_stress row, which this configuration does not hold, would miss there as
  it does at ff_hot (listed in signoff/pending). At 1.62 V the largest is 1.89 V.
- switch_settling: the sampled value settles within 1 uV of the input in every case; the held
  error is -0.39 to -0.68 mV, common to the two sides, and varies over the input by at most
  0.037 mV.
- driver_settling: weight 8's halves settle within 1.17 mV in at most 5.63 ns, at ss_cold with
  passives high, over the plan's 5 ns budget (listed in signoff/pending) and well inside the
  31 ns low phase; skew between the halves is at most 0.86 ns.
- conversion: every crossing converts, with wake-up in 3.01 us; the 1.05 V input reads 4.5 to
  8.5 LSB from its ideal code, the largest at ss with passives low, as a top-plate parasitic
  that is a larger share of a low-capacitance array would give (not separated by this run).

No block stopped working or missed a locked row at the crossings, so no crossing was added to
the project's corners.
