#!/bin/bash
# Sequencer testbench in Icarus, with the kit's functional model of the clock gate
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/tb}")
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

# FUNCTIONAL picks the kit's models without timing checks
iverilog -g2012 -DFUNCTIONAL -s sequencer_tb -o "$work/sequencer_tb.vvp" \
  "$root/rtl/sequencer_tb.sv" "$root/rtl/sequencer.sv" \
  -l "$cells/primitives.v" -l "$cells/sky130_fd_sc_hd.v" 2> "$work/iverilog.log" || {
  cat "$work/iverilog.log" >&2
  echo "run_tb.sh: Icarus failed to compile the testbench" >&2
  exit 1
}

vvp -n "$work/sequencer_tb.vvp" > "$work/sequencer_tb.log" || {
  tail -20 "$work/sequencer_tb.log" >&2
  echo "run_tb.sh: the testbench simulation failed" >&2
  exit 1
}

grep '^failure at' "$work/sequencer_tb.log" || true
count=$(grep -E '^failures = [0-9]+$' "$work/sequencer_tb.log" || true)
if [ "$(printf '%s\n' "$count" | grep -c .)" -ne 1 ]; then
  echo "run_tb.sh: no single failure count in $work/sequencer_tb.log" >&2
  exit 1
fi
echo "$count"
