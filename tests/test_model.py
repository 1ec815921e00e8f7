"""Cases for the converter model's measurements and equations."""

import math
import re
from dataclasses import replace

import numpy as np
import pytest

from model import blocks, spice
from model.converter import LSB_V, UNIT_SIGMA, WEIGHTS, Converter, Side, coherent_sine
from model.measure import (calibration_step, enob_bits, lowest, read_figures, sfdr_db, sndr_db,
                           transition_offset, worst)

COUNT = 4096
CYCLES = 2039


def ideal_side(total_scale=1.0, unit_f=5.4e-15):
    steps = tuple(1.2 * 2 ** k / 1024 / total_scale for k in range(WEIGHTS))
    return Side(step_dn_v=steps, step_up_v=steps, unit_f=unit_f, total_f=1024 * unit_f * total_scale)


def ideal(trip_v=0.0, noise_v=0.0, total_scale=1.0):
    return Converter(p=ideal_side(total_scale), n=ideal_side(total_scale), noise_v=noise_v,
                     trip_v=trip_v, temp_c=27.0)


# figures from a log

def test_read_figures_reads_each_name():
    log = "Doing analysis at TEMP = 27\nraw_mv = -0.53\nstep_mv = 0.75 \n"
    assert read_figures(log, ["raw_mv", "step_mv"]) == {"raw_mv": -0.53, "step_mv": 0.75}


@pytest.mark.parametrize("log", [
    "",                                   # missing output
    "raw_mv = \n",                        # no number
    "raw_mv = nan\n",                     # not a number
    "raw_mv = 1.2.3\n",                   # garbled
    "raw_mv = 0.5\nraw_mv = 0.6\n",       # printed twice
    "raw_mv = 0.5 mV\n",                  # trailing text
    "row_mv = 0.5\n",                     # another name
])
def test_read_figures_refuses_bad_output(log):
    with pytest.raises(ValueError):
        read_figures(log, ["raw_mv"])


def test_cdac_log_missing_a_step_fails():
    log = "unit_ff = 5.4\nvref_a_v = 1.2\nvref_b_v = 1.2\n" + "".join(
        f"step_{side}_{sequence}{k}_mv = {'-' if side == 'p' else ''}1\n"
        for side in "pn" for sequence in "ab" for k in range(WEIGHTS - 1))
    with pytest.raises(ValueError):
        blocks.cdac_sides(log)


def cdac_log(unit_ff=5.0, total_ff=5200.0, vref=1.2, up_scale=None):
    """A cdac deck's log of an ideal array; up_scale ({weight: factor}) scales the vss halves."""
    lines = [f"unit_ff = {unit_ff}", f"vref_a_v = {vref}", f"vref_b_v = {vref}"]
    for k in range(WEIGHTS):
        dn = vref * 2 ** k * unit_ff / total_ff * 1e3
        up = dn * (up_scale or {}).get(k, 1.0)
        for sequence in "ab":
            high = blocks.rises_high(sequence, k)
            lines.append(f"step_p_{sequence}{k}_mv = {-dn if high else up}")
            lines.append(f"step_n_{sequence}{k}_mv = {up if high else -dn}")
    return "\n".join(lines) + "\n"


def test_cdac_log_gives_capacitances():
    p, n, vref = blocks.cdac_sides(cdac_log())
    assert vref == pytest.approx(1.2)
    assert p.total_f == pytest.approx(5200e-15)
    assert n.parasitic_f == pytest.approx(5200e-15 - 1024 * 5e-15)
    assert p.gain == pytest.approx(5120 / 5200)


def test_cdac_log_with_a_step_of_the_wrong_sign_fails():
    log = cdac_log().replace("step_p_a8_mv = -", "step_p_a8_mv = ")
    with pytest.raises(ValueError):
        blocks.cdac_sides(log)


def test_adc_log_needs_ten_bit_codes():
    good = "".join(f"input_mv_{i} = {150 * i}\ncode_{i} = {512 + i}\n" for i in range(8))
    assert blocks.adc_codes(good)[1] == [512 + i for i in range(8)]
    with pytest.raises(ValueError):
        blocks.adc_codes(good.replace("code_3 = 515", "code_3 = 1024"))
    with pytest.raises(ValueError):
        blocks.adc_codes(good.replace("code_3 = 515", "code_3 = 515.5"))


def offset_log(**changes):
    figures = {"trip_mv": -0.21, "residual_bracket_mv": 0.0625, "raw_mv": -0.53, "step_mv": 0.75,
               "search_bracket_mv": 0.0625, **changes}
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_comparator_figures_take_a_bracketed_trip():
    trip_v, noise_v, offset = blocks.comparator_figures(offset_log(), "estimate_mv = 0.11\n")
    assert trip_v == pytest.approx(-0.21e-3)
    assert noise_v == pytest.approx(0.11e-3)


@pytest.mark.parametrize("changes", [
    {"residual_bracket_mv": 64.0},      # the decisions around the result did not disagree
    {"search_bracket_mv": 0.25},        # a step's search was not bracketed
    {"residual_bracket_mv": 0.0},
])
def test_comparator_figures_refuse_an_unbracketed_trip(changes):
    with pytest.raises(ValueError):
        blocks.comparator_figures(offset_log(**changes), "estimate_mv = 0.11\n")


def test_comparator_figures_need_the_trip():
    log = offset_log().replace("trip_mv = -0.21\n", "")
    with pytest.raises(ValueError):
        blocks.comparator_figures(log, "estimate_mv = 0.11\n")


def test_cdac_deck_names_each_step_once(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    deck = blocks.cdac_deck()
    lets = re.findall(r"^let (\w+) =", deck, flags=re.MULTILINE)
    assert len(lets) == len(set(lets)) == 2 * 2 * WEIGHTS + 1
    for name in lets:
        if name.startswith("step_"):
            assert re.search(rf"^echo {name}_mv = \$&{name}$", deck, flags=re.MULTILINE)


@pytest.mark.parametrize("line", [
    "Error: measure  top_p_a8  find(AT) : out of interval",
    " meas tran top_p_a8 find v(top_p) at=2e-06 failed!",
    "Error on line 12 : unknown subckt",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
])
def test_a_log_with_a_failure_is_refused(line):
    log = f"Circuit: cdac\nunit_ff = 5.4\n{line}\nstep_p_a8_mv = -301\n"
    with pytest.raises(ValueError):
        spice.check_log(log)


def test_a_clean_log_passes():
    spice.check_log("Circuit: adc\nerror_lsb_0 = 1.5\ncode_error_lsb = 5.5\n")


# SNDR and SFDR

def noisy_sine(noise_rms, amplitude=400.0, seed=3):
    rng = np.random.default_rng(seed)
    t = np.arange(COUNT)
    return 512 + amplitude * np.sin(2 * math.pi * CYCLES * t / COUNT + 0.2) + noise_rms * rng.standard_normal(COUNT)


def test_sndr_of_a_sine_in_known_noise():
    # 400 peak in 0.8 rms: (400^2 / 2) / 0.64 = 51.0 dB; a factor 2 in noise power is 3 dB
    expected = 10 * math.log10(400 ** 2 / 2 / 0.8 ** 2)
    assert sndr_db(noisy_sine(0.8), CYCLES) == pytest.approx(expected, abs=0.3)
    assert sndr_db(noisy_sine(0.8 * math.sqrt(2)), CYCLES) == pytest.approx(expected - 3.01, abs=0.3)


def test_sndr_on_the_wrong_bin_is_not_the_sine():
    assert sndr_db(noisy_sine(0.8), CYCLES - 1) < -20
    assert sndr_db(noisy_sine(0.8), CYCLES + 1) < -20


def test_sfdr_sees_the_largest_spur():
    t = np.arange(COUNT)
    record = 400 * np.sin(2 * math.pi * CYCLES * t / COUNT) + 4 * np.sin(2 * math.pi * 5 * t / COUNT)
    record += 0.5 * np.sin(2 * math.pi * 700 * t / COUNT)
    assert sfdr_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_ideal_ten_bit_quantiser_gives_its_theory():
    codes = ideal().convert(coherent_sine(COUNT, CYCLES, 1.2 * 10 ** (-0.5 / 20)))
    expected = 6.02 * 10 + 1.76 - 0.5
    assert sndr_db(codes, CYCLES) == pytest.approx(expected, abs=0.3)
    assert enob_bits(sndr_db(codes, CYCLES)) == pytest.approx(10 - 0.5 / 6.02, abs=0.06)


@pytest.mark.parametrize("record", [np.zeros(10), np.arange(15.0), [1.0, float("nan")] * 16, []])
def test_sndr_refuses_a_bad_record(record):
    with pytest.raises(ValueError):
        sndr_db(record, 3)


def test_sndr_refuses_a_bin_outside_the_record():
    with pytest.raises(ValueError):
        sndr_db(noisy_sine(0.8), COUNT // 2)
    with pytest.raises(ValueError):
        sndr_db(noisy_sine(0.8), 0)


# the converter's equations

def test_ideal_converter_codes():
    converter = ideal()
    # a third of an lsb off each transition, where rounding cannot decide the code
    inputs = [v + LSB_V / 3 for v in (0.15, -0.15, 1.05, -1.05, 0.0, -LSB_V)]
    expected = [math.floor(v / LSB_V) + 512 for v in inputs]
    assert list(converter.convert(inputs)) == expected


def test_parasitic_shrinks_the_steps_into_a_gain_error():
    # 2 % of parasitic: the dac spans 2 % less, so 1.05 V reads 2 % high, about 9 codes
    exact = ideal().convert([1.05])[0]
    loaded = ideal(total_scale=1.02).convert([1.05])[0]
    assert loaded - exact == pytest.approx(1.05 / LSB_V * 0.02, abs=1.5)
    assert ideal(total_scale=1.02).full_scale_v == pytest.approx(1.2 / 1.02)


def test_trip_moves_the_transitions():
    converter = ideal(trip_v=1.0e-3)
    sweep = np.linspace(-5e-3, 5e-3, 2001)
    offset = transition_offset(sweep, converter.convert(sweep))
    assert offset == pytest.approx(1.0e-3, abs=1e-5)


def test_noise_draws_repeat_with_their_seed():
    converter = ideal(noise_v=0.5e-3)
    sine = coherent_sine(256, 127, 1.0)
    first = converter.convert(sine, np.random.default_rng(7))
    again = converter.convert(sine, np.random.default_rng(7))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, ideal().convert(sine))


# the comparator's kick

def kicked(change_lsb=0.0, repeat_lsb=0.0, **options):
    return replace(ideal(**options), kick_change_v=change_lsb * LSB_V, kick_repeat_v=repeat_lsb * LSB_V)


def test_kick_after_a_changed_decision():
    # -1.3 lsb after a low decision: low, then high (changed, 129 lsb down), high down to
    # -0.3, low (changed, 2 up) and high: 509 where the ideal reads 510
    converter = kicked(change_lsb=1)
    assert list(converter.convert([-1.3 * LSB_V])) == [509]
    assert list(kicked().convert([-1.3 * LSB_V])) == [510]
    # after a high decision the first decision changes too, and the second's kick cancels it
    assert list(converter.convert([-1.3 * LSB_V], previous=True)) == [510]
    # 509 ends high, so the next conversion follows a high decision
    assert list(converter.convert([-1.3 * LSB_V] * 2)) == [509, 510]
    assert list(converter.convert([1.3 * LSB_V, 0.5 * LSB_V])) == [513, 513]


def test_kick_after_a_repeated_decision():
    # -1.3 lsb: low (repeated, 257 up), high, high (65 down), ..., high (5 down) to -1.3,
    # low, high, low: 506
    assert list(kicked(repeat_lsb=1).convert([-1.3 * LSB_V])) == [506]
    # a negative kick takes from the step: every repeated high falls one lsb short, 511
    assert list(kicked(repeat_lsb=-1).convert([-1.3 * LSB_V])) == [511]


def test_kick_of_zero_gives_the_old_codes():
    # codes of the model before it had a kick, noise from seed 11
    old = [650, 555, 293, 873, 63, 979, 96, 811, 373, 468, 730, 150, 959, 44, 927, 211]
    sine = coherent_sine(16, 7, 1.1)
    converter = kicked(trip_v=0.3e-3, noise_v=0.4e-3)
    assert list(converter.convert(sine, np.random.default_rng(11))) == old
    assert list(converter.convert(sine, np.random.default_rng(11), previous=True)) == old


def test_kick_keeps_the_noise_draws():
    sine = coherent_sine(256, 127, 1.0)
    quiet = kicked(change_lsb=1e-6, noise_v=0.5e-3).convert(sine, np.random.default_rng(7))
    assert np.array_equal(quiet, kicked(noise_v=0.5e-3).convert(sine, np.random.default_rng(7)))


def test_kick_parameters_round_trip():
    converter = kicked(change_lsb=0.4, repeat_lsb=-0.2)
    assert Converter.from_params(converter.params()) == converter


def test_kicks_from_figures():
    assert blocks.kicks({"kick_change_mv": 0.5, "kick_repeat_mv": -0.25}) == pytest.approx((0.5e-3, -0.25e-3))
    with pytest.raises(ValueError):
        blocks.kicks({"kick_change_mv": float("nan"), "kick_repeat_mv": 0.0})
    with pytest.raises(KeyError):
        blocks.kicks({"kick_change_mv": 0.5})


def test_mismatch_follows_the_kits_law():
    side = ideal_side()
    weights = np.array([side.mismatched(np.random.default_rng(seed)).step_dn_v for seed in range(400)])
    relative = weights / np.array(side.step_dn_v)
    # weight 0 is two half-units over each half... one half of weight k holds 2^k units
    assert np.std(relative[:, 0]) == pytest.approx(UNIT_SIGMA, rel=0.2)
    assert np.std(relative[:, 8]) == pytest.approx(UNIT_SIGMA / 16, rel=0.3)


def test_coherent_sine_needs_cycles_prime_to_the_count():
    with pytest.raises(ValueError):
        coherent_sine(4096, 2048, 1.0)


# offset from transitions, calibration step

def test_transition_offset_refuses_sweeps_it_cannot_read():
    with pytest.raises(ValueError):
        transition_offset([0.0, 1.0], [511])
    with pytest.raises(ValueError):
        transition_offset([0.0, 1e-3, 2e-3], [511, 511, 511])
    with pytest.raises(ValueError):
        transition_offset([0.0, 1e-3, 2e-3], [512, 511, 512])
    with pytest.raises(ValueError):
        transition_offset([0.0, 2e-3, 1e-3], [511, 512, 512])


def test_calibration_step_is_the_slope():
    codes = [0, 32, 33, 63]
    trips = [-24.1, -0.53, 0.22, 25.4]
    assert calibration_step(codes, trips) == pytest.approx(0.786, abs=0.01)
    with pytest.raises(ValueError):
        calibration_step([32, 32], [0.1, 0.2])
    with pytest.raises(ValueError):
        calibration_step([0, 32], [0.1, float("nan")])


@pytest.mark.parametrize("slope, intercept", [(0.75, -0.5), (-1.2, 3.0), (0.4, 0.0)])
def test_calibration_step_of_known_lines(slope, intercept):
    codes = np.array([0, 16, 31, 32, 33, 48, 63])
    assert calibration_step(codes, intercept + slope * codes) == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("trip_v", [0.3e-3, -0.5e-3, 1.1e-3])
def test_transition_offset_reads_the_midpoint_of_a_coarse_sweep(trip_v):
    # 0.2 mV between points: either edge alone is 0.1 mV away from the midpoint
    sweep = np.arange(-3e-3, 3e-3, 0.2e-3) + 0.01e-3
    codes = ideal(trip_v=trip_v).convert(sweep)
    above = np.nonzero(codes >= 512)[0][0]
    expected = (sweep[above - 1] + sweep[above]) / 2
    assert transition_offset(sweep, codes) == pytest.approx(expected, abs=1e-9)
    assert abs(expected - trip_v) <= 0.1e-3


@pytest.mark.parametrize("code", [412, 612])
def test_transition_offset_into_another_code(code):
    # 2 % of parasitic: the transition into code c lies (c - 512) lsb / 1.02 from the trip
    trip_v = -0.4e-3
    sweep = np.arange(-0.3, 0.3, 0.05e-3)
    codes = ideal(trip_v=trip_v, total_scale=1.02).convert(sweep)
    expected = trip_v + (code - 512) * LSB_V * (1 / 1.02 - 1)
    assert abs(expected - trip_v) > 4e-3
    assert transition_offset(sweep, codes, code=code) == pytest.approx(expected, abs=0.05e-3)


# picking a worst: unequal pairs in both orders

@pytest.mark.parametrize("values, expected", [
    ([1, -2], -2), ([-2, 1], -2), ([2, -1], 2), ([-1, 2], 2), ([0.4, 0.5], 0.5), ([0.5, 0.4], 0.5),
])
def test_worst_is_the_largest_magnitude_in_either_order(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values, expected", [([55.2, 54.9], 54.9), ([54.9, 55.2], 54.9)])
def test_lowest_sndr_in_either_order(values, expected):
    assert lowest(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        lowest([1.0, float("nan")])
