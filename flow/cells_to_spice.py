import argparse
import os
import re
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
supply = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

identifier = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*)"
net_pattern = re.compile(r"\s*(" + identifier + r")\s*(?:\[\s*(\d+)\s*\])?\s*$")


class NetlistError(Exception):
    pass


def kit_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no subcircuits in {path}")
    return pins


def bit_name(name, index):
    name = name.strip().lstrip("\\")
    return name if index is None else f"{name}[{index}]"


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


def port_name(name, bit):
    return name if bit is None else f"{name}{bit}"


def parse_verilog(path, top):
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    body = re.search(r"\bmodule\s+" + re.escape(top) + r"\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not body:
        raise NetlistError(f"module {top} not found in {path}")
    order = [port.strip().lstrip("\\") for port in body.group(1).split(",") if port.strip()]
    statements = [s.strip() for s in body.group(2).split(";") if s.strip()]
    ranges = {}
    aliases = []
    instances = []
    for statement in statements:
        keyword = statement.split(None, 1)[0]
        if keyword in ("input", "output", "inout", "wire"):
            match = re.match(r"(?:input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(" + identifier + r")\s*$",
                             statement + " ")
            if not match:
                raise NetlistError(f"cannot read declaration: {statement}")
            name = match.group(3).strip().lstrip("\\")
            bits = None
            if match.group(1) is not None:
                high, low = int(match.group(1)), int(match.group(2))
                bits = list(range(min(high, low), max(high, low) + 1))
            if keyword != "wire":
                ranges[name] = bits
        elif keyword == "assign":
            match = re.match(r"assign\s+(.*?)\s*=\s*(.*)$", statement, re.S)
            left, right = (net_pattern.match(side + " ") for side in match.groups())
            if not (left and right):
                raise NetlistError(f"cannot read bit assignment: {statement}")
            aliases.append((bit_name(left.group(1), left.group(2)), bit_name(right.group(1), right.group(2))))
        else:
            match = re.match(r"(\S+)\s+(" + identifier + r")\s*\((.*)\)\s*$", statement + " ", re.S)
            if not match:
                raise NetlistError(f"cannot read statement: {statement}")
            connections = {}
            for pin, expression in re.findall(r"\.(\w+)\s*\(([^()]*)\)", match.group(3)):
                if not expression.strip():
                    continue
                net = net_pattern.match(expression + " ")
                if not net:
                    raise NetlistError(f"cannot read connection .{pin}({expression}) on {match.group(2)}")
                connections[pin] = bit_name(net.group(1), net.group(2))
            instances.append((match.group(1), match.group(2).strip().lstrip("\\"), connections))
    missing = [name for name in order if name not in ranges]
    if missing:
        raise NetlistError(f"ports without a direction: {' '.join(missing)}")

    # bits low first, named without brackets: cal0 ... cal5
    ports = []
    for name in order:
        bits = ranges[name]
        ports += [(name, port_name(name, None))] if bits is None else \
                 [(f"{name}[{bit}]", port_name(name, bit)) for bit in bits]
    return ports, aliases, instances


def netlist(verilog, top, subckt, pins):
    ports, aliases, instances = parse_verilog(verilog, top)
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    port_set = {net for net, _ in ports}
    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in port_set and b in port_set:
            raise NetlistError(f"ports {a} and {b} are shorted; buffer them in synthesis")
        if b in port_set:
            a, b = b, a
        parent[b] = a

    names = {}

    def node(net, name=None):
        name = name or spice_name(net)
        if names.setdefault(name, net) != net:
            raise NetlistError(f"nets {net} and {names[name]} share the spice name {name}")
        return name

    for net, name in ports:
        node(net, name)
    for name in supply.values():
        node(name)
    port_nodes = dict(ports)

    lines = [f"* {top} mapped to sky130_fd_sc_hd, {len(instances)} cells",
             f".subckt {subckt} " + " ".join(name for _, name in ports) + " vddd vss"]
    for cell, name, connections in instances:
        if cell not in pins:
            raise NetlistError(f"{cell} has no transistor netlist in the kit")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {' '.join(sorted(unknown))}")
        nodes = []
        for pin in pins[cell]:
            if pin in supply:
                nodes.append(supply[pin])
            elif pin in connections:
                net = find(connections[pin])
                nodes.append(port_nodes.get(net) or node(net))
            else:
                nodes.append(node(f"open_{name}_{pin}"))
        lines.append(f"x{spice_name(name)} " + " ".join(nodes) + f" {cell}")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def write_junctions(source, output, extent):
    # the kit cells give no junction geometry; take a plain diffusion strip each side
    device = re.compile(r"^(X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\w*fet\w*\s+.*?)\s*$", re.I)
    width = re.compile(r"\bw=([0-9.e+-]+)(u?)", re.I)
    with open(source) as handle, open(output, "w") as out:
        for line in handle:
            match = device.match(line)
            if match and " as=" not in line.lower():
                value = width.search(line)
                micrometre = float(value.group(1)) * (1e-6 if value.group(2) else 1.0)
                area = micrometre * extent
                perimeter = 2 * (micrometre + extent)
                line = f"{match.group(1)} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}\n"
            out.write(line)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog", nargs="?", default=os.path.join(root, "build/sequencer/sequencer_syn.v"))
    parser.add_argument("output", nargs="?", default=os.path.join(root, "build/sequencer/sequencer.spice"))
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--subckt", default="sequencer")
    parser.add_argument("--kit", default=kit)
    parser.add_argument("--junctions", help="also write the kit cells with junction geometry here")
    parser.add_argument("--extent", type=float, default=0.29, help="diffusion extent in um")
    arguments = parser.parse_args(argv)
    try:
        text = netlist(arguments.verilog, arguments.top, arguments.subckt, kit_pins(arguments.kit))
        with open(arguments.output, "w") as handle:
            handle.write(text)
        if arguments.junctions:
            write_junctions(arguments.kit, arguments.junctions, arguments.extent)
    except (OSError, NetlistError) as error:
        print(f"cells_to_spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
