#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   OpenROAD flow, power and Liberty views of the SAR logic
# ----------------------------------------------------------------------------
set -eu

ROOT="$(cd "$(dirname "$0")/.." && pwd)"
DESIGN="$ROOT/flow/sar_logic"
WORK="$ROOT/build/flow/sar_logic"
RESULTS="$WORK/results/ihp-sg13g2/sar_logic/base"
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"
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
# Liberty views at slow and fast
# ============================================================================

for corner in slow fast; do
  FLOW_ROOT="$ROOT" \
  FLOW_RESULTS="$RESULTS" \
  FLOW_SDC="$DESIGN/constraint.sdc" \
  FLOW_CORNER=$corner \
  FLOW_LIBERTY_DIR="$DESIGN" \
    openroad -exit -no_init -threads 1 "$DESIGN/timing_model.tcl" > "$WORK/timing_model_$corner.log" 2>&1 ||
    { tail -20 "$WORK/timing_model_$corner.log" >&2; exit 1; }
done

# ============================================================================
# Activity at 1 MS/s and in SLEEP
# ============================================================================

# The RTL instantiates the kit's clock gate, so the kit's cell models are
# read as well. Icarus warns of every ifnone path in them, which is noise.
KIT_VERILOG="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

for bench in activity_tb sleep_tb; do
  "$IVERILOG" -g2012 -s $bench -o "$WORK/$bench.vvp" \
    "$ROOT/rtl/sar_logic.sv" "$DESIGN/$bench.sv" \
    "$KIT_VERILOG/sg13g2_udp.v" "$KIT_VERILOG/sg13g2_stdcell.v" \
    > "$WORK/$bench.iverilog.log" 2>&1 ||
    { grep -v 'sorry: ifnone' "$WORK/$bench.iverilog.log" >&2; exit 1; }
  "$VVP" -n "$WORK/$bench.vvp" +vcd="$WORK/$bench.vcd"
done

# ============================================================================
# Power at typical
# ============================================================================

power_report() {
  bench=$1
  report=$2
  FLOW_RESULTS="$RESULTS" \
  FLOW_SDC="$DESIGN/constraint.sdc" \
  FLOW_VCD="$WORK/$bench.vcd" \
  FLOW_VCD_SCOPE="$bench/dut" \
  FLOW_POWER_REPORT="$WORK/$report.partial" \
    openroad -exit -no_init -threads 1 "$DESIGN/power.tcl" > "$WORK/$report.log" 2>&1 ||
    { tail -20 "$WORK/$report.log" >&2; exit 1; }
  grep '^Total' "$WORK/$report.partial"
  mv "$WORK/$report.partial" "$WORK/$report"
}

# power.rpt comes last, because make takes it as the mark of a whole run
power_report sleep_tb sleep_power.rpt
power_report activity_tb power.rpt
