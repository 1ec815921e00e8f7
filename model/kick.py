"""Command bench 'kick': how far the comparator's own edges move its floating inputs, and its
trip with the inputs shorted against driven, at the code that the wake-up search chooses.

The kick deck loads each input with an array's capacitance, samples 0.6 V plus a small
differential through a kit switch, then leaves the inputs floating through sixteen decisions at
16 MHz. A kit capacitor on each input, driven by a pwl edge in some reset phases, steps the
differential across zero, so that decisions alternate and repeat. A decision's kick is the change
of v(inp) - v(inn) from just before its comparator edge to just before the next, with no step in
between; it is signed so that a positive kick adds to the array's step (moves the differential
down after a high decision).

The trip deck cosimulates the sequencer (benches/cosim/kick_cosim.sv): the wake-up search runs,
then at its code with trim high forced searches find the trip with the inputs driven (short low,
the searched level on inp) and with them shorted (short high, the searched level on an offset
source in series with the p side's input-pair gates), each twice. A trip is read from every
decision of its searches: the midpoint between the highest level decided low and the lowest
decided high, and the bracket is their distance."""

import os
import re
import sys

from model import spice
from model.measure import read_figures
from model.spice import check_log

PERIOD = 62.5e-9
FIRST_EDGE = 20e-9
EDGE = 1e-9
RELTOL = 1e-5

# kick deck: driven decisions while sampling, then the floating ones with the sign of the
# differential that each sees; a step precedes each change of sign
DRIVEN_CYCLES = 5
SIGNS = "++--++--++++----"
# the differential's level either side, several kicks beyond the raw offset
LEVEL_V = 5e-3
ARRAY_F = 2e-15 * 52 * 52
STEP_SIDE_UM = 4
STEP_F = 2e-15 * STEP_SIDE_UM ** 2
INPUT_F = 100e-15  # the comparator's input, about
STEP_DRIVE_V = LEVEL_V * (ARRAY_F + STEP_F + INPUT_F) / STEP_F
# steps and reads in the reset phase, decisions read before the clock falls
STEP_BEFORE = 12e-9
READ_BEFORE = 2e-9
DECISION_READ = 28e-9
RELEASE_BEFORE = 20e-9

# trip deck: searched level, the searches' order and length
LSB_V = 16e-3 / 1024
SETTINGS = ("driven", "shorted", "driven", "shorted")
SEARCH_EDGES = 11  # a settling cycle and ten bits
RELEASE = 100e-9
# searches from the clock edge after 3.3 us, the wake-up done near 3.1 us
MEASURE_EDGE = 53
MEASURE_AFTER = 15e-9
BRACKET_MAX_MV = 0.1

PAIR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
OFFSET_PORT = "offset"
OFFSET_GATE = "inp_offset_gate"


def edge_time(n):
    """The n-th comparator clock edge of a deck."""
    return FIRST_EDGE + n * PERIOD


# the kick deck

def step_cycles():
    """The floating decisions that a step precedes: each change of sign."""
    return [k for k in range(1, len(SIGNS)) if SIGNS[k] != SIGNS[k - 1]]


def measured_decisions():
    """The floating decisions whose next cycle holds no step, so that their kick can be read."""
    steps = set(step_cycles())
    return [k for k in range(len(SIGNS)) if k + 1 not in steps]


def step_source(name, node, sign):
    """A pwl drive on one input's step capacitor: 0 while the differential is positive, and
    STEP_DRIVE_V of the given sign while it is negative."""
    points = [(0.0, 0.0)]
    level = 0.0
    for k in step_cycles():
        at = edge_time(DRIVEN_CYCLES + k) - STEP_BEFORE
        target = 0.0 if SIGNS[k] == "+" else sign * STEP_DRIVE_V
        points += [(at, level), (at + EDGE, target)]
        level = target
    values = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"{name} {node} 0 pwl({values})"


def kick_deck():
    """The kick deck, ready to run through signoff's header and netlist."""
    release = edge_time(DRIVEN_CYCLES) - RELEASE_BEFORE
    stop = edge_time(DRIVEN_CYCLES + len(SIGNS)) + 5e-9
    body = [
        f".options reltol={RELTOL:g}",
        "vdd supply 0 {vdd}",
        "rdd supply vdda 1",
        "* sampled level: the common mode and a positive differential",
        f"vsp inp_source 0 {0.6 + LEVEL_V / 2:.6g}",
        f"vsn inn_source 0 {0.6 - LEVEL_V / 2:.6g}",
        "* kit switches: on while sampling, then the inputs float",
        f"vsample sample 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + EDGE:.6g} 0)",
        "xswp inp_source sample inp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xswn inn_source sample inn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "* one array's capacitance on each input",
        "xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52",
        "xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52",
        f"* steps: {STEP_F * 1e15:.0f} fF on each input, driven in opposite directions",
        f"xstp inp step_p sky130_fd_pr__cap_mim_m3_1 w={STEP_SIDE_UM} l={STEP_SIDE_UM}",
        f"xstn inn step_n sky130_fd_pr__cap_mim_m3_1 w={STEP_SIDE_UM} l={STEP_SIDE_UM}",
        step_source("vstp", "step_p", -1),
        step_source("vstn", "step_n", +1),
        "* comparator clock every cycle, code 32, trim and short low",
        f"vclk clock 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        "rclk clock comp_clk 50",
        "vshort short 0 0",
        "vtrim trim 0 0",
        "vcal5 cal5 0 {vdd}",
        *[f"vcal{bit} cal{bit} 0 0" for bit in range(5)],
        "xdut inp inn comp_clk short trim dec_p dec_n cal0 cal1 cal2 cal3 cal4 cal5 vdda 0 comparator",
    ]
    body += spice.inline("benches/decision_load.spice")
    body += [
        "xload dec_p dec_n vdda 0 decision_load",
        ".control",
        f"tran 0.1n {stop:.6g}",
        "option",
        "let vin = (v(inp) - v(inn))*1e3",
    ]
    for k in range(len(SIGNS) + 1):
        at = edge_time(DRIVEN_CYCLES + k) - READ_BEFORE
        body += [f"meas tran read{k} find vin at={at:.6g}", f"echo kick_read_{k}_mv = $&read{k}"]
    for k in range(-1, len(SIGNS)):
        at = edge_time(DRIVEN_CYCLES + k) + DECISION_READ
        name = f"{k}" if k >= 0 else "m1"
        body += [f"meas tran dp{name} find v(dec_p) at={at:.6g}",
                 f"meas tran dn{name} find v(dec_n) at={at:.6g}",
                 f"let dd{name} = dp{name} - dn{name}",
                 f"echo kick_decision_{name}_v = $&dd{name}"]
    body += ["let supply = @vdd[dc]", "echo kick_supply_v = $&supply", ".endc", ".end"]
    return spice.assemble(body, "kick of the comparator on its floating inputs")


def decisions(values, supply):
    """Decisions from dec_p - dec_n: True where dec_p wins; an unresolved one is an error."""
    result = []
    for value in values:
        if abs(value) < supply / 2:
            raise ValueError(f"an unresolved decision: dec_p - dec_n = {value:.4g} V")
        result.append(value > 0)
    return result


def figures(log):
    """The kick deck's figures in mV: kick_mv, the largest change of the input difference that
    one decision leaves, and the mean signed kick after a decision that differs from the one
    before (kick_change_mv) and after one that repeats it (kick_repeat_mv)."""
    count = len(SIGNS)
    names = [f"kick_read_{k}_mv" for k in range(count + 1)]
    names += [f"kick_decision_{k}_v" for k in ["m1", *range(count)]]
    check_log(log)
    values = read_figures(log, names + ["kick_supply_v"])
    check_reltol(log)
    reads = [values[f"kick_read_{k}_mv"] for k in range(count + 1)]
    made = decisions([values[f"kick_decision_{k}_v"] for k in ["m1", *range(count)]],
                     values["kick_supply_v"])
    change, repeat, largest = [], [], 0.0
    for k in measured_decisions():
        moved = reads[k + 1] - reads[k]
        high, before = made[k + 1], made[k]
        signed = -moved if high else moved
        (change if high != before else repeat).append(signed)
        largest = max(largest, abs(moved))
    if len(change) < 2 or len(repeat) < 2:
        raise ValueError(f"{len(change)} changed and {len(repeat)} repeated decisions were read; "
                         "the steps did not make the decisions alternate and repeat")
    return {"kick_mv": largest,
            "kick_change_mv": sum(change) / len(change),
            "kick_repeat_mv": sum(repeat) / len(repeat),
            "kick_changes": len(change),
            "kick_repeats": len(repeat)}


def check_reltol(log, reltol=RELTOL):
    """The deck's reltol, as ngspice's option listing shows it after the transient."""
    found = re.findall(r"^\s*reltol\s+\(current\)\s*=\s*(\S+)", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one option listing of reltol in the log, found {len(found)}")
    if float(found[0]) != reltol:
        raise ValueError(f"the deck ran at reltol={found[0]}, not {reltol:g}")


# the comparator's netlist with an offset source on one side's gates

def logical_lines(text):
    """Netlist lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def width(tokens):
    for token in tokens:
        match = re.fullmatch(r"w=(\S+)", token, flags=re.IGNORECASE)
        if match:
            return float(match.group(1))
    raise ValueError(f"no width on {' '.join(tokens[:6])}")


def offset_netlist(text, cell="comparator", gate="inp", other="inn"):
    """The netlist with the gate of each input-pair device (nfet_01v8_lvt) on `gate` moved
    behind a voltage source, the cell's new last port OFFSET_PORT against ground in series with
    them. The other side must hold as many such devices of the same total width; devices with
    other gates (the pair's shorted dummies) keep them. Returns the netlist and the count
    moved."""
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, flags=re.IGNORECASE)]
    if len(starts) != 1:
        raise ValueError(f"expected one .subckt {cell}, found {len(starts)}")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines))
            if re.match(r"\s*\.ends\b", lines[i], flags=re.IGNORECASE)]
    if not ends:
        raise ValueError(f".subckt {cell} has no .ends")
    end = ends[0]
    body = lines[start + 1:end]
    if any(OFFSET_GATE in line.split() or OFFSET_PORT in line.split() for line in lines[start:end]):
        raise ValueError(f"{cell} already uses {OFFSET_GATE} or {OFFSET_PORT}")
    moved, matched = [], []
    for i, line in enumerate(body):
        tokens = line.split()
        if len(tokens) < 6 or tokens[0][0].lower() not in "xm" or tokens[5].lower() != PAIR_MODEL:
            continue
        if tokens[2] == gate:
            moved.append(i)
        elif tokens[2] == other:
            matched.append(i)
    if not moved:
        raise ValueError(f"no {PAIR_MODEL} device with its gate on {gate} in {cell}")
    if len(moved) != len(matched):
        raise ValueError(f"{len(moved)} {PAIR_MODEL} devices on {gate} against {len(matched)} on {other}")
    moved_width = sum(width(body[i].split()) for i in moved)
    matched_width = sum(width(body[i].split()) for i in matched)
    if abs(moved_width - matched_width) > 1e-6 * matched_width:
        raise ValueError(f"{PAIR_MODEL} width {moved_width} on {gate} against {matched_width} on {other}")
    for i in moved:
        tokens = body[i].split()
        tokens[2] = OFFSET_GATE
        body[i] = " ".join(tokens)
    header = lines[start].split("$")[0].rstrip() + f" {OFFSET_PORT}"
    source = f"eoffset {OFFSET_GATE} {gate} {OFFSET_PORT} 0 1"
    new = lines[:start] + [header, source] + body + lines[end:]
    return "\n".join(new) + "\n", len(moved)


# the trip deck

def trip_edges():
    return SEARCH_EDGES * len(SETTINGS)


def trip_deck(netlist):
    """The trip deck on the netlist at `netlist` (the comparator with its offset port)."""
    measure_start = edge_time(MEASURE_EDGE) + MEASURE_AFTER
    stop = edge_time(MEASURE_EDGE + 1 + 13 * len(SETTINGS)) + 50e-9
    dac = " + ".join(f"{2 ** bit}*v(a{bit})" for bit in range(9, -1, -1))
    body = [
        "* XSPICE devices cut trtol to 1, which costs steps everywhere: tick sets the step where it counts",
        ".option xtrtol=7",
        f".options reltol={RELTOL:g}",
        "vdd supply 0 {vdd}",
        "rdd supply vdda 1",
        "vcm cm 0 0.6",
        f"* searched level: {LSB_V * 1e6:.4g} uV a code, 512 at zero; on inp when driven, on the",
        "* offset source when shorted",
        f"blevel level 0 v = {LSB_V:.6g}*({dac} - 512)",
        "bip inp_source 0 v = 0.6 + v(level)*(1 - v(shorted_mode))",
        "rip inp_source inp 1k",
        "rin cm inn 1k",
        "boffset offset 0 v = v(level)*v(shorted_mode)",
        "* one array's capacitance on each input",
        "xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52",
        "xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52",
        "* sequencer clock, power-down, measure phase",
        f"vclk clock 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        f"vpd powerdown 0 pwl(0 {{vdd}} {RELEASE:.6g} {{vdd}} {RELEASE + EDGE:.6g} 0)",
        f"vms measure 0 pwl(0 0 {measure_start:.6g} 0 {measure_start + EDGE:.6g} {{vdd}})",
        "ain [clock powerdown dec_p dec_n measure] [d_clk d_pd d_dec_p d_dec_n d_measure] to_logic",
        "alatch [xdut.outp xdut.outn] [d_latch_p d_latch_n] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        '.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/kick_cosim.vvp"]',
        "aseq [d_latch_n d_latch_p d_measure d_dec_n d_dec_p d_pd d_clk] [d_shorted d_tick d_strobe "
        "d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_short d_trim d_comp_clk "
        "d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0 d_ready] sequencer",
        "aout [d_ready d_cal0 d_cal1 d_cal2 d_cal3 d_cal4 d_cal5 d_comp_clk d_trim d_short] "
        "[ready cal0 cal1 cal2 cal3 cal4 cal5 clock_out trim short] to_supply",
        ".model to_supply dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n",
        "acode [d_a0 d_a1 d_a2 d_a3 d_a4 d_a5 d_a6 d_a7 d_a8 d_a9 d_strobe d_shorted] "
        "[a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 strobe shorted_mode] to_unit",
        ".model to_unit dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n",
        "* tick's edges set ngspice's time step through each decision",
        "atick [d_tick] [tick] to_tick",
        ".model to_tick dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p",
        "rtick tick 0 1k",
        "rclk clock_out comp_clk 50",
        "cready ready 0 10f",
        f"xdut inp inn comp_clk short trim dec_p dec_n cal0 cal1 cal2 cal3 cal4 cal5 vdda 0 offset comparator",
    ]
    body += spice.inline("benches/decision_load.spice")
    body += [
        "xload dec_p dec_n vdda 0 decision_load",
        ".control",
        f"tran 5n {stop:.6g}",
        "option",
        "let supply = @vdd[dc]",
        "let half = supply/2",
        "let code_wave = (v(cal0) + 2*v(cal1) + 4*v(cal2) + 8*v(cal3) + 16*v(cal4) + 32*v(cal5))/supply",
        "meas tran ready_edge when v(ready)=$&half rise=1",
        "let ready_us = ready_edge*1e6",
        "echo trip_ready_us = $&ready_us",
        f"meas tran code find code_wave at={measure_start:.6g}",
        "echo trip_code = $&code",
        f"meas tran code_end find code_wave at={stop - 10e-9:.6g}",
        "echo trip_code_end = $&code_end",
        f"echo trip_measure_us = {measure_start * 1e6:.6g}",
        "echo trip_supply_v = $&supply",
        "let level_mv = v(level)*1e3",
    ]
    for n in range(1, trip_edges() + 1):
        body += [
            f"meas tran e{n} when v(comp_clk)=$&half rise={n} from={measure_start:.6g}",
            f"let at = e{n} + {DECISION_READ:.6g}",
            f"meas tran l{n} find level_mv at=$&e{n}",
            f"meas tran s{n} find v(shorted_mode) at=$&e{n}",
            f"meas tran dp{n} find v(dec_p) at=$&at",
            f"meas tran dn{n} find v(dec_n) at=$&at",
            f"let dd{n} = dp{n} - dn{n}",
            f"echo trip_level_{n}_mv = $&l{n}",
            f"echo trip_shorted_{n} = $&s{n}",
            f"echo trip_decision_{n}_v = $&dd{n}",
        ]
    body += [".endc", ".end"]
    return spice.assemble(body, "comparator trip with its inputs shorted and driven, at the calibrated code",
                          netlist=netlist)


def trip(levels, made):
    """Trip and bracket in mV from one setting's decisions: the midpoint and the distance
    between the highest level decided low and the lowest decided high."""
    lows = [level for level, high in zip(levels, made) if not high]
    highs = [level for level, high in zip(levels, made) if high]
    if not lows or not highs:
        raise ValueError("a search with no flip: every decision went one way")
    below, above = max(lows), min(highs)
    return (below + above) / 2, abs(above - below)


def trip_figures(log):
    """The trip deck's figures: the code, each trip in mV with its bracket, and their
    difference."""
    count = trip_edges()
    names = ["trip_ready_us", "trip_code", "trip_code_end", "trip_measure_us", "trip_supply_v"]
    names += [f"trip_{kind}_{n}{unit}" for n in range(1, count + 1)
              for kind, unit in (("level", "_mv"), ("shorted", ""), ("decision", "_v"))]
    check_log(log)
    values = read_figures(log, names)
    check_reltol(log)
    code = values["trip_code"]
    if abs(code - round(code)) > 0.05 or not 0 <= round(code) <= 63:
        raise ValueError(f"code {code} is not a six-bit code")
    if round(values["trip_code_end"]) != round(code):
        raise ValueError(f"the code moved from {code} to {values['trip_code_end']} during the searches")
    if not values["trip_ready_us"] < values["trip_measure_us"]:
        raise ValueError(f"ready at {values['trip_ready_us']} us, after the searches began")
    made = decisions([values[f"trip_decision_{n}_v"] for n in range(1, count + 1)], values["trip_supply_v"])
    groups = {setting: ([], []) for setting in set(SETTINGS)}
    for n in range(1, count + 1):
        setting = SETTINGS[(n - 1) // SEARCH_EDGES]
        shorted = values[f"trip_shorted_{n}"]
        if abs(shorted - (setting == "shorted")) > 0.01:
            raise ValueError(f"edge {n} of the {setting} search found the shorted flag at {shorted}")
        groups[setting][0].append(values[f"trip_level_{n}_mv"])
        groups[setting][1].append(made[n - 1])
    driven, driven_bracket = trip(*groups["driven"])
    shorted, shorted_bracket = trip(*groups["shorted"])
    bracket = max(driven_bracket, shorted_bracket)
    if bracket > BRACKET_MAX_MV:
        raise ValueError(f"a trip bracket of {bracket:.4g} mV, over {BRACKET_MAX_MV} mV")
    return {"code": round(code),
            "trip_driven_mv": driven,
            "trip_shorted_mv": shorted,
            "trip_difference_mv": abs(shorted - driven),
            "trip_bracket_mv": bracket}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not netlist:
        sys.exit("SIGNOFF_DIR and SIGNOFF_NETLIST must be set: run this through signoff")
    try:
        with open(netlist) as handle:
            rewritten, moved = offset_netlist(handle.read())
        trip_folder = os.path.join(folder, "trip")
        os.makedirs(trip_folder, exist_ok=True)
        offset_path = os.path.join(trip_folder, "comparator_offset.spice")
        with open(offset_path, "w") as handle:
            handle.write(rewritten)
        logs = spice.run_decks({"kick": kick_deck(), "trip": trip_deck(offset_path)}, folder)
        kick = figures(logs["kick"])
        trips = trip_figures(logs["trip"])
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"kick: {error}")
    print(f"moved_gates = {moved}")
    for name, value in {**kick, **trips}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
