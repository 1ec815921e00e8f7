import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from power_total import read_figures, total_power  # noqa: E402


def read_figure(text, name):
    return read_figures(text, [name])[name]


DECK = "analog_uw = 38.5\nreference_uw = 11.5\nmacro_uw = 50\n"


def test_known_sum():
    sequencer, total = total_power(DECK, "sequencer_uw = 31.25\n")
    assert sequencer == pytest.approx(31.25)
    assert total == pytest.approx(81.25)


def test_exponent_and_spacing():
    assert read_figure("  macro_uw =  4.2e+01  \n", "macro_uw") == pytest.approx(42.0)


def test_name_is_exact():
    with pytest.raises(ValueError):
        read_figure("macro_uw_peak = 3\n", "macro_uw")


@pytest.mark.parametrize("deck, sta", [
    ("", "sequencer_uw = 30\n"),
    (DECK, ""),
    ("macro_uw = nan\n", "sequencer_uw = 30\n"),
    ("macro_uw = 50 uW\n", "sequencer_uw = 30\n"),
    (DECK + "macro_uw = 51\n", "sequencer_uw = 30\n"),
    (DECK, "sequencer_uw = -3\n"),
])
def test_missing_or_garbled_fails(deck, sta):
    with pytest.raises(ValueError):
        total_power(deck, sta)
