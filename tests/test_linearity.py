"""Cases for the model's static transfer: transition levels, DNL and INL."""

from dataclasses import replace

import numpy as np
import pytest

from model.converter import LSB_V, WEIGHTS, Converter, Side
from model.linearity import figures, static_linearity, transition_levels
from test_model import cdac_log

CODES = np.arange(1, 1024)


def side(scale_dn=None, scale_up=None, total_scale=1.0):
    """An ideal array side, with the halves of some weights scaled ({weight: factor})."""
    steps = np.array([1.2 * 2 ** k / 1024 / total_scale for k in range(WEIGHTS)])
    dn, up = steps.copy(), steps.copy()
    for k, factor in (scale_dn or {}).items():
        dn[k] *= factor
    for k, factor in (scale_up or {}).items():
        up[k] *= factor
    return Side(step_dn_v=tuple(dn), step_up_v=tuple(up), unit_f=5e-15, total_f=5120e-15 * total_scale)


def converter(trip_v=0.0, **scales):
    return Converter(p=side(**scales), n=side(**scales), noise_v=0.0, trip_v=trip_v, temp_c=27.0)


def linearity(model):
    return static_linearity(transition_levels(model))


# known arrays

def test_ideal_array_has_no_error():
    levels = transition_levels(converter(trip_v=0.3e-3))
    assert levels == pytest.approx(0.3e-3 + (CODES - 512) * LSB_V, abs=1e-12)
    dnl, inl, missing, lsb = static_linearity(levels)
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9
    assert missing == 0
    assert lsb == pytest.approx(LSB_V)


def test_gain_and_offset_are_not_nonlinearity():
    dnl, inl, missing, lsb = linearity(converter(trip_v=-0.7e-3, total_scale=1.03))
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9
    assert lsb == pytest.approx(LSB_V / 1.03)


def test_weight_0_at_half_its_capacitance():
    # the last decision's levels lie half an lsb either side of the one before, so of each
    # four codes two are half an lsb wide and two one and a half; the ends lose one lsb
    dnl, inl, missing, lsb = linearity(converter(scale_dn={0: 0.5}, scale_up={0: 0.5}))
    assert lsb == pytest.approx(LSB_V * 1021 / 1022)
    widths = np.where(np.isin(CODES[:-1] % 4, (1, 2)), 0.5, 1.5)
    assert dnl == pytest.approx(widths * 1022 / 1021 - 1, abs=1e-9)
    assert missing == 0
    assert inl[2] == pytest.approx(1022 / 1021 - 2, abs=1e-9)


def test_vss_half_of_weight_3_at_half_its_capacitance():
    # weight 3 moves the input by 6 lsb instead of 8: the two codes either side of each of
    # its transitions go missing, and the codes beside weight 4's grow to 3 lsb
    dnl, inl, missing, lsb = linearity(converter(scale_up={3: 0.5}))
    assert lsb == pytest.approx(LSB_V * 1018 / 1022)
    residue = CODES[:-1] % 32
    gone = np.isin(residue, (14, 15, 16, 17))
    wide = np.isin(residue, (31, 0))
    assert missing == np.count_nonzero(gone) == 128
    assert dnl[gone] == pytest.approx(-1, abs=1e-9)
    assert dnl[wide] == pytest.approx(3 * 1022 / 1018 - 1, abs=1e-9)
    assert dnl[~gone & ~wide] == pytest.approx(1022 / 1018 - 1, abs=1e-9)


def test_heavy_msb_bends_the_two_halves_apart():
    # weight 8 one lsb heavy: codes 511 and 512 two lsb wide, the lower half's levels one
    # lsb low and the upper half's one lsb high
    dnl, inl, missing, lsb = linearity(converter(scale_dn={8: 257 / 256}, scale_up={8: 257 / 256}))
    assert lsb == pytest.approx(LSB_V * 1024 / 1022)
    assert dnl[[510, 511]] == pytest.approx(2 * 1022 / 1024 - 1, abs=1e-9)
    assert inl[510] == pytest.approx(-510 * 2 / 1024, abs=1e-9)
    assert inl[512] == pytest.approx(1022 / 1024 * 514 - 512, abs=1e-9)
    assert inl[511] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("model", [
    converter(),
    converter(scale_up={3: 0.5}),
    converter(trip_v=0.2e-3).mismatched(np.random.default_rng(5)),
])
def test_levels_agree_with_the_search(model):
    levels = transition_levels(model)
    assert np.all(model.convert(levels - 1e-9) < CODES)
    assert np.all(model.convert(levels + 1e-9) >= CODES)


# inputs that cannot be read

def test_noise_or_kick_has_no_fixed_transfer():
    with pytest.raises(ValueError):
        transition_levels(replace(converter(), noise_v=0.1e-3))
    with pytest.raises(ValueError):
        transition_levels(replace(converter(), kick_repeat_v=0.1e-3))


def test_a_step_that_is_not_a_number_fails():
    broken = replace(side(), step_up_v=(float("nan"),) + side().step_up_v[1:])
    with pytest.raises(ValueError):
        transition_levels(replace(converter(), p=broken))


@pytest.mark.parametrize("levels", [
    (CODES[:-1] - 512) * LSB_V,                                     # one level short
    np.where(CODES == 700, np.nan, (CODES - 512) * LSB_V),          # not a number
    np.where(CODES == 700, 190 * LSB_V, (CODES - 512) * LSB_V),     # falls
    np.full(1023, 0.1),                                             # spans nothing
])
def test_levels_that_are_not_a_transfer_fail(levels):
    with pytest.raises(ValueError):
        static_linearity(levels)


# the bench's figures from the cdac deck's log

def test_figures_of_an_ideal_array():
    result = figures(cdac_log(), 27.0)
    assert result["dnl_lsb"] < 1e-9
    assert result["inl_lsb"] < 1e-9
    assert result["missing_codes"] == 0
    assert result["lsb_mv"] == pytest.approx(2400 / 1024 * 5120 / 5200)


def test_figures_of_the_slipped_weight_3():
    result = figures(cdac_log(up_scale={3: 0.5}), 27.0)
    assert result["missing_codes"] == 128
    assert result["dnl_lsb"] == pytest.approx(3 * 1022 / 1018 - 1, abs=1e-3)
    assert result["dnl_code"] % 32 in (31, 0)


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("step_n_b4_mv", "step_n_x4_mv"),             # a step missing
    lambda log: log.replace("step_p_a2_mv = ", "step_p_a2_mv = 1.2.", 1),  # garbled
    lambda log: "",                                                      # no output
])
def test_figures_of_a_broken_log_fail(edit):
    with pytest.raises(ValueError):
        figures(edit(cdac_log()), 27.0)
