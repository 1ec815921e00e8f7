#!/bin/sh
# usage: tb/run_sequencer_tb.sh [work folder], from the project root
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/sequencer_tb}
mkdir -p "$work" || exit 2
iverilog -g2012 -o "$work/sequencer_tb.vvp" "$root/rtl/sequencer.sv" "$root/tb/sequencer_tb.sv" || exit 2
vvp -n "$work/sequencer_tb.vvp" > "$work/sequencer_tb.log" 2>&1
status=$?
grep -v '\$finish called' "$work/sequencer_tb.log"
# the bench prints the count itself; without it the run did not complete
tail -n 3 "$work/sequencer_tb.log" | grep -q '^failures = [0-9]*$' || { echo "bench did not complete (vvp status $status)"; exit 2; }
exit 0
