"""Datasheet plots from a recorded signoff run folder.

A missing file, figure or column, a figure line of a run.log that does not parse, or any line
of wakeup.txt or spectrum.csv that does not parse stops the script before any plot is drawn.
"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
OFFSET_FIGURES = ("raw_mv", "residual_mv")
WAKEUP_LINES = ("pd", "ready", "valid", "comp_clk", "cal0", "cal1", "cal2", "cal3", "cal4", "cal5")
SPECTRUM_HEADER = "frequency_hz,power_dbfs"

# about 700 px wide at this resolution
DPI = 100
WIDTH = 7.0


class RecordError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text} is not a finite number")
    return value


def read_figures(log, names):
    """The figures of one run.log, by the model's reader of 'name = number' lines."""
    if not log.is_file():
        raise RecordError(f"{log}: no such file")
    try:
        return measure.read_figures(log.read_text(errors="replace"), names)
    except ValueError as error:
        raise RecordError(f"{log}: {error}") from None

def read_offsets(run):
    folder = run / "spec" / "offset"
    samples = {}
    for corner in CORNERS:
        found = []
        for sample in folder.glob(f"{corner}_sample_*"):
            index = sample.name[len(corner) + len("_sample_"):]
            if not index.isdigit():
                continue
            found.append((int(index), read_figures(sample / "run.log", OFFSET_FIGURES)))
        if not found:
            raise RecordError(f"{folder}: no offset samples at {corner}")
        samples[corner] = sorted(found, key=lambda item: item[0])
    return samples


def read_table(path, what):
    if not path.is_file():
        raise RecordError(f"{path}: no such file, so this run recorded no {what}")
    return path.read_text().splitlines()


def read_wakeup(path):
    lines = read_table(path, "wake-up waveform")
    if not lines:
        raise RecordError(f"{path}: empty")
    names = lines[0].split()
    if not names or names[0] != "time" or sorted(names[1:]) != sorted(WAKEUP_LINES):
        raise RecordError(f"{path}:1: header '{lines[0].strip()}' is not time and {', '.join(WAKEUP_LINES)}")
    columns = {name: [] for name in names}
    for count, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{count}: {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(number(field, f"{path}:{count}"))
        if len(columns["time"]) > 1 and columns["time"][-1] <= columns["time"][-2]:
            raise RecordError(f"{path}:{count}: time does not increase")
    if len(columns["time"]) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    return columns


def crossing(time, values, level, rising, after=0.0):
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        before, now = values[k - 1] - level, values[k] - level
        if (before < 0 <= now) if rising else (before >= 0 > now):
            return time[k - 1] + (time[k] - time[k - 1]) * before / (before - now)
    return None


def wakeup_events(columns, path="wakeup.txt"):
    time = columns["time"]
    supply = max(columns["pd"])
    if supply < 0.5:
        raise RecordError(f"{path}: pd never rises above 0.5 V, so the record has no power-down")
    half = supply / 2
    release = crossing(time, columns["pd"], half, rising=False)
    if release is None:
        raise RecordError(f"{path}: pd never falls")
    first_valid = crossing(time, columns["valid"], half, rising=True, after=release)
    if first_valid is None:
        raise RecordError(f"{path}: no valid edge after pd falls, within {time[-1] * 1e6:.2f} us")
    ready = crossing(time, columns["ready"], half, rising=True, after=release)
    code = [sum(2 ** bit for bit in range(6) if columns[f"cal{bit}"][k] > half)
            for k in range(len(time))]
    return {"supply": supply, "release": release, "first_valid": first_valid, "ready": ready,
            "wake_us": (first_valid - release) * 1e6, "code": code}


def read_spectrum(path):
    lines = read_table(path, "model spectrum")
    if not lines or lines[0].strip() != SPECTRUM_HEADER:
        raise RecordError(f"{path}:1: header is not '{SPECTRUM_HEADER}'")
    frequency, power = [], []
    for count, line in enumerate(lines[1:], 2):
        fields = line.strip().split(",")
        if len(fields) != 2:
            raise RecordError(f"{path}:{count}: '{line.strip()}' is not two comma-separated numbers")
        frequency.append(number(fields[0], f"{path}:{count}"))
        power.append(number(fields[1], f"{path}:{count}"))
        if frequency[-1] < 0 or (len(frequency) > 1 and frequency[-1] <= frequency[-2]):
            raise RecordError(f"{path}:{count}: frequency is negative or does not increase")
    if len(frequency) < 2:
        raise RecordError(f"{path}: fewer than two bins")
    return frequency, power


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, png, label):
    """Lay the figure out above its footer, which names the run, and write it."""
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, label)
    figure.savefig(png)
    plt.close(figure)


def footer(figure, label):
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")


def plot_offset(samples, png, label):
    plt = pyplot()
    figure, (before, after) = plt.subplots(1, 2, figsize=(WIDTH, 3.0), dpi=DPI)
    markers = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
    for corner, found in samples.items():
        index = [k for k, _ in found]
        before.plot(index, [f["raw_mv"] for _, f in found], markers[corner], ms=4, label=corner)
        after.plot(index, [f["residual_mv"] for _, f in found], markers[corner], ms=4, label=corner)
    before.set_title("before calibration (raw_mv)")
    before.set_ylabel("comparator offset (mV)")
    after.set_title("after calibration (residual_mv, magnitude)")
    after.axhline(1.5, color="0.3", lw=0.8, ls="--")
    after.text(1, 1.45, "specification's limit, 1.5 mV", va="top", fontsize=7, color="0.3")
    after.set_ylim(0, 1.6)
    for axes in (before, after):
        axes.set_xlabel("mismatch sample")
        axes.set_xticks([1, 5, 10, 15, 20])
        axes.legend(fontsize=7)
    save(plt, figure, png, label)


def plot_wakeup(columns, events, png, label):
    plt = pyplot()
    figure, (code_axes, logic) = plt.subplots(2, 1, figsize=(WIDTH, 4.0), dpi=DPI, sharex=True,
                                              gridspec_kw={"height_ratios": [1, 1.4]})
    time = [t * 1e6 for t in columns["time"]]
    code_axes.step(time, events["code"], where="post", lw=1)
    code_axes.set_ylim(-2, 65)
    code_axes.set_yticks([0, 16, 32, 48, 63])
    code_axes.set_ylabel("cal[5:0]")
    code_axes.annotate(f"code {events['code'][-1]}", (time[-1], events["code"][-1]),
                       xytext=(-4, 4), textcoords="offset points", ha="right", fontsize=7)
    traces = ("pd", "comp_clk", "ready", "valid")
    for row, name in enumerate(traces):
        offset = 1.5 * (len(traces) - 1 - row)
        logic.plot(time, [offset + v / events["supply"] for v in columns[name]], lw=0.8)
    logic.set_yticks([1.5 * (len(traces) - 1 - row) + 0.5 for row in range(len(traces))])
    logic.set_yticklabels(traces)
    logic.grid(axis="y", visible=False)
    for axes in (code_axes, logic):
        axes.axvline(events["release"] * 1e6, color="0.4", lw=0.7, ls="--")
        axes.axvline(events["first_valid"] * 1e6, color="0.4", lw=0.7, ls="--")
    logic.annotate(f"first valid {events['wake_us']:.2f} us after pd falls",
                   (events["first_valid"] * 1e6, 0.5), xytext=(-6, 0), textcoords="offset points",
                   ha="right", va="center", fontsize=7)
    logic.set_xlabel("time (us)")
    logic.set_xlim(0, time[-1])
    save(plt, figure, png, label)


def plot_spectrum(frequency, power, png, label):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH, 3.0), dpi=DPI)
    axes.plot([f / 1e3 for f in frequency], power, lw=0.7)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_xlim(0, frequency[-1] / 1e3)
    save(plt, figure, png, label)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, required=True, help="signoff run or sim folder holding spec/")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNGs")
    parser.add_argument("--only", nargs="+", choices=("offset", "wakeup", "spectrum"),
                        default=("offset", "wakeup", "spectrum"))
    parser.add_argument("--label", help="the run's name, printed under each plot (default: --run)")
    args = parser.parse_args()
    label = args.label or str(args.run)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        # every input is read before any plot is drawn
        inputs = {}
        if "offset" in args.only:
            inputs["offset"] = read_offsets(args.run)
        if "wakeup" in args.only:
            path = args.run / "spec" / "adc" / "tt" / "wakeup.txt"
            columns = read_wakeup(path)
            inputs["wakeup"] = (columns, wakeup_events(columns, path))
        if "spectrum" in args.only:
            inputs["spectrum"] = read_spectrum(args.run / "spec" / "model" / "tt" / "spectrum.csv")
    except RecordError as error:
        sys.exit(f"datasheet_plots: {error}")
    written = []
    if "offset" in inputs:
        written.append(args.out / "offset_calibration.png")
        plot_offset(inputs["offset"], written[-1], label)
    if "wakeup" in inputs:
        columns, events = inputs["wakeup"]
        written.append(args.out / "wakeup.png")
        plot_wakeup(columns, events, written[-1], label)
        print(f"wake_us = {events['wake_us']:.4g}")
    if "spectrum" in inputs:
        written.append(args.out / "model_spectrum.png")
        plot_spectrum(*inputs["spectrum"], written[-1], label)
    for png in written:
        print(f"{png}: {png.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
