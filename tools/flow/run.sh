#!/usr/bin/env bash
# Runs the Gurtick logic (rtl/, top gurtick_logic) through the kit's stock OpenROAD flow (ORFS,
# platform ihp-sg13g2, tools/flow/config.mk and constraint.sdc) to a routed and finished layout,
# then times the routed design at the slow and at the fast corner, one corner loaded at a time
# (tools/flow/report.tcl). Everything goes under WORK (default build/flow), emptied first:
#   flow.log                        the flow's make output
#   results|logs|reports|objects/   the flow's own folders (6_final.odb, 6_final.gds, 1_2_yosys.v)
#   timing_slow.log, timing_fast.log, 6_final_slow.spef, 6_final_fast.spef
# Exits non-zero if the flow or a timing run fails. benches/flow/run.py reads the figures.
# Usage, from the project root: bash tools/flow/run.sh [WORK]
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
WORK="$(mkdir -p "${1:-$ROOT/build/flow}" && cd "${1:-$ROOT/build/flow}" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for t in make openroad yosys; do
  command -v "$t" >/dev/null || { echo "run.sh: $t not found" >&2; exit 1; }
done

rm -rf "$WORK"/{results,logs,reports,objects} "$WORK"/*.log "$WORK"/*.spef
export GURTICK_ROOT="$ROOT"
PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2"
RESULTS="$WORK/results/ihp-sg13g2/gurtick_logic/base"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/tools/flow/config.mk" WORK_HOME="$WORK" \
     finish > "$WORK/flow.log" 2>&1; then
  tail -n 40 "$WORK/flow.log" >&2
  echo "run.sh: the flow failed; see $WORK/flow.log" >&2
  exit 1
fi
[ -f "$RESULTS/6_final.odb" ] || { echo "run.sh: no $RESULTS/6_final.odb" >&2; exit 1; }
echo "run.sh: flow done in $(( $(date +%s) - start )) s" >&2

export GURTICK_ODB="$RESULTS/6_final.odb" GURTICK_SDC="$ROOT/tools/flow/constraint.sdc"
export GURTICK_RCX="$PLATFORM_DIR/rcx_patterns.rules"
for corner in slow fast; do
  case $corner in
    slow) lib="$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  if ! GURTICK_LIB="$lib" GURTICK_CORNER=$corner GURTICK_SPEF="$WORK/6_final_$corner.spef" openroad -exit -no_init -threads 2 \
       "$ROOT/tools/flow/report.tcl" > "$WORK/timing_$corner.log" 2>&1; then
    tail -n 20 "$WORK/timing_$corner.log" >&2
    echo "run.sh: timing at $corner failed; see $WORK/timing_$corner.log" >&2
    exit 1
  fi
done
echo "run.sh: done in $(( $(date +%s) - start )) s" >&2
