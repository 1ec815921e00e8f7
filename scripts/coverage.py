"""Calibration coverage from an offset run: how many sigma of the raw offset the bank reaches.

Reads the per-sample figures that the offset bench printed (run.log in each sample folder of
signoff's run folder). The bank at code 0 moves the trip point down by raw - trip_code0, and at
code 63 up by trip_code63 - raw; a part is calibrated when its raw offset lies within those
reaches. Coverage on each side is the distance from the mean raw offset to that edge, in sigma.
"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

NEEDED = ("raw_mv", "trip_code0_mv", "trip_code63_mv")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def read_sample(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in NEEDED:
            name, value = match.group(1), float(match.group(2))
            if name in figures:
                raise ValueError(f"{log}: {name} printed twice")
            if not math.isfinite(value):
                raise ValueError(f"{log}: {name} is {value}")
            figures[name] = value
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return figures


def coverage(samples):
    if len(samples) < 2:
        raise ValueError("coverage needs at least two samples")
    raw = [s["raw_mv"] for s in samples]
    down = [s["raw_mv"] - s["trip_code0_mv"] for s in samples]
    up = [s["trip_code63_mv"] - s["raw_mv"] for s in samples]
    mean = statistics.fmean(raw)
    sigma = statistics.stdev(raw)
    # the bank corrects raw offsets from -up to +down
    return {
        "samples": len(samples),
        "raw_mean_mv": mean,
        "raw_sigma_mv": sigma,
        "reach_down_mv": statistics.fmean(down),
        "reach_up_mv": statistics.fmean(up),
        "coverage_positive_sigma": (statistics.fmean(down) - mean) / sigma,
        "coverage_negative_sigma": (statistics.fmean(up) + mean) / sigma,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, nargs="+",
                        help="signoff sim or run folders holding spec/offset/; samples of one corner are pooled")
    args = parser.parse_args()
    folders = []
    for run in args.runs:
        found = sorted((run / "spec" / "offset").glob("*_sample_*"))
        if not found:
            sys.exit(f"no offset samples under {run}")
        folders += found
    corners = {}
    for folder in folders:
        corner = folder.name.rsplit("_sample_", 1)[0]
        log = folder / "run.log"
        if not log.is_file():
            sys.exit(f"{folder}: no run.log")
        corners.setdefault(corner, []).append(read_sample(log))
    for corner, samples in sorted(corners.items()):
        result = coverage(samples)
        print(corner + ": " + ", ".join(f"{k} = {v:.3g}" for k, v in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
