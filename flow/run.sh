#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   OpenROAD flow and power report of the SAR logic
# ----------------------------------------------------------------------------
set -eu

ROOT="$(cd "$(dirname "$0")/.." && pwd)"
DESIGN="$ROOT/flow/sar_logic"
WORK="$ROOT/build/flow/sar_logic"
RESULTS="$WORK/results/ihp-sg13g2/sar_logic/base"
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${IVERILOG:=iverilog}"
: "${VVP:=vvp}"
export FLOW_HOME

# The stock makefile does not track config.mk, so every run starts clean.
rm -rf "$WORK"
mkdir -p "$WORK"

# ============================================================================
# Flow
# ============================================================================

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$DESIGN/config.mk" \
  WORK_HOME="$WORK" \
  OPENROAD_EXE="$(command -v openroad)" \
  OPENSTA_EXE="$(command -v sta)" \
  YOSYS_EXE="$(command -v yosys)" \
  NUM_CORES=2 \
  finish

# ============================================================================
# Activity at 1 MS/s
# ============================================================================

"$IVERILOG" -g2012 -s activity_tb -o "$WORK/activity_tb.vvp" \
  "$ROOT/rtl/sar_logic.sv" "$DESIGN/activity_tb.sv"
"$VVP" -n "$WORK/activity_tb.vvp" +vcd="$WORK/activity.vcd"

# ============================================================================
# Power at typical
# ============================================================================

FLOW_RESULTS="$RESULTS" \
FLOW_SDC="$DESIGN/constraint.sdc" \
FLOW_VCD="$WORK/activity.vcd" \
FLOW_POWER_REPORT="$WORK/power.rpt.partial" \
  openroad -exit -no_init -threads 1 "$DESIGN/power.tcl" > "$WORK/power.log" 2>&1 ||
  { tail -20 "$WORK/power.log" >&2; exit 1; }

grep '^Total' "$WORK/power.rpt.partial"
mv "$WORK/power.rpt.partial" "$WORK/power.rpt"
