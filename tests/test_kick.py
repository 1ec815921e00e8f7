"""Cases for the kick bench: the offset source's netlist rewrite and the figure readers."""

import pytest

from model import kick

NETLIST = """* two pair devices a side and a dummy
.subckt comparator inp inn clk vdda vss
X1 outp inp src vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X2 src inp outp vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58
+ w=8 l=0.5
X3 outn inn src vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
X4 src inn outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
X5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
X6 inp clk inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X7 src clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
.ends comparator
"""


def test_rewrite_moves_each_gate_on_one_side():
    text, moved = kick.offset_netlist(NETLIST)
    assert moved == 2
    lines = text.splitlines()
    assert lines[1].split()[-1] == kick.OFFSET_PORT
    assert f"eoffset {kick.OFFSET_GATE} inp {kick.OFFSET_PORT} 0 1" in lines
    gates = {line.split()[0]: line.split()[2] for line in lines if line.startswith("X")}
    assert gates == {"X1": kick.OFFSET_GATE, "X2": kick.OFFSET_GATE, "X3": "inn", "X4": "inn",
                     "X5": "vss", "X6": "clk", "X7": "clk"}


def test_rewrite_without_a_pair_device_fails():
    text = NETLIST.replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(ValueError, match="no sky130_fd_pr__nfet_01v8_lvt"):
        kick.offset_netlist(text)


def test_rewrite_with_unequal_sides_fails():
    text = NETLIST.replace("X4 src inn outn", "X4 src vss outn")
    with pytest.raises(ValueError, match="2 sky130_fd_pr__nfet_01v8_lvt devices on inp against 1"):
        kick.offset_netlist(text)


def test_rewrite_without_the_cell_fails():
    with pytest.raises(ValueError, match="expected one .subckt comparator"):
        kick.offset_netlist(NETLIST.replace("comparator", "other"))


def kick_log(reads=None, made=None, supply=1.8, reltol="1e-05"):
    """A kick deck log: each floating decision takes the sign of its level, and a decision that
    differs from the one before moves the difference 1.5 mV against it, a repeat 0.1 mV."""
    count = len(kick.SIGNS)
    if made is None:
        made = ["+", *kick.SIGNS]
    if reads is None:
        reads, level = [], 5.0
        for k in range(count + 1):
            if k in kick.step_cycles():
                level += 10.0 if kick.SIGNS[k] == "+" else -10.0
            reads.append(level)
            if k < count:
                sign = -1 if made[k + 1] == "+" else 1
                level += sign * (1.5 if made[k + 1] != made[k] else 0.1)
    lines = [f"reltol      (current) = {reltol}", f"kick_supply_v = {supply}"]
    lines += [f"kick_read_{k}_mv = {value}" for k, value in enumerate(reads)]
    names = ["m1", *range(count)]
    lines += [f"kick_decision_{name}_v = {1.8 if sign == '+' else -1.8}" for name, sign in zip(names, made)]
    return "\n".join(lines) + "\n"


def test_kick_figures():
    figures = kick.figures(kick_log())
    assert figures["kick_mv"] == pytest.approx(1.5)
    assert figures["kick_change_mv"] == pytest.approx(1.5)
    assert figures["kick_repeat_mv"] == pytest.approx(0.1)
    assert figures["kick_changes"] == 5 and figures["kick_repeats"] == 6


@pytest.mark.parametrize("damage", [
    lambda log: log.replace("kick_read_7_mv = ", "kick_read_7_mv = x"),       # garbled
    lambda log: log.replace("kick_read_16_mv", "kick_reads_16_mv"),           # missing
    lambda log: log.replace("kick_decision_3_v = -1.8", "kick_decision_3_v = 0.2"),  # unresolved
    lambda log: log.replace("(current) = 1e-05", "(current) = 0.0001"),       # reltol not taken
    lambda log: log + "kick_read_2_mv = 1\n",                                 # printed twice
    lambda log: log + " meas tran read3 find vin at=1e-06 failed!\n",        # failed measure
])
def test_kick_figures_refuse_a_bad_log(damage):
    with pytest.raises(ValueError):
        kick.figures(damage(kick_log()))


def test_kick_figures_need_both_kinds_of_decision():
    with pytest.raises(ValueError, match="alternate and repeat"):
        kick.figures(kick_log(made=["+"] * (len(kick.SIGNS) + 1)))


def trip_log(trip_driven=0.3, trip_shorted=-0.2, code=35, shorted_flags=None, second_driven=None):
    """A trip deck log from ideal searches around the given trips (mV); the second driven
    search may find another."""
    lines = ["reltol      (current) = 1e-05", "trip_ready_us = 3.1", f"trip_code = {code}",
             f"trip_code_end = {code}", "trip_measure_us = 3.35", "trip_supply_v = 1.8"]
    n = 0
    lsb = kick.LSB_V * 1e3
    for index, setting in enumerate(kick.SETTINGS):
        target = trip_driven if setting == "driven" else trip_shorted
        if setting == "driven" and index > 0 and second_driven is not None:
            target = second_driven
        value, levels = 512, [0.0]
        for bit in range(9, -1, -1):
            level = (value - 512) * lsb
            levels.append(level)
            if level > target:
                value -= 1 << bit
            if bit:
                value += 1 << (bit - 1)
        for level in levels:
            n += 1
            flag = 1 if setting == "shorted" else 0
            if shorted_flags is not None:
                flag = shorted_flags
            lines += [f"trip_level_{n}_mv = {level}", f"trip_shorted_{n} = {flag}",
                      f"trip_decision_{n}_v = {1.8 if level > target else -1.8}"]
    return "\n".join(lines) + "\n"


def test_trip_figures():
    figures = kick.trip_figures(trip_log())
    lsb = kick.LSB_V * 1e3
    assert figures["code"] == 35
    assert figures["trip_driven_mv"] == pytest.approx(0.3, abs=lsb)
    assert figures["trip_shorted_mv"] == pytest.approx(-0.2, abs=lsb)
    assert figures["trip_difference_mv"] == pytest.approx(0.5, abs=2 * lsb)
    assert figures["trip_bracket_mv"] == pytest.approx(lsb)


@pytest.mark.parametrize("log", [
    trip_log(trip_driven=20.0),                                     # no flip
    trip_log(shorted_flags=0),                                      # no shorted search
    trip_log().replace("trip_code_end = 35", "trip_code_end = 36"),  # code moved
    trip_log().replace("trip_level_30_mv", "trip_level_x_mv"),       # missing
    trip_log().replace("trip_code = 35", "trip_code = 3 5"),         # garbled
    trip_log(second_driven=0.45),                                   # decisions 0.15 mV apart
])
def test_trip_figures_refuse_a_bad_log(log):
    with pytest.raises(ValueError):
        kick.trip_figures(log)
