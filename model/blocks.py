"""The block simulations behind the model, each at the bench's corner: the arrays' steps on
the analog top level, the comparator's calibrated residual (the offset deck) and its noise
estimate (the noise deck), its kick on the top plates, and the whole converter's eight dc
conversions (the adc deck)."""

import math

from model import kick, spice
from model.converter import WEIGHTS, Converter, Side
from model.measure import read_figures

# the cdac deck's schedule: supplies settle, the top plates sample the common mode, then one
# half of each weight switches a clock period apart, as in a conversion; a second sequence,
# after sampling again, switches the halves that the first left
PERIOD = 62.5e-9
SAMPLE_A = (300e-9, 500e-9)
FIRST_A = 600e-9
SAMPLE_B = (1300e-9, 1500e-9)
FIRST_B = 1600e-9
# a step is read where the comparator's next decision starts, half a period after its edge
READ_AFTER = 30e-9
STOP = FIRST_B + WEIGHTS * PERIOD + 50e-9
EDGE = 1e-9

LINES = ("dn_p", "up_p", "dn_n", "up_n")


def rises_high(sequence, k):
    """Whether the first (a) or second (b) sequence's decision on weight k is high: the
    directions alternate from weight 8, so the top plates stay near each other as in a
    conversion of a small input, and the two sequences take opposite directions."""
    high_in_a = (WEIGHTS - 1 - k) % 2 == 0
    return high_in_a if sequence == "a" else not high_in_a


def edge_time(sequence, k):
    first = FIRST_A if sequence == "a" else FIRST_B
    return first + (WEIGHTS - 1 - k) * PERIOD


def line_source(line, k):
    """A pwl source for one dac line: it rises once, at its weight's edge in the sequence
    whose decision moves it (dn_p and up_n on a high decision, up_p and dn_n on a low one),
    and falls when the top plates sample again or at the end."""
    moved_by_high = line in ("dn_p", "up_n")
    sequence = "a" if rises_high("a", k) == moved_by_high else "b"
    rise = edge_time(sequence, k)
    fall = SAMPLE_B[0] if sequence == "a" else STOP + 10e-9
    return (f"v{line}{k} {line}{k} 0 pwl(0 0 {rise:.4g} 0 {rise + EDGE:.4g} {{vdd}} "
            f"{fall:.4g} {{vdd}} {fall + EDGE:.4g} 0)")


def cdac_deck():
    """The analog top level with its sequencer lines from the deck: each half's step."""
    body = [
        "* the analog top level of benches/macro.spice with its sequencer lines driven from",
        "* the deck, 1 ns edges; comparator held in reset at code 32",
        f".param release={SAMPLE_A[0]:.4g}",
    ]
    body += spice.inline("benches/macro.spice")
    body += spice.inline("benches/output_loads.spice")
    body += spice.inline("benches/decision_load.spice")
    body += [
        "xload dec_p dec_n vdda 0 decision_load",
        f"vsample sample 0 pwl(0 0 {SAMPLE_A[0]:.4g} 0 {SAMPLE_A[0] + EDGE:.4g} {{vdd}} "
        f"{SAMPLE_A[1]:.4g} {{vdd}} {SAMPLE_A[1] + EDGE:.4g} 0 "
        f"{SAMPLE_B[0]:.4g} 0 {SAMPLE_B[0] + EDGE:.4g} {{vdd}} {SAMPLE_B[1]:.4g} {{vdd}} {SAMPLE_B[1] + EDGE:.4g} 0)",
        "vshort short 0 0",
        "vtrim trim 0 0",
        "vcomp comp_clk 0 0",
        "vcal5 cal5 0 {vdd}",
    ]
    body += [f"vcal{bit} cal{bit} 0 0" for bit in range(5)]
    body += [line_source(line, k) for line in LINES for k in range(WEIGHTS)]
    body += [
        "* inputs at the common mode through the deck's 1 kohm",
        "vinp inp_source 0 0.6",
        "vinn inn_source 0 0.6",
        "rinp inp_source inp 1k",
        "rinn inn_source inn 1k",
        "* one half-unit of the kit on its own, charged to 1 V: Cu at this corner",
        "xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5",
        "vunit unit 0 pwl(0 0 100n 0 150n 1)",
        ".control",
        f"tran 1n {STOP:.4g}",
        "meas tran unit_charge integ i(vunit) from=90n to=250n",
        "let unit_ff = -unit_charge*1e15",
        "echo unit_ff = $&unit_ff",
    ]
    for sequence in ("a", "b"):
        hold = edge_time(sequence, WEIGHTS - 1) - 5e-9
        body += [f"meas tran vref_{sequence} find v(xbhasar.vref_spine) at={hold:.4g}",
                 f"echo vref_{sequence}_v = $&vref_{sequence}"]
        previous = {"p": None, "n": None}
        for k in range(WEIGHTS - 1, -1, -1):
            read = edge_time(sequence, k) + READ_AFTER
            for side in ("p", "n"):
                name = f"top_{side}_{sequence}{k}"
                body.append(f"meas tran {name} find v(xbhasar.top_{side}) at={read:.4g}")
                if previous[side] is None:
                    base = f"top_{side}_{sequence}_hold"
                    body.append(f"meas tran {base} find v(xbhasar.top_{side}) at={hold:.4g}")
                    previous[side] = base
                step = f"step_{side}_{sequence}{k}"
                body += [f"let {step} = ({name} - {previous[side]})*1e3",
                         f"echo {step}_mv = $&{step}"]
                previous[side] = name
    body += [".endc", ".end"]
    return spice.assemble(body, "cdac steps of the analog top level, for the converter model")


def cdac_sides(log):
    """Each side's steps and capacitances from the cdac deck's log.

    A high decision on weight k moves dn_p and up_n; its sequence reads the p side falling
    by step_dn and the n side rising by step_up."""
    names = ["unit_ff", "vref_a_v", "vref_b_v"]
    names += [f"step_{side}_{sequence}{k}_mv" for side in "pn" for sequence in "ab" for k in range(WEIGHTS)]
    figures = read_figures(log, names)
    unit_f = figures["unit_ff"] * 1e-15
    if not 1e-15 < unit_f < 20e-15:
        raise ValueError(f"a half-unit of {figures['unit_ff']} fF is not a 1.5 um MIM capacitor")
    vref = (figures["vref_a_v"] + figures["vref_b_v"]) / 2
    sides = {}
    for side in "pn":
        dn, up = [], []
        for k in range(WEIGHTS):
            high = "a" if rises_high("a", k) else "b"
            low = "b" if high == "a" else "a"
            # p: a high decision lowers it (dn half), a low one raises it (up half); n the other way
            fall = figures[f"step_{side}_{high if side == 'p' else low}{k}_mv"] * 1e-3
            rise = figures[f"step_{side}_{low if side == 'p' else high}{k}_mv"] * 1e-3
            if fall >= 0 or rise <= 0:
                raise ValueError(f"side {side}, weight {k}: steps {fall} and {rise} V have the wrong sign")
            dn.append(-fall)
            up.append(rise)
        # Ctot from the charge that all eighteen halves move: vref Cu (2 x 511) / sum of steps
        total_f = vref * unit_f * 2 * (2 ** WEIGHTS - 1) / (sum(dn) + sum(up))
        sides[side] = Side(step_dn_v=tuple(dn), step_up_v=tuple(up), unit_f=unit_f, total_f=total_f)
    return sides["p"], sides["n"], vref


# the offset deck's trip searches step 62.5 uV; a wider bracket is a search that failed
TRIP_BRACKET_MV = 0.1


def comparator_figures(offset_log, noise_log):
    """The calibrated residual and the noise estimate, in volts. The residual is the trip
    search's at the calibrated code, used only once a decision either side brackets it."""
    offset = read_figures(offset_log, ["trip_mv", "residual_bracket_mv", "raw_mv", "step_mv",
                                       "search_bracket_mv"])
    for name in ("residual_bracket_mv", "search_bracket_mv"):
        if not 0 < offset[name] <= TRIP_BRACKET_MV:
            raise ValueError(f"{name} = {offset[name]}: the trip search is not bracketed "
                             f"within {TRIP_BRACKET_MV} mV")
    noise = read_figures(noise_log, ["estimate_mv"])
    if noise["estimate_mv"] <= 0:
        raise ValueError(f"noise estimate {noise['estimate_mv']} mV is not positive")
    return offset["trip_mv"] * 1e-3, noise["estimate_mv"] * 1e-3, offset


def adc_codes(log):
    """The adc deck's eight dc inputs (V) and the codes that the transistors gave."""
    names = [f"input_mv_{i}" for i in range(8)] + [f"code_{i}" for i in range(8)]
    figures = read_figures(log, names)
    inputs = [figures[f"input_mv_{i}"] * 1e-3 for i in range(8)]
    codes = [figures[f"code_{i}"] for i in range(8)]
    if any(code != int(code) or not 0 <= code <= 1023 for code in codes):
        raise ValueError(f"codes {codes} are not ten-bit codes")
    return inputs, [int(code) for code in codes]


def kicks(figures):
    """The comparator's kick after a changed and after a repeated decision, in volts, from
    the kick deck's kick_change_mv and kick_repeat_mv."""
    change, repeat = figures["kick_change_mv"], figures["kick_repeat_mv"]
    if not (math.isfinite(change) and math.isfinite(repeat)):
        raise ValueError(f"kicks of {change} and {repeat} mV are not numbers")
    return change * 1e-3, repeat * 1e-3


def converter(logs, temp_c):
    """The model from the cdac, offset, noise and kick decks' logs; also the reference and
    the offset and kick decks' figures."""
    p, n, vref = cdac_sides(logs["cdac"])
    trip_v, noise_v, offset = comparator_figures(logs["offset"], logs["noise"])
    kick_figures = kick.figures(logs["kick"])
    change_v, repeat_v = kicks(kick_figures)
    model = Converter(p=p, n=n, noise_v=noise_v, trip_v=trip_v, temp_c=temp_c,
                      kick_change_v=change_v, kick_repeat_v=repeat_v)
    return model, vref, {**offset, **kick_figures}


MODEL_BLOCKS = ("cdac", "offset", "noise", "kick")


def decks(names):
    """The block decks by name: cdac, offset, noise, kick and adc."""
    files = {"offset": "benches/offset.spice", "noise": "benches/noise.spice", "adc": "benches/adc.spice"}
    made = {"cdac": cdac_deck, "kick": kick.kick_deck}
    return {name: made[name]() if name in made else spice.deck_from_file(files[name]) for name in names}


def run_all(folder):
    """Run the model's block simulations and the adc deck together, one ngspice thread each,
    and return their logs by name; any failure is an error."""
    return spice.run_decks(decks(MODEL_BLOCKS + ("adc",)), folder)
