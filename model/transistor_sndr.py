"""Command bench 'sndr_transistors': the whole converter on transistors converts a coherent
near-Nyquist sine at -0.5 dBFS, and the model, built from block simulations at the same
corner, converts the same record.

The record is split over decks of a few conversions each, which run side by side. Each deck
is the set-up of benches/adc.spice (benches/macro.spice, the sequencer cosimulated in Icarus)
with the inputs at the common mode until the wake-up search ends, so that every deck
calibrates alike; the sine then ramps in before the deck's first sample, at that sample's
phase. The decks run at reltol=1e-5, since at 1e-4 decisions within a millivolt of the trip
scatter.

Prints each deck's calibration code (decks that differ fail the bench), code_0 onwards,
sndr_db, sfdr_db and enob_bits of the transistors' record, and model_sndr_db, the model's
without noise as the transient has none, model_noise_sndr_db with its noise from a fixed
seed, and model_gap_db, the distance between the transistors and the model without noise.
model_difference_lsb, the largest code difference between the two, holds the few ns by which
the 1 kohm inputs and the top plates lag the sine (about 1.4 LSB a ns where it is steepest).
Writes codes.csv and the model's params.json in its folder.

SNDR_RECORD (or --record) sets the record's length, 64 by default, and SNDR_SPLIT its split
as DECKSxCONVERSIONS, eight decks by default. A split that covers less than the record
simulates the first samples alone, for trials, and fails for want of a whole record.
NGSPICE_JOBS caps the ngspice runs at a time (all at once by default)."""

import argparse
import json
import math
import os
import re
import sys

import numpy as np

from model import blocks, spice
from model.bench import amplitude_v
from model.converter import coherent_sine
from model.measure import NUMBER, enob_bits, read_figures, sfdr_db, sndr_db, worst

RECORD = 64
DECKS = 8
PHASE = 0.3
FRAME = 1e-6
COMMON_MODE = 0.6
RELTOL = 1e-5
NOISE_SEED = 64

# the sequencer's schedule after pd falls at 500 ns on the 16 MHz clock: the wake-up search
# ends (short falls), frame 0 samples, and its code is valid; the decks check each edge
RELEASE = 500e-9
SEARCH_END = 2.5744e-6
FIRST_SAMPLE = 2.8556e-6
FIRST_VALID = 3.5118e-6
SCHEDULE_TOLERANCE = 2e-9
# the sine ramps in between the search's end and frame 0's sampling phase
RAMP = (2.585e-6, 2.625e-6)
READ_AFTER = 10e-9
LAST_READ = 88e-9

SAVED = ["valid", "short", "sample"] + [f"data{bit}" for bit in range(10)] + [f"cal{bit}" for bit in range(6)]


def cycles(count):
    """The sine's cycles in a record of count samples: the odd number just under half,
    prime to the count when the count is a power of two."""
    if count < 16 or count & (count - 1):
        raise ValueError(f"a record of {count} samples is not a power of two of at least 16")
    return count // 2 - 1


def inputs(count):
    """The record's input differences at the sample instants, in volts."""
    return coherent_sine(count, cycles(count), amplitude_v(), PHASE)


def split(count, text=None):
    """Decks and conversions a deck, from 'DECKSxCONVERSIONS' or eight decks by default."""
    if text:
        match = re.fullmatch(r"\s*(\d+)\s*x\s*(\d+)\s*", text)
        if not match:
            raise ValueError(f"split '{text}' is not DECKSxCONVERSIONS")
        decks, conversions = int(match.group(1)), int(match.group(2))
    else:
        if count % DECKS:
            raise ValueError(f"a record of {count} samples does not split into {DECKS} decks")
        decks, conversions = DECKS, count // DECKS
    if decks < 1 or conversions < 1 or decks * conversions > count:
        raise ValueError(f"{decks} decks of {conversions} conversions do not fit a record of {count}")
    return decks, conversions


def deck_samples(decks, conversions):
    """The record's sample indices that each deck converts, in order."""
    return [list(range(deck * conversions, (deck + 1) * conversions)) for deck in range(decks)]


def phase(first, count):
    """The sine's phase at the record's sample first."""
    return 2 * math.pi * cycles(count) * first / count + PHASE


def stop_time(conversions):
    return FIRST_VALID + (conversions - 1) * FRAME + LAST_READ


def record_deck(first, conversions, count):
    """A deck of the whole converter that converts the record's samples first onwards."""
    omega = 2 * math.pi * cycles(count) / count / FRAME
    half = amplitude_v() / 2
    envelope = f"min(max((time - {RAMP[0]:.6g})/{RAMP[1] - RAMP[0]:.6g}, 0), 1)"
    sine = f"{half:.12g}*sin({omega:.12g}*(time - {FIRST_SAMPLE:.6g}) + {phase(first, count):.12g})*{envelope}"
    body = [
        f".param release = {RELEASE:.6g}",
    ]
    body += spice.inline("benches/macro.spice")
    body += [
        "",
        "* inputs at the common mode until the wake-up search ends, so that every deck calibrates",
        "* alike, then the sine ramps in, at the phase of the deck's first sample at its instant",
        f"binp inp_source 0 v = {COMMON_MODE} + {sine}",
        f"binn inn_source 0 v = {COMMON_MODE} - {sine}",
        "rinp inp_source inp 1k",
        "rinn inn_source inn 1k",
        "",
    ]
    body += spice.inline("benches/sequencer_cosim.spice")
    body += spice.inline("benches/output_loads.spice")
    body += [
        "",
        "* decisions within a millivolt of the trip scatter at reltol=1e-4; this line comes after",
        "* the header's options and overrides them, which the printed options show",
        f".options reltol={RELTOL:g}",
        "",
        ".control",
        "save " + " ".join(SAVED),
        f"tran 0.5n {stop_time(conversions):.6g}",
        "option",
        "let supply = @vlevel[dc]",
        "let half = supply/2",
        "",
        "* schedule: the search's end, then each frame's sample instant and valid edge",
        "meas tran search_end when v(short)=$&half fall=last",
        "let search_end_us = search_end*1e6",
        "echo search_end_us = $&search_end_us",
        "let conversion = 0",
        f"while conversion < {conversions}",
        "  let edge = conversion + 1",
        "  meas tran sample_fall when v(sample)=$&half fall=$&edge td=$&search_end",
        "  meas tran valid_edge when v(valid)=$&half rise=$&edge td=$&search_end",
        "  let sample_us = sample_fall*1e6",
        "  let valid_us = valid_edge*1e6",
        "  echo sample_us_{$&conversion} = $&sample_us",
        "  echo valid_us_{$&conversion} = $&valid_us",
        "",
        f"  * code, {READ_AFTER * 1e9:.0f} ns after the valid edge, and the calibration code with the first",
        f"  let when = valid_edge + {READ_AFTER:.6g}",
        "  let code = 0",
        "  let bit = 0",
        "  while bit < 10",
        "    meas tran level find v(data{$&bit}) at=$&when",
        "    if level > half",
        "      let code = code + 2^bit",
        "    end",
        "    let bit = bit + 1",
        "  end",
        "  echo code_{$&conversion} = $&code",
        "  if conversion = 0",
        "    let calibration = 0",
        "    let bit = 0",
        "    while bit < 6",
        "      meas tran level find v(cal{$&bit}) at=$&when",
        "      if level > half",
        "        let calibration = calibration + 2^bit",
        "      end",
        "      let bit = bit + 1",
        "    end",
        "    echo cal_code = $&calibration",
        "  end",
        "  let conversion = conversion + 1",
        "end",
        ".endc",
        ".end",
    ]
    last = first + conversions - 1
    return spice.assemble(body, f"bhasar whole converter on a coherent sine, samples {first} to {last} of {count}")


def read_deck(log, conversions):
    """A deck's calibration code, codes, and schedule from its log; anything missing, garbled
    or out of range is an error, as is a failed measure or a reltol other than the deck's own."""
    failed = spice.failed_measures(log)
    if failed:
        raise ValueError(f"measures failed: {', '.join(failed)}")
    names = ["search_end_us", "cal_code"]
    names += [f"{name}_{k}" for k in range(conversions) for name in ("sample_us", "valid_us", "code")]
    figures = read_figures(log, names)
    codes = [figures[f"code_{k}"] for k in range(conversions)]
    if any(code != int(code) or not 0 <= code <= 1023 for code in codes):
        raise ValueError(f"codes {codes} are not ten-bit codes")
    calibration = figures["cal_code"]
    if calibration != int(calibration) or not 0 <= calibration <= 63:
        raise ValueError(f"calibration code {calibration} is not a six-bit code")
    reltol = re.findall(rf"^\s*reltol\s+\(current\)\s*=\s*({NUMBER})\s*$", log, flags=re.MULTILINE)
    if len(reltol) != 1 or not math.isclose(float(reltol[0]), RELTOL, rel_tol=1e-6):
        raise ValueError(f"the deck ran at reltol {reltol or 'unprinted'}, not {RELTOL:g}")
    return {"calibration": int(calibration), "codes": [int(code) for code in codes],
            "search_end": figures["search_end_us"] * 1e-6,
            "samples": [figures[f"sample_us_{k}"] * 1e-6 for k in range(conversions)],
            "valid": [figures[f"valid_us_{k}"] * 1e-6 for k in range(conversions)],
            "reltol": float(reltol[0])}


def check_schedule(deck):
    """The inputs must hold until the search has ended, and each frame must sample and give
    its code where the sine's phase assumes."""
    if not deck["search_end"] < RAMP[0]:
        raise ValueError(f"the search ended at {deck['search_end'] * 1e6:.4f} us, after the sine "
                         f"started to ramp in at {RAMP[0] * 1e6:.4f} us")
    if abs(deck["search_end"] - SEARCH_END) > SCHEDULE_TOLERANCE:
        raise ValueError(f"the search ended at {deck['search_end'] * 1e6:.4f} us, not {SEARCH_END * 1e6:.4f} us")
    for k, (sample, valid) in enumerate(zip(deck["samples"], deck["valid"])):
        for name, seen, planned in (("sample", sample, FIRST_SAMPLE), ("valid", valid, FIRST_VALID)):
            if abs(seen - planned - k * FRAME) > SCHEDULE_TOLERANCE:
                raise ValueError(f"frame {k}'s {name} edge at {seen * 1e6:.4f} us, not "
                                 f"{(planned + k * FRAME) * 1e6:.4f} us")


def common_calibration(codes):
    """The calibration code that every deck reached; decks that differ are an error."""
    if not codes:
        raise ValueError("no decks")
    if len(set(codes)) != 1:
        raise ValueError(f"the decks calibrated to different codes: {codes}")
    return codes[0]


def assemble(count, samples, deck_codes):
    """The record's codes in order from each deck's; a sample converted twice or missing
    from a whole record is an error. Missing samples are None in a partial one."""
    record = [None] * count
    for indices, codes in zip(samples, deck_codes, strict=True):
        if len(indices) != len(codes):
            raise ValueError(f"a deck of {len(indices)} samples gave {len(codes)} codes")
        for index, code in zip(indices, codes):
            if record[index] is not None:
                raise ValueError(f"sample {index} converted twice")
            record[index] = code
    return record


def write_codes(path, values, record, deck_of, model_codes, noise_codes):
    with open(path, "w") as handle:
        handle.write("index,deck,input_v,code,model_code,model_noise_code\n")
        for index, value in enumerate(values):
            code = "" if record[index] is None else record[index]
            handle.write(f"{index},{deck_of.get(index, '')},{value:.9f},{code},{model_codes[index]},"
                         f"{noise_codes[index]}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", type=int, default=int(os.environ.get("SNDR_RECORD", RECORD)))
    parser.add_argument("--split", default=os.environ.get("SNDR_SPLIT"))
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set: run this through signoff")
    count = arguments.record
    decks, conversions = split(count, arguments.split)
    samples = deck_samples(decks, conversions)

    # the record's decks and the model's block decks, side by side
    runs = {f"deck_{deck}": record_deck(indices[0], conversions, count) for deck, indices in enumerate(samples)}
    runs.update(blocks.decks(blocks.MODEL_BLOCKS))
    logs = spice.run_decks(runs, folder)

    failures = []
    read = [read_deck(logs[f"deck_{deck}"], conversions) for deck in range(decks)]
    for deck, figures in enumerate(read):
        print(f"cal_code_{deck} = {figures['calibration']}")
        print(f"search_end_us_{deck} = {figures['search_end'] * 1e6:.6g}")
        try:
            check_schedule(figures)
        except ValueError as error:
            failures.append(f"deck {deck}: {error}")
    try:
        print(f"cal_code = {common_calibration([figures['calibration'] for figures in read])}")
    except ValueError as error:
        failures.append(str(error))
    record = assemble(count, samples, [figures["codes"] for figures in read])
    for index, code in enumerate(record):
        if code is not None:
            print(f"code_{index} = {code}")

    # the model on the same input values
    values = inputs(count)
    model, _, _ = blocks.converter(logs, float(os.environ["SIGNOFF_TEMP"]))
    model_codes = [int(code) for code in model.convert(values)]
    noise_codes = [int(code) for code in model.convert(values, np.random.default_rng(NOISE_SEED))]
    deck_of = {index: deck for deck, indices in enumerate(samples) for index in indices}
    write_codes(os.path.join(folder, "codes.csv"), values, record, deck_of, model_codes, noise_codes)
    with open(os.path.join(folder, "params.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER"), **model.params()}, handle, indent=1)
    differences = [code - model_codes[index] for index, code in enumerate(record) if code is not None]
    print(f"record = {count}")
    print(f"cycles = {cycles(count)}")
    print(f"decks = {decks}")
    print(f"conversions = {conversions}")
    print(f"model_trip_mv = {model.trip_v * 1e3:.6g}")
    print(f"model_noise_mv = {model.noise_v * 1e3:.6g}")
    print(f"model_kick_change_mv = {model.kick_change_v * 1e3:.6g}")
    print(f"model_kick_repeat_mv = {model.kick_repeat_v * 1e3:.6g}")
    print(f"model_difference_lsb = {worst(differences)}")

    if None in record:
        failures.append(f"a partial record: {decks} decks of {conversions} conversions cover "
                        f"{decks * conversions} of {count} samples, so it has no SNDR")
    else:
        signal_bin = cycles(count)
        sndr = sndr_db(record, signal_bin)
        model_sndr = sndr_db(model_codes, signal_bin)
        print(f"sndr_db = {sndr:.4f}")
        print(f"sfdr_db = {sfdr_db(record, signal_bin):.4f}")
        print(f"enob_bits = {enob_bits(sndr):.4f}")
        print(f"model_sndr_db = {model_sndr:.4f}")
        print(f"model_sfdr_db = {sfdr_db(model_codes, signal_bin):.4f}")
        print(f"model_noise_sndr_db = {sndr_db(noise_codes, signal_bin):.4f}")
        print(f"model_gap_db = {abs(model_sndr - sndr):.4f}")
    if failures:
        sys.exit("sndr_transistors: " + "; ".join(failures))


if __name__ == "__main__":
    main()
