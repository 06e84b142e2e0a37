#!/bin/bash
# Sequencer through the stock OpenROAD flow, then its route and slack figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# A fresh WORK_HOME each time, because the stock Makefile would reuse stale results.
# The flow runs from the work folder, because some steps write scratch files where they start.
rm -rf "$work/orfs"
mkdir -p "$work"
cd "$work"
log=$work/flow.log
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/rtl/flow/config.mk" WORK_HOME="$work/orfs" \
     SEQUENCER_ROOT="$root" NUM_CORES=1 finish > "$log" 2>&1; then
  tail -20 "$log" >&2
  echo "flow.sh: the flow failed, see $log" >&2
  exit 1
fi

exec python3 "$root/rtl/flow/figures.py" "$root" "$work"
