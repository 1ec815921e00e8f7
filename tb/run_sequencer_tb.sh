#!/bin/sh
# usage: tb/run_sequencer_tb.sh [work folder], from the project root: the self-checking bench
# on the RTL, then on the routed netlist with the slow corner's delays (the sequencer routed
# again by flow/route.sh, since benches share no results, then tb/run_gate_level.sh); prints
# each run's counts under its own name and the sum of their failures as failures
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/sequencer_tb}
mkdir -p "$work" || exit 2
work=$(cd "$work" && pwd)

# the bench prints its counts last; without them a run did not complete
counts() {
    tail -n 3 "$1" | grep -q '^failures = [0-9]*$' || { echo "$2 bench did not complete"; exit 2; }
    grep '^\(checks\|failures\) = ' "$1" | sed "s/^/$2_/"
}

iverilog -g2012 -o "$work/sequencer_tb.vvp" "$root/rtl/sequencer.sv" "$root/tb/sequencer_tb.sv" || exit 2
vvp -n "$work/sequencer_tb.vvp" > "$work/sequencer_tb.log" 2>&1
grep -v '\$finish called\|^\(checks\|failures\) = ' "$work/sequencer_tb.log"
counts "$work/sequencer_tb.log" rtl

sh "$root/flow/route.sh" "$work/flow" > "$work/route.log" 2>&1 || { tail -n 20 "$work/route.log"; echo "routing failed"; exit 2; }
sh "$root/tb/run_gate_level.sh" "$work/flow" "$work/gate_level" > "$work/gate_level.out" 2>&1 \
    || { tail -n 20 "$work/gate_level.out"; echo "gate-level bench failed to run"; exit 2; }
grep '^FAIL' "$work/gate_level.out" | sed 's/^/gate_level: /'
counts "$work/gate_level/gate_level.log" gate_level

rtl=$(sed -n 's/^failures = //p' "$work/sequencer_tb.log")
gate=$(sed -n 's/^failures = //p' "$work/gate_level/gate_level.log")
echo "failures = $((rtl + gate))"
exit 0
