"""Cases for the transistor SNDR bench's own computations: the record, its split over decks,
each deck's sine, the reading of a deck's log and the calibration check."""

import math
import re

import numpy as np
import pytest

from model import records, transistor_sndr as bench
from model.bench import amplitude_v
from model.measure import spectrum


@pytest.fixture
def signoff_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def source(deck, name):
    """A behavioural source's expression from a deck, as a function of time."""
    match = re.search(rf"^{name} \S+ 0 v = (.*)$", deck, flags=re.MULTILINE)
    assert match, f"no source {name}"
    expression = match.group(1)
    return lambda t: eval(expression, {"__builtins__": {}}, {"time": t, "sin": math.sin, "min": min, "max": max})


# the record and its split

@pytest.mark.parametrize("count, cycles", [(16, 7), (64, 31), (128, 63)])
def test_record_is_coherent_near_nyquist(count, cycles):
    assert bench.cycles(count) == cycles
    assert math.gcd(count, cycles) == 1
    power = spectrum(bench.inputs(count))
    assert np.argmax(power) == cycles
    assert power[cycles] / power.sum() == pytest.approx(1, abs=1e-12)
    assert max(abs(bench.inputs(count))) <= amplitude_v()
    assert max(abs(bench.inputs(count))) > 0.99 * amplitude_v()


@pytest.mark.parametrize("count", [8, 48, 100])
def test_record_of_a_length_that_is_not_a_power_of_two_fails(count):
    with pytest.raises(ValueError):
        bench.cycles(count)


@pytest.mark.parametrize("count, text, expected", [
    (64, None, (8, 8)), (128, None, (8, 16)), (128, "16x8", (16, 8)), (64, "2x2", (2, 2)), (64, " 4 x 16 ", (4, 16)),
])
def test_split(count, text, expected):
    assert bench.split(count, text) == expected


@pytest.mark.parametrize("count, text", [(64, "9x8"), (64, "8x"), (64, "eight"), (64, "0x8"), (64, "8x0"), (36, None)])
def test_split_that_does_not_fit_fails(count, text):
    with pytest.raises(ValueError):
        bench.split(count, text)


@pytest.mark.parametrize("decks, conversions", [(8, 8), (16, 8), (8, 16)])
def test_decks_cover_the_record_once_in_order(decks, conversions):
    samples = bench.deck_samples(decks, conversions)
    every = [index for indices in samples for index in indices]
    assert every == list(range(decks * conversions))
    assert all(len(indices) == conversions for indices in samples)


@pytest.mark.parametrize("count, decks, conversions", [(64, 8, 8), (128, 8, 16)])
def test_each_deck_starts_its_sine_at_its_first_sample(signoff_files, count, decks, conversions):
    values = bench.inputs(count)
    for indices in bench.deck_samples(decks, conversions)[::3]:
        deck = bench.record_deck(indices[0], conversions, count)
        inp, inn = source(deck, "binp"), source(deck, "binn")
        for k, index in enumerate(indices):
            t = bench.FIRST_SAMPLE + k * bench.FRAME
            assert inp(t) - inn(t) == pytest.approx(values[index], abs=1e-9)
            assert inp(t) + inn(t) == pytest.approx(2 * bench.COMMON_MODE, abs=1e-12)
        # the common mode alone until the search has ended
        for t in (0.0, bench.SEARCH_END, bench.RAMP[0]):
            assert inp(t) == inn(t) == bench.COMMON_MODE
        assert f"tran 0.5n {bench.stop_time(conversions):.6g}" in deck
        assert ".options reltol=1e-05" in deck


def test_deck_runs_until_the_last_code_is_read():
    last_read = bench.FIRST_VALID + 7 * bench.FRAME + bench.READ_AFTER
    assert last_read < bench.stop_time(8) < last_read + 0.1e-6


# a deck's log

def deck_log(codes, calibration=32, reltol="1e-05", shift=0.0):
    lines = ["reltol      (current) = " + reltol, f"search_end_us = {bench.SEARCH_END * 1e6:.6g}"]
    for k, code in enumerate(codes):
        lines += [f"sample_us_{k} = {(bench.FIRST_SAMPLE + k * bench.FRAME + shift) * 1e6:.6g}",
                  f"valid_us_{k} = {(bench.FIRST_VALID + k * bench.FRAME) * 1e6:.6g}",
                  f"code_{k} = {code}"]
        if k == 0:
            lines.append(f"cal_code = {calibration}")
    return "\n".join(lines) + "\n"


def test_deck_log_gives_codes_and_calibration():
    figures = bench.read_deck(deck_log([645, 425, 551]), 3)
    assert figures["codes"] == [645, 425, 551]
    assert figures["calibration"] == 32
    assert figures["reltol"] == 1e-5
    bench.check_schedule(figures)


@pytest.mark.parametrize("change", [
    lambda log: log.replace("code_1 = 425\n", ""),                    # missing code
    lambda log: log.replace("code_1 = 425", "code_1 = 42 5"),         # garbled
    lambda log: log.replace("code_1 = 425", "code_1 ="),              # empty
    lambda log: log.replace("code_1 = 425", "code_1 = 1024"),         # not ten bits
    lambda log: log.replace("code_1 = 425", "code_1 = 425.5"),        # not a code
    lambda log: log + "code_1 = 425\n",                               # printed twice
    lambda log: log.replace("cal_code = 32", "cal_code = 64"),        # not six bits
    lambda log: log.replace("cal_code = 32\n", ""),                   # no calibration code
    lambda log: log + " meas tran level find v(data3) at=vexprint8 failed!\n",
    lambda log: log.replace("1e-05", "0.0001"),                       # the header's reltol
    lambda log: log.replace("reltol      (current) = 1e-05\n", ""),   # options not printed
])
def test_deck_log_that_cannot_be_read_fails(change):
    with pytest.raises(ValueError):
        bench.read_deck(change(deck_log([645, 425, 551])), 3)


def test_deck_log_of_fewer_conversions_fails():
    with pytest.raises(ValueError):
        bench.read_deck(deck_log([645, 425]), 3)


def test_schedule_off_its_plan_fails():
    with pytest.raises(ValueError):
        bench.check_schedule(bench.read_deck(deck_log([645, 425], shift=5e-9), 2))
    late = bench.read_deck(deck_log([645, 425]), 2)
    late["search_end"] = bench.RAMP[0] + 1e-9
    with pytest.raises(ValueError):
        bench.check_schedule(late)


# calibration and the record's assembly

def test_decks_that_calibrate_alike_pass():
    assert bench.common_calibration([32] * 8) == 32


@pytest.mark.parametrize("codes", [[31, 33], [32] * 7 + [33], []])
def test_decks_that_calibrate_differently_fail(codes):
    with pytest.raises(ValueError):
        bench.common_calibration(codes)


def test_record_assembles_in_order():
    samples = bench.deck_samples(2, 2)
    assert bench.assemble(4, samples, [[10, 11], [12, 13]]) == [10, 11, 12, 13]
    assert bench.assemble(8, samples, [[10, 11], [12, 13]]) == [10, 11, 12, 13, None, None, None, None]


def test_record_with_a_sample_twice_or_a_short_deck_fails():
    with pytest.raises(ValueError):
        bench.assemble(4, [[0, 1], [1, 2]], [[10, 11], [12, 13]])
    with pytest.raises(ValueError):
        bench.assemble(4, [[0, 1], [2, 3]], [[10, 11], [12]])
    with pytest.raises(ValueError):
        bench.assemble(4, [[0, 1], [2, 3]], [[10, 11]])


# the long record's page reads the codes back

def codes_csv(tmp_path, rows):
    path = tmp_path / "codes.csv"
    path.write_text("index,deck,input_v,code,model_code,model_noise_code\n" + "".join(rows))
    return str(path)


def test_record_page_reads_the_codes_in_order(tmp_path):
    rows = [f"{k},{k // 2},0.1,{500 + k},{501 + k},{502 + k}\n" for k in range(4)]
    assert records.transistor_codes(codes_csv(tmp_path, rows), 4) == [500, 501, 502, 503]


@pytest.mark.parametrize("change", [
    lambda rows: rows[:3],                                     # a sample short
    lambda rows: [rows[1], rows[0]] + rows[2:],                # out of order
    lambda rows: rows[:2] + ["2,1,0.1,,502,503\n"] + rows[3:],   # a partial record's gap
    lambda rows: rows[:2] + ["2,1,0.1,5x2,502,503\n"] + rows[3:],
])
def test_record_page_refuses_codes_it_cannot_read(tmp_path, change):
    rows = [f"{k},{k // 2},0.1,{500 + k},{501 + k},{502 + k}\n" for k in range(4)]
    with pytest.raises(ValueError):
        records.transistor_codes(codes_csv(tmp_path, change(rows)), 4)
