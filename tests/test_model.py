"""Cases for the converter model's measurements and equations."""

import math

import numpy as np
import pytest

from model import blocks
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


def cdac_log(unit_ff=5.0, total_ff=5200.0, vref=1.2):
    lines = [f"unit_ff = {unit_ff}", f"vref_a_v = {vref}", f"vref_b_v = {vref}"]
    for k in range(WEIGHTS):
        step = vref * 2 ** k * unit_ff / total_ff * 1e3
        for sequence in "ab":
            high = blocks.rises_high(sequence, k)
            lines.append(f"step_p_{sequence}{k}_mv = {-step if high else step}")
            lines.append(f"step_n_{sequence}{k}_mv = {step if high else -step}")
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
