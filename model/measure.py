"""Measurements of the converter model and its benches: figures from simulator output,
SNDR and SFDR of a coherent record, offset from code transitions, the calibration step,
and the worst of a set. Each raises ValueError on input it cannot read; none returns a
default in place of a figure."""

import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(text, names):
    """The values printed as 'name = number', one line each, in a simulator log.

    A name printed twice, printed without a number, or not printed at all is an error."""
    figures = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if len(lines) != 1:
            raise ValueError(f"{name}: expected one line, found {len(lines)}")
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*", lines[0])
        if not match:
            raise ValueError(f"{name}: unreadable line {lines[0]!r}")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise ValueError(f"{name}: not a finite number in {lines[0]!r}")
        figures[name] = value
    return figures


def spectrum(codes, window=None):
    """One-sided power spectrum of a record, DC removed: bins 0 to N/2, each bin's power
    counted once for both signs of frequency, so the bins add up to the record's variance."""
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or len(record) < 16 or len(record) % 2:
        raise ValueError("a record is an even number of samples, at least 16")
    if not np.all(np.isfinite(record)):
        raise ValueError("a record holds a value that is not a number")
    count = len(record)
    transform = np.fft.rfft(record - record.mean()) / count
    power = np.abs(transform) ** 2
    power[1:count // 2] *= 2
    return power


def sndr_db(codes, signal_bin):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    power = spectrum(codes)
    if not 0 < signal_bin < len(power) - 1:
        raise ValueError(f"signal bin {signal_bin} outside 1 to {len(power) - 2}")
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("a record with no signal or no noise has no SNDR")
    return 10 * math.log10(signal / rest)


def sfdr_db(codes, signal_bin):
    """SFDR of a coherent record: the signal bin against the largest other bin but DC."""
    power = spectrum(codes)
    if not 0 < signal_bin < len(power) - 1:
        raise ValueError(f"signal bin {signal_bin} outside 1 to {len(power) - 2}")
    others = np.delete(power[1:], signal_bin - 1)
    spur = others.max()
    if power[signal_bin] <= 0 or spur <= 0:
        raise ValueError("a record with no signal or no spur has no SFDR")
    return 10 * math.log10(power[signal_bin] / spur)


def enob_bits(sndr):
    """Effective number of bits of a full-scale sine's SNDR."""
    return (sndr - 1.76) / 6.02


def transition_offset(inputs, codes, code=512, lsb=2.4 / 1024):
    """Offset from the transition into `code` of a rising input sweep: the input, midway
    between the last sample below the code and the first at or above it, minus the ideal
    transition (code - 512) lsb. The codes must not fall as the input rises."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.shape != codes.shape or inputs.ndim != 1 or len(inputs) < 2:
        raise ValueError("a sweep is two equal lists of at least two points")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the sweep's inputs must rise")
    if np.any(np.diff(codes) < 0):
        raise ValueError("the codes fall in a rising sweep")
    above = np.nonzero(codes >= code)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"the sweep does not cross into code {code}")
    first = above[0]
    return (inputs[first - 1] + inputs[first]) / 2 - (code - 512) * lsb


def calibration_step(codes, trips):
    """The bank's calibration step: the least-squares slope of the trip point against the
    calibration code, in the trips' unit per code."""
    codes = np.asarray(codes, dtype=float)
    trips = np.asarray(trips, dtype=float)
    if codes.shape != trips.shape or codes.ndim != 1 or len(np.unique(codes)) < 2:
        raise ValueError("a step needs trips at two codes or more")
    if not np.all(np.isfinite(trips)):
        raise ValueError("a trip is not a number")
    slope, _ = np.polyfit(codes, trips, 1)
    return float(slope)


def worst(values, key=abs):
    """The value whose key is largest (largest magnitude by default), as it was given."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not a number")
    return max(values, key=key)


def lowest(values):
    """The smallest value, for figures whose worst is their least, such as SNDR."""
    return worst(values, key=lambda value: -value)
