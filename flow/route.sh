#!/bin/sh
# usage: flow/route.sh WORK, from the project root: the kit's OpenROAD flow (sky130hd) on
# rtl/sequencer.sv, all of its output under WORK; prints the worst setup and hold slack over
# both corners and the routing DRC and antenna violations
set -eu
[ $# -eq 1 ] || { echo "usage: $0 WORK" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Corners: the kit's Liberty spans 1.60 to 1.95 V and -40 to 100 C, inside which the converter's
# 1.62 to 1.98 V and -40 to 125 C mostly lie. Temperature inversion makes the cold views the
# extremes here: on the routed netlist ss at 1.60 V, -40 C gave 14.0 ns of setup slack against
# 14.3 at 100 C (the flip-flops are slower cold), and ff at 1.95 V, -40 C 0.13 ns of hold slack
# against 0.15 at 100 C. The 5% early derate stands for the 30 mV from 1.95 to 1.98 V.
cat > "$work/config.mk" <<EOF
export DESIGN_NAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/sequencer.sv
export SDC_FILE = $work/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
export CORNERS = slow fast
export SLOW_LIB_FILES = $lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export CORE_UTILIZATION = 40
export HOLD_SLACK_MARGIN = 0.1
# one thread: the CI budget counts core-minutes
export NUM_CORES = 1
EOF

cat > "$work/sequencer.sdc" <<'EOF'
# 16 MHz, 5% on every cell and net delay, early and late
create_clock -name clk -period 62.5 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# the comparator decides within 10 ns of comp_clk, which follows the clock edge by up to 6 ns
# at the slow corner; falling-edge registers take the decision
set_input_delay -clock clk -max 16.0 [get_ports {dec_p dec_n}]
set_input_delay -clock clk -min 0.0 [get_ports {dec_p dec_n}]
set_input_transition 1.0 [all_inputs]
# pd is asynchronous: it stops the clock and resets the registers through a synchroniser
set_false_path -from [get_ports pd]
# the analog blocks take every output within 10 ns of its edge, as 10 fF
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]
EOF

# the tools' own files go under WORK, so that an empty HOME serves
mkdir -p "$work/home"
HOME=$work/home make -C "$FLOW_HOME" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; echo "flow failed; see $work/flow.log" >&2; exit 1; }

# figures from the flow's reports: the final timing metrics over both corners, and the detailed
# router's DRC and antenna counts after its last repair, which must agree with its DRC report
logs=$work/logs/sky130hd/sequencer/base
python3 - "$logs/6_report.json" "$logs/5_2_route.json" "$work/reports/sky130hd/sequencer/base/5_route_drc.rpt" <<'EOF'
import json, sys
final, route = (json.load(open(path)) for path in sys.argv[1:3])
drc = int(route["detailedroute__route__drc_errors"])
reported = sum(1 for line in open(sys.argv[3]) if line.startswith("violation type:"))
if reported != drc:
    sys.exit(f"the DRC report lists {reported} violations, the router's metric {drc}")
antenna = int(route["detailedroute__antenna__violating__nets"])
print(f"setup_slack_ns = {float(final['finish__timing__setup__ws']):.3f}")
print(f"hold_slack_ns = {float(final['finish__timing__hold__ws']):.3f}")
print(f"violations = {drc + antenna}")
EOF
