import sys

weights = 9
unit = "sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5"
minimum = 0.42

# a narrow pfet loses much of its drive, so the pull-up never goes below 1 um

# widths of the weight-8 driver; each lower weight halves them down to the minimum
pull_down_top = 4.0
pull_up_top = 56.0
# the driver_settling bench's figure for these widths, with the receivers below
settling = "4.41 ns after the logic edge at ss_cold (signoff sim benches/crossings.toml driver_settling --corner ss_cold)"

# receivers: the only gates on the sequencer's lines. A line is high at vddd, which may lie
# 0.36 V under vdda (each anywhere in 1.62 to 1.98 V), so a receiver's pfet then has its gate
# 0.36 V under its source. At ff_hot a w=0.84 pfet so conducts 4.9 uA at l=0.15, 0.41 uA as the
# hvt flavour and 4.7 nA at l=0.35, which leaks 0.015 nA with its gate at its source (signoff
# sim benches/crossings.toml receiver_leakage --corner ff_hot): the receivers' pfets are l=0.35,
# four times the nfet's width for the drive that the longer channel takes away
receiver_length = 0.35
receiver_ratio = 4.0


def width(top, k, least=minimum):
    return max(least, round(top * 2 ** (k - weights + 1), 2))


def mos(name, drain, gate, source, body, kind, w, note, l=0.15):
    area = round(0.29 * w, 4)
    perimeter = round(2 * w + 0.58, 4)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={w} l={l} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter} $ {note}")


def gate(*devices):
    """Gate area in um2 of (width, length) pairs: a stage's input capacitance."""
    return sum(w * l for w, l in devices)


def weight(k):
    n = width(pull_down_top, k)
    p = width(pull_up_top, k, 1.0)
    lead_n = max(minimum, round((n + p) / 16, 2))
    lead_p = max(minimum, round(2 * lead_n, 2))
    first_n = max(minimum, round(lead_n / 4, 2))
    first_p = max(minimum, round(2 * first_n, 2))
    dn_receiver_p = round(receiver_ratio * first_n, 2)
    up_receiver_n = minimum
    up_receiver_p = round(max(2 * minimum, receiver_ratio * up_receiver_n), 2)
    mid_p = round(2.4 * first_p, 2)
    lead_p_long = round(1.2 * lead_p, 2)
    # fan-outs as gate area driven over gate area of the driving stage
    output = gate((n, 0.15), (p, 0.15))
    lead = gate((lead_n, 0.15), (lead_p_long, 0.18))
    mid = gate((first_n, 0.15), (mid_p, receiver_length))
    dn_receiver = gate((first_n, 0.15), (dn_receiver_p, receiver_length))
    up_receiver = gate((up_receiver_n, 0.15), (up_receiver_p, receiver_length))
    load = f"{2 ** k} half-units"
    lines = [f"* weight {k}, {2 ** k} half-units a half"]
    # dn passes a receiver and a lead stage, so bottom{k}r stays not dn{k}; up passes a
    # receiver and two stages more, so bottom{k}s stays up{k}
    first_reason = "minimum" if first_n == minimum else "near minimum"
    lines.append(mos(f"xdb{k}an", f"dn{k}_bar", f"dn{k}", "vss", "vss", "nfet", first_n,
                     f"receiver of the logic line: {first_reason}, "
                     f"fan-out {lead / dn_receiver:.1f} into the lead stage"))
    lines.append(mos(f"xdb{k}ap", f"dn{k}_bar", f"dn{k}", "vdda", "vdda", "pfet", dn_receiver_p,
                     "receiver: l=0.35 holds it off with its gate at vddd 0.36 V under vdda, "
                     f"{receiver_ratio:g} times the nfet for the drive of the long channel",
                     l=receiver_length))
    lines.append(mos(f"xdb{k}bn", f"dn{k}_buf", f"dn{k}_bar", "vss", "vss", "nfet", lead_n,
                     f"a sixteenth of the output stage's width, at least the minimum; fan-out {output / lead:.1f} into it"))
    lines.append(mos(f"xdb{k}bp", f"dn{k}_buf", f"dn{k}_bar", "vdda", "vdda", "pfet", lead_p_long,
                     "off in power-down, when dn is low: l=0.18 against 5 uA of leakage over both "
                     "arrays at ff 125 C, a fifth wider for the drive; vdda-level, so its high holds the vref pfet off",
                     l=0.18))
    lines.append(mos(f"xdn{k}n", f"bottom{k}r", f"dn{k}_buf", "vss", "vss", "nfet", n,
                     f"{load}; halves with the load"))
    lines.append(mos(f"xdn{k}p", f"bottom{k}r", f"dn{k}_buf", "vref", "vref", "pfet", p,
                     f"{load}; only 1.2 V of gate drive, so it sets the settling"
                     + (f": weight {k} within 1.17 mV {settling}" if k == weights - 1 else "")
                     + "; well on vref"))
    lines.append(mos(f"xur{k}n", f"up{k}_rx", f"up{k}", "vss", "vss", "nfet", up_receiver_n,
                     f"receiver of the logic line, least width, fan-out {mid / up_receiver:.1f} into the next stage"))
    lines.append(mos(f"xur{k}p", f"up{k}_rx", f"up{k}", "vdda", "vdda", "pfet", up_receiver_p,
                     "receiver: l=0.35, as the dn receiver", l=receiver_length))
    lines.append(mos(f"xum{k}n", f"up{k}_mid", f"up{k}_rx", "vss", "vss", "nfet", first_n,
                     f"as the dn receiver's nfet, fan-out {lead / mid:.1f} into the up lead"))
    lines.append(mos(f"xum{k}p", f"up{k}_mid", f"up{k}_rx", "vdda", "vdda", "pfet", mid_p,
                     "off in power-down, when up is low: l=0.35, since with these at l=0.18 the macro drew "
                     "0.46 uA from vdda in power-down at ff_hot, 0.25 uA at l=0.35 (powerdown_apart bench, "
                     "both supplies at 1.98 V); twice the l=0.18 width for the drive", l=receiver_length))
    lines.append(mos(f"xup{k}n", f"up{k}_bar", f"up{k}_mid", "vss", "vss", "nfet", lead_n,
                     f"as the dn lead, fan-out {output / lead:.1f} into the output stage"))
    lines.append(mos(f"xup{k}p", f"up{k}_bar", f"up{k}_mid", "vdda", "vdda", "pfet", lead_p_long,
                     "off while up is high: l=0.18 against leakage, as the dn lead", l=0.18))
    lines.append(mos(f"xus{k}n", f"bottom{k}s", f"up{k}_bar", "vss", "vss", "nfet", n,
                     "same as the vref half"))
    lines.append(mos(f"xus{k}p", f"bottom{k}s", f"up{k}_bar", "vref", "vref", "pfet", p,
                     "same as the vref half; gate at vdda holds it off"))
    for i in range(2 ** k):
        lines.append(f"xc{k}r{i} top bottom{k}r {unit}")
    for i in range(2 ** k):
        lines.append(f"xc{k}s{i} top bottom{k}s {unit}")
    return lines


def netlist():
    ports = " ".join([f"dn{k}" for k in range(weights)] + [f"up{k}" for k in range(weights)])
    lines = [
        "* generated by scripts/gen_cdac.py; do not edit by hand",
        "* bhasar cdac, one side: 1024 half-units of 1.5 um x 1.5 um, nine split weights and a dummy",
        "",
        f".subckt cdac top vref vss vdda {ports}",
        "",
        "* top plate on c0, the capm plate: the met3 plate c1 lies between it and the substrate,",
        "* so c1 carries the plate parasitic, which then loads a driver instead of the top plate",
        "",
        "* dummy, bottom plates tied directly: they never switch, so a driver would add only leakage",
        "xdummyr top vref " + unit,
        "xdummys top vss " + unit,
    ]
    for k in range(weights):
        lines.append("")
        lines.extend(weight(k))
    lines.append("")
    lines.append(".ends cdac")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gen_cdac.py OUTPUT")
    with open(sys.argv[1], "w") as output:
        output.write(netlist())
