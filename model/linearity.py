"""Command bench 'linearity': the static transfer of the converter model with its nominal
arrays, each side's steps from the cdac deck at signoff's corner, without noise or kick.

Without noise the search is a fixed tree. Decision j (1 to 10) turns high where the input
difference exceeds its level

    t_j = trip + sum over i < j of (high_step_(9-i) if decision i was high, else -low_step_(9-i)),

with each step the two halves that a decision switches. Two inputs take the same decisions
until the first that differs, where the larger goes high, so the code never falls as the
input rises. The input where the code reaches c (its transition level T_c) then follows
from the bits b_j of c alone, folded from the last decision to the first:

    T = -inf,   T = max(t_j, T) where b_j = 1,   T = min(t_j, T) where b_j = 0.

From the levels T_1 to T_1023, with the end-point LSB = (T_1023 - T_1) / 1022,

    DNL_c = (T_(c+1) - T_c) / LSB - 1   (codes 1 to 1022),
    INL_c = (T_c - T_1) / LSB - (c - 1)  (codes 1 to 1023),

and a code that no input reaches has T_(c+1) = T_c, a DNL of -1.

Prints dnl_lsb and inl_lsb (the largest magnitudes) with the codes where they lie (dnl_code,
inl_code), missing_codes, lsb_mv and the reference it was read at (vref_v).
"""

import os
import sys

import numpy as np

from model import blocks, spice
from model.converter import WEIGHTS, Converter

BITS = WEIGHTS + 1
CODES = 2 ** BITS
# a missing code's two levels are one sum of steps taken in two orders, equal but for rounding
MISSING_WIDTH_LSB = 1e-9


def transition_levels(converter):
    """T_1 to T_1023 of a converter without noise or kick, in volts of input difference."""
    if converter.noise_v != 0 or converter.kick_change_v != 0 or converter.kick_repeat_v != 0:
        raise ValueError("a fixed transfer needs a converter without noise or kick")
    high_step, low_step = converter.high_steps_v, converter.low_steps_v
    if not (np.all(np.isfinite(high_step)) and np.all(np.isfinite(low_step))):
        raise ValueError("a step is not a number")

    # each code's decisions, first to last, and the level of each
    codes = np.arange(1, CODES)
    bits = (codes[:, None] >> (BITS - 1 - np.arange(BITS))) & 1
    shifts = np.where(bits[:, :WEIGHTS] == 1, high_step[::-1], -low_step[::-1])
    decision_levels = converter.trip_v + np.hstack([np.zeros((len(codes), 1)), np.cumsum(shifts, axis=1)])

    # fold from the last decision
    transition = np.full(len(codes), -np.inf)
    for j in range(BITS - 1, -1, -1):
        transition = np.where(bits[:, j] == 1, np.maximum(decision_levels[:, j], transition),
                              np.minimum(decision_levels[:, j], transition))
    return transition


def static_linearity(levels):
    """DNL (codes 1 to 1022) and INL (codes 1 to 1023) in end-point LSB, the missing codes'
    count, and the LSB, from the 1023 transition levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,):
        raise ValueError(f"expected {CODES - 1} transition levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a transition level is not a number")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if lsb <= 0:
        raise ValueError("the transition levels span nothing")
    widths = np.diff(levels) / lsb
    if np.any(widths < -MISSING_WIDTH_LSB):
        raise ValueError("the transition levels fall: the transfer is not a search's")

    dnl = widths - 1
    inl = (levels - levels[0]) / lsb - np.arange(CODES - 1)
    return dnl, inl, int(np.count_nonzero(widths <= MISSING_WIDTH_LSB)), lsb


def figures(cdac_log, temp_c):
    """The bench's figures from the cdac deck's log."""
    p, n, vref = blocks.cdac_sides(cdac_log)
    converter = Converter(p=p, n=n, noise_v=0.0, trip_v=0.0, temp_c=temp_c)
    dnl, inl, missing, lsb = static_linearity(transition_levels(converter))
    return {
        "vref_v": vref,
        "lsb_mv": lsb * 1e3,
        "dnl_code": int(np.argmax(np.abs(dnl))) + 1,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_code": int(np.argmax(np.abs(inl))) + 1,
        "inl_lsb": float(np.max(np.abs(inl))),
        "missing_codes": missing,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set: run this through signoff")
    logs = spice.run_decks(blocks.decks(["cdac"]), folder)
    for name, value in figures(logs["cdac"], float(os.environ["SIGNOFF_TEMP"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
