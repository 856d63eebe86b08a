#!/usr/bin/env bash
# the sequencer through the stock ORFS flow for ihp-sg13g2, routed, then slack at the slow and fast corners;
# the work folder is build/flow unless given, and it is cleared first
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
export HONBIT_ROOT=$root
export RESULTS_DIR=$work/results/ihp-sg13g2/honbit_seq/base
export REPORTS_DIR=$work/reports/ihp-sg13g2/honbit_seq/base
export SLOW_LIB_FILES=$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES=$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

[ -s "$root/build/seq/honbit_seq.v" ] || { echo "no synthesised netlist: run make seq" >&2; exit 1; }
case $work in / | "$root" | "$root"/build) echo "work folder $work would clear more than the flow" >&2; exit 1;; esac
rm -rf "$work"
mkdir -p "$work"

run() {
  if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-1}" \
      finish >"$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    return 1
  fi
  openroad -no_init -no_splash -exit "$root/flow/report.tcl" >"$work/report.log" 2>&1
}

TIMEFORMAT='flow CPU time: %U s user, %S s system'
time run
grep -E '^[a-z_]+ = ' "$work/report.log"
grep -q '^hold_slack_fast_ns = ' "$work/report.log"
