#!/bin/bash
# Reset test on the RTL and on the synthesised netlist, with the kit's functional cell models
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/reset}")
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

# The netlist must come from the RTL as it stands
make -s -C "$root" rtl > "$work/make_rtl.log" 2>&1 || {
  cat "$work/make_rtl.log" >&2
  echo "run_reset.sh: make rtl failed" >&2
  exit 1
}

total=0
for design in rtl netlist; do
  case $design in
    rtl) source=$root/rtl/sequencer.sv ;;
    netlist) source=$root/build/rtl/sequencer.v ;;
  esac
  log=$work/reset_$design.log
  iverilog -g2012 -DFUNCTIONAL -s sequencer_reset_tb -o "$work/reset_$design.vvp" \
    "$root/rtl/sequencer_reset_tb.sv" "$source" \
    -l "$cells/primitives.v" -l "$cells/sky130_fd_sc_hd.v" 2> "$work/iverilog_$design.log" || {
    cat "$work/iverilog_$design.log" >&2
    echo "run_reset.sh: Icarus failed to compile the $design" >&2
    exit 1
  }
  vvp -n "$work/reset_$design.vvp" > "$log" || {
    tail -5 "$log" >&2
    echo "run_reset.sh: the $design simulation failed" >&2
    exit 1
  }
  sed -n "s/^unknown at/$design: unknown at/p" "$log"
  count=$(sed -n 's/^unknown outputs = \([0-9][0-9]*\)$/\1/p' "$log")
  if [ "$(printf '%s\n' "$count" | grep -c .)" -ne 1 ]; then
    echo "run_reset.sh: no single count of unknown outputs in $log" >&2
    exit 1
  fi
  total=$((total + count))
done
echo "unknown_outputs = $total"
