"""Command bench 'model': block simulations at signoff's corner (the cdac, offset, noise and
kick decks), the converter model built from them, and the model against the whole converter
on transistors.

Prints sndr_db, the lowest SNDR over fixed-seed CDAC mismatch draws of a near-Nyquist
coherent sine at -0.5 dBFS, and agreement_lsb, the largest code difference between the
model (noise off, nominal arrays) and the transistors over the adc deck's eight dc inputs,
which this bench simulates itself. Writes params.json and spectrum.csv in its folder."""

import json
import math
import os
import sys

import numpy as np

from model import blocks
from model.converter import FULL_SCALE_V, coherent_sine
from model.measure import enob_bits, lowest, sfdr_db, sndr_db, spectrum, worst

RECORD = 4096
# prime to the record, so every sample falls on its own phase: 497.8 kHz at 1 MS/s
CYCLES = 2039
LEVEL_DBFS = -0.5
MISMATCH_SEEDS = range(1, 9)
SAMPLE_RATE = 1e6


def amplitude_v(level_dbfs=LEVEL_DBFS):
    return FULL_SCALE_V / 2 * 10 ** (level_dbfs / 20)


def record(converter, seed, count=RECORD, cycles=CYCLES):
    """Codes of the coherent sine at LEVEL_DBFS, the converter's noise drawn from a fixed seed."""
    rng = np.random.default_rng(seed)
    return converter.convert(coherent_sine(count, cycles, amplitude_v()), rng)


def build(folder):
    """Run the block simulations and return the converter, the transistors' dc conversions
    and the raw figures."""
    logs = blocks.run_all(folder)
    converter, vref, offset = blocks.converter(logs, float(os.environ["SIGNOFF_TEMP"]))
    inputs, codes = blocks.adc_codes(logs["adc"])
    return converter, inputs, codes, {"vref_v": vref, "step_mv": offset["step_mv"],
                                      "raw_offset_mv": offset["raw_mv"]}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set: run this through signoff")
    converter, inputs, transistor_codes, extra = build(folder)

    # agreement: the model with nominal arrays and no noise, at the adc deck's inputs
    model_codes = converter.convert(inputs)
    differences = [int(m) - t for m, t in zip(model_codes, transistor_codes)]
    agreement = abs(worst(differences))

    # SNDR: nominal arrays, then each fixed-seed mismatch draw, each with its own noise seed
    nominal = record(converter, seed=1000)
    results = []
    for seed in MISMATCH_SEEDS:
        drawn = converter.mismatched(np.random.default_rng(seed))
        codes = record(drawn, seed=1000 + seed)
        results.append((sndr_db(codes, CYCLES), sfdr_db(codes, CYCLES), seed, codes))
    sndr = lowest([result[0] for result in results])
    worst_draw = next(result for result in results if result[0] == sndr)

    power = spectrum(worst_draw[3])
    signal = power[CYCLES]
    with open(os.path.join(folder, "spectrum.csv"), "w") as handle:
        handle.write("frequency_hz,power_dbfs\n")
        full_scale_power = (1024 / 2) ** 2 / 2
        for bin_index, value in enumerate(power):
            level = 10 * math.log10(max(value, signal * 1e-15) / full_scale_power)
            handle.write(f"{bin_index * SAMPLE_RATE / RECORD:.6g},{level:.4f}\n")

    params = {
        "corner": os.environ.get("SIGNOFF_CORNER"),
        **converter.params(),
        "inputs_v": inputs, "transistor_codes": transistor_codes,
        "model_codes": [int(code) for code in model_codes],
        "sndr_db": {str(result[2]): result[0] for result in results},
        **extra,
    }
    with open(os.path.join(folder, "params.json"), "w") as handle:
        json.dump(params, handle, indent=1)

    figures = {
        "unit_ff": converter.p.unit_f * 1e15,
        "ct_p_ff": converter.p.array_f * 1e15,
        "cp_p_ff": converter.p.parasitic_f * 1e15,
        "cp_n_ff": converter.n.parasitic_f * 1e15,
        "gain_p": converter.p.gain,
        "gain_n": converter.n.gain,
        "full_scale_v": converter.full_scale_v,
        "ktc_mv": converter.ktc_v * 1e3,
        "noise_mv": converter.noise_v * 1e3,
        "trip_mv": converter.trip_v * 1e3,
        "kick_change_mv": converter.kick_change_v * 1e3,
        "kick_repeat_mv": converter.kick_repeat_v * 1e3,
        "raw_offset_mv": extra["raw_offset_mv"],
        "step_mv": extra["step_mv"],
        "sndr_nominal_db": sndr_db(nominal, CYCLES),
        "sndr_db": sndr,
        "sfdr_db": lowest([result[1] for result in results]),
        "enob_bits": enob_bits(sndr),
        "worst_seed": worst_draw[2],
    }
    for i, (v, m, t) in enumerate(zip(inputs, model_codes, transistor_codes)):
        print(f"input_mv_{i} = {v * 1e3:.6g}")
        print(f"model_code_{i} = {int(m)}")
        print(f"transistor_code_{i} = {t}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"agreement_lsb = {agreement}")


if __name__ == "__main__":
    main()
