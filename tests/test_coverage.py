import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
from coverage import coverage, read_sample  # noqa: E402


def sample(raw, down, up):
    return {"raw_mv": raw, "trip_code0_mv": raw - down, "trip_code63_mv": raw + up}


def test_known_coverage():
    # raw offsets -2 and +2 (mean 0, sigma 2.828), reaches 14 down and 10 up
    result = coverage([sample(-2, 14, 10), sample(2, 14, 10)])
    assert result["raw_sigma_mv"] == pytest.approx(2.8284, rel=1e-4)
    assert result["coverage_positive_sigma"] == pytest.approx(14 / 2.8284, rel=1e-4)
    assert result["coverage_negative_sigma"] == pytest.approx(10 / 2.8284, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_mean_offset_taken_from_the_near_side(order):
    # a positive mean eats into the positive side's reach and adds to the negative side's,
    # whichever order the samples come in
    samples = [sample(1, 12, 12), sample(3, 12, 12)][::order]
    result = coverage(samples)
    assert result["raw_mean_mv"] == pytest.approx(2)
    assert result["coverage_positive_sigma"] == pytest.approx((12 - 2) / 1.41421, rel=1e-4)
    assert result["coverage_negative_sigma"] == pytest.approx((12 + 2) / 1.41421, rel=1e-4)


def test_one_sample_fails():
    with pytest.raises(ValueError):
        coverage([sample(0, 10, 10)])


@pytest.mark.parametrize("text", [
    "raw_mv = 1\ntrip_code0_mv = -10\n",
    "raw_mv = nan\ntrip_code0_mv = -10\ntrip_code63_mv = 10\n",
    "raw_mv = 1\nraw_mv = 2\ntrip_code0_mv = -10\ntrip_code63_mv = 10\n",
    "raw_mv = 1 mV\ntrip_code0_mv = -10\ntrip_code63_mv = 10\n",
    "",
])
def test_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        read_sample(log)


def test_reads_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice noise\nraw_mv = -1.5\ntrip_code0_mv = -16\ntrip_code63_mv = 14.5\n")
    assert read_sample(log) == {"raw_mv": -1.5, "trip_code0_mv": -16.0, "trip_code63_mv": 14.5}
