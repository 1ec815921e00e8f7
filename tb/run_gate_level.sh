#!/bin/sh
# usage: tb/run_gate_level.sh FLOW [WORK], from the project root: the sequencer bench on the
# routed netlist that flow/route.sh left in FLOW, with its extracted delays at the slow corner
set -u
[ $# -ge 1 ] || { echo "usage: $0 FLOW [WORK]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
results=$(cd "$1" && pwd)/results/sky130hd/sequencer/base
work=${2:-$root/build/gate_level}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
mkdir -p "$work" || exit 2
work=$(cd "$work" && pwd)

# delays of the routed cells and wires at the flow's slow corner (ss, 1.60 V, -40 C), from its
# extraction
cat > "$work/sdf.tcl" <<EOF
read_liberty $kit/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_verilog $results/6_final.v
link_design sequencer
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
write_sdf -divider . -include_typ -digits 4 $work/routed.sdf
EOF
sta -no_init -no_splash -exit "$work/sdf.tcl" > "$work/sdf.log" 2>&1 || { echo "sta failed; see $work/sdf.log"; exit 2; }

# Icarus's SDF reader takes no escaped names: netlist and SDF both get plain ones
python3 - "$results/6_final.v" "$work/routed.sdf" "$work/netlist.v" "$work/plain.sdf" <<'EOF' || exit 2
import re, sys
netlist, sdf, netlist_out, sdf_out = sys.argv[1:]
def plain(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("\\", ""))
text = open(netlist).read()
names = set(re.findall(r"\\(\S+)", text))
if len({plain(name) for name in names}) != len(names):
    sys.exit("plain names collide")
open(netlist_out, "w").write(re.sub(r"\\(\S+)", lambda m: plain(m.group(1)), text))
def path(match):
    parts = re.split(r"(?<!\\)\.", match.group(0))
    return ".".join(plain(part) if "\\" in part else part for part in parts)
text = re.sub(r"(?:\\.|[^\s()\\])*\\(?:\\.|[^\s()\\])*", path, open(sdf).read())
# the header's operating conditions carry no typical value, which Icarus reports as an error
open(sdf_out, "w").write(re.sub(r"\n *\((VOLTAGE|PROCESS|TEMPERATURE) [^)]*\)", "", text))
EOF
cat > "$work/annotate.sv" <<EOF
module annotate;
    initial \$sdf_annotate("$work/plain.sdf", sequencer_tb.dut);
endmodule
EOF

# The bench's windows: at the slow corner the outputs follow their clock edge by 3.3 to 5.9 ns,
# and those of one edge lie within 1.8 ns of each other, so edges coincide within 8 ns and
# outputs are read 10 ns after they change, a third of the half cycle; every check stays.
iverilog -g2012 -gspecify -ginterconnect -o "$work/gate_level.vvp" -s sequencer_tb -s annotate \
    -Psequencer_tb.SLACK=8.0 -Psequencer_tb.SETTLE=10.0 \
    "$kit/verilog/primitives.v" "$kit/verilog/sky130_fd_sc_hd.v" "$work/netlist.v" \
    "$root/tb/sequencer_tb.sv" "$work/annotate.sv" > "$work/compile.log" 2>&1 \
    || { grep -v warning "$work/compile.log"; exit 2; }
vvp -n "$work/gate_level.vvp" > "$work/gate_level.log" 2>&1
status=$?
# an instance or delay that the annotation missed leaves the netlist partly without delays
if grep -q "SDF ERROR" "$work/gate_level.log"; then
    grep "SDF ERROR" "$work/gate_level.log" | head -n 5
    exit 2
fi
grep -v '\$finish called\|^SDF \(WARNING\|ERROR\)' "$work/gate_level.log"
tail -n 3 "$work/gate_level.log" | grep -q '^failures = [0-9]*$' || { echo "bench did not complete (vvp status $status)"; exit 2; }
exit 0
