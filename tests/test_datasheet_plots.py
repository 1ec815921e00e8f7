import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
from datasheet_plots import (RecordError, main, read_figures, read_offsets,  # noqa: E402
                             read_spectrum, read_wakeup, wakeup_events)

HEADER = " time pd ready valid comp_clk cal0 cal1 cal2 cal3 cal4 cal5\n"


def row(time, pd=0.0, ready=0.0, valid=0.0, clock=0.0, code=32, supply=1.8):
    bits = [supply if code >> bit & 1 else 0.0 for bit in range(6)]
    return " ".join(f"{v:.6e}" for v in [time, pd, ready, valid, clock] + bits) + "\n"


def wakeup_text():
    # valid is high before release too, from the unreset sequencer, and must not count
    return (HEADER
            + row(0.0, pd=1.8, valid=1.8)
            + row(0.5e-6, pd=1.8)
            + row(0.6e-6, code=32)
            + row(2.0e-6, clock=1.8, code=1)
            + row(3.5e-6, code=33)
            + row(3.52e-6, ready=1.8, valid=1.8, code=33)
            + row(4.0e-6, ready=1.8, code=33))


# offset run logs

def test_reads_figures_among_ngspice_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ready_edge          =  3.084710e-06\nraw_mv = 2.40636\nresidual_mv = 0.548435\n"
                   "raw_mv_peak = 9\n")
    assert read_figures(log, ("raw_mv", "residual_mv")) == {"raw_mv": 2.40636, "residual_mv": 0.548435}


@pytest.mark.parametrize("text", [
    "raw_mv = 1\n",
    "raw_mv = abc\nresidual_mv = 0.5\n",
    "raw_mv = 1 mV\nresidual_mv = 0.5\n",
    "raw_mv = nan\nresidual_mv = 0.5\n",
    "raw_mv = 1\nraw_mv = 2\nresidual_mv = 0.5\n",
    "",
])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(RecordError):
        read_figures(log, ("raw_mv", "residual_mv"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        read_figures(tmp_path / "run.log", ("raw_mv",))


def offset_run(tmp_path, corners=("tt", "ss_cold", "ff_hot")):
    for corner in corners:
        for index, raw in ((2, -3.0), (10, 1.5)):
            folder = tmp_path / "spec" / "offset" / f"{corner}_sample_{index}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"raw_mv = {raw}\nresidual_mv = 0.25\n")
    # the nominal run is not a sample
    nominal = tmp_path / "spec" / "offset" / "tt"
    nominal.mkdir(parents=True, exist_ok=True)
    (nominal / "run.log").write_text("raw_mv = 99\nresidual_mv = 99\n")
    return tmp_path


def test_reads_samples_in_numeric_order(tmp_path):
    samples = read_offsets(offset_run(tmp_path))
    assert list(samples) == ["tt", "ss_cold", "ff_hot"]
    assert [index for index, _ in samples["tt"]] == [2, 10]
    assert samples["ss_cold"][0][1] == {"raw_mv": -3.0, "residual_mv": 0.25}


def test_missing_corner_fails(tmp_path):
    with pytest.raises(RecordError):
        read_offsets(offset_run(tmp_path, corners=("tt", "ss_cold")))


# wake-up record

def test_wakeup_events(tmp_path):
    path = tmp_path / "wakeup.txt"
    path.write_text(wakeup_text())
    events = wakeup_events(read_wakeup(path))
    assert events["release"] == pytest.approx(0.55e-6)
    assert events["first_valid"] == pytest.approx(3.51e-6)
    assert events["wake_us"] == pytest.approx(2.96)
    assert events["ready"] == pytest.approx(3.51e-6)
    assert events["code"] == [32, 32, 32, 1, 33, 33, 33]


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("4.000000e-06", "4.0e-06x"),
    lambda text: text.replace(" 1.800000e+00\n", "\n", 1),
    lambda text: text.replace("cal5", "cal6"),
    lambda text: text.replace("4.000000e-06", "3.000000e-06"),
    lambda text: text + "\n",
    lambda text: text.replace("3.520000e-06", "nan"),
])
def test_garbled_wakeup_fails(tmp_path, damage):
    path = tmp_path / "wakeup.txt"
    path.write_text(damage(wakeup_text()))
    with pytest.raises(RecordError):
        read_wakeup(path)


def test_no_valid_edge_fails(tmp_path):
    path = tmp_path / "wakeup.txt"
    path.write_text(HEADER + row(0.0, pd=1.8, valid=1.8) + row(1e-6) + row(4e-6))
    with pytest.raises(RecordError):
        wakeup_events(read_wakeup(path))


def test_missing_wakeup_fails(tmp_path):
    with pytest.raises(RecordError):
        read_wakeup(tmp_path / "wakeup.txt")


def test_run_without_wakeup_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["datasheet_plots.py", "--run", str(tmp_path),
                                      "--out", str(tmp_path / "plots"), "--only", "wakeup"])
    with pytest.raises(SystemExit) as stop:
        main()
    assert "wakeup.txt" in str(stop.value.code)
    assert not (tmp_path / "plots" / "wakeup.png").exists()


# model spectrum

def test_reads_spectrum(tmp_path):
    path = tmp_path / "spectrum.csv"
    path.write_text("frequency_hz,power_dbfs\n0,-120.5\n976.5625,-98\n484375,-1.02\n")
    assert read_spectrum(path) == ([0.0, 976.5625, 484375.0], [-120.5, -98.0, -1.02])


@pytest.mark.parametrize("text", [
    "frequency,power\n0,-120\n1000,-90\n",
    "frequency_hz,power_dbfs\n0,-120\n1000;-90\n",
    "frequency_hz,power_dbfs\n0,-120\n1000,-90,3\n",
    "frequency_hz,power_dbfs\n0,-120\n1000,\n",
    "frequency_hz,power_dbfs\n0,-120\n1000,-inf\n",
    "frequency_hz,power_dbfs\n1000,-120\n0,-90\n",
    "frequency_hz,power_dbfs\n0,-120\n",
    "",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.csv"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(RecordError):
        read_spectrum(tmp_path / "spectrum.csv")
