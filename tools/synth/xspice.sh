#!/usr/bin/env bash
# Builds the XSPICE view of the Gurtick ctrl: rtl/gurtick_ctrl.sv synthesised by Yosys to its generic
# gates (AND, NAND, OR, NOR, XOR, XNOR, NOT, BUF) and flops with async active-low reset or set, then
# written as ngspice's own event-driven digital primitives (tools/synth/json2xspice.py), which
# ngspice simulates natively (no co-simulation process). Writes under OUT (default build/logic):
#   gurtick_ctrl_xs.json       the generic-gate design (Yosys write_json)
#   gurtick_ctrl_xs.log        Yosys log
#   gurtick_ctrl_xspice.spice  subcircuit gurtick_ctrl, same name and ports as gurtick_ctrl.spice
# The input loads (cparasitic) come from the kit-cell mapping OUT/gurtick_ctrl.json, so run
# tools/synth/synth.sh first. The clock gate sg13g2_lgcp_1, instantiated in the RTL, stays a
# blackbox here and becomes a latch and an AND gate in the converter.
# Usage, from the project root: bash tools/synth/xspice.sh [OUT]
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
OUT="${1:-build/logic}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
CELLS="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIB="$CELLS/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SPICE="$CELLS/spice/sg13g2_stdcell.spice"
for f in "$LIB" "$KIT_SPICE"; do
  [ -f "$f" ] || { echo "xspice.sh: missing $f" >&2; exit 1; }
done
for t in yosys python3; do
  command -v "$t" >/dev/null || { echo "xspice.sh: $t not found" >&2; exit 1; }
done

cd "$ROOT"
[ -f "$OUT/gurtick_ctrl.json" ] || {
  echo "xspice.sh: $OUT/gurtick_ctrl.json missing (run tools/synth/synth.sh $OUT first)" >&2; exit 1; }
export TMPDIR=/tmp

TOP=gurtick_ctrl
CTRL_PORTS="CLK RST_N START FIRED PASS PASSED COUNT TRIM CODE_WR RST CLR DONE OVF ERR LOAD TRIM_OK TRIM_ERR TSEL TRIAL"

# read_liberty -lib makes the kit cells (the clock gate) blackboxes. Flops are legalised to
# positive-edge flops with async active-low reset or set (the RTL's RST_N) or none; abc maps the
# rest to 2-input gates without MUX (XSPICE has no mux primitive).
yosys -q -l "$OUT/${TOP}_xs.log" -p "
  read_liberty -lib $LIB
  read_slang rtl/$TOP.sv --top $TOP
  hierarchy -check -top $TOP
  synth -top $TOP -flatten
  dfflegalize -cell \$_DFF_PN0_ 01 -cell \$_DFF_PN1_ 01 -cell \$_DFF_P_ 01
  abc -g AND,NAND,OR,NOR,XOR,XNOR
  opt_clean -purge
  setundef -zero
  opt_clean -purge
  check -assert
  tee -q -o $OUT/${TOP}_xs.stat.txt stat
  write_json $OUT/${TOP}_xs.json
"
python3 tools/synth/json2xspice.py "$OUT/${TOP}_xs.json" "$TOP" --ports "$CTRL_PORTS" \
  --load-json "$OUT/$TOP.json" --liberty "$LIB" --kit-spice "$KIT_SPICE" \
  -o "$OUT/${TOP}_xspice.spice"
echo "xspice.sh: $OUT/${TOP}_xspice.spice written ($(grep -c '^a' "$OUT/${TOP}_xspice.spice") XSPICE instances)"
