#!/usr/bin/env bash
# ==============================================================================
# run.sh : stock OpenROAD flow, slack and gate test of blep_cal
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Prints the number on the last line "NAME = number" of a log, or fails
figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\?[0-9][0-9.]*\)\$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || fail "no $1 in $2"
    echo "$value"
}

# ------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------

for tool in make yosys openroad klayout iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
rules=$PDK_ROOT/sky130A/libs.tech/openlane
for file in "$cells/lib/sky130_fd_sc_hd__ss_100C_1v60.lib" "$cells/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
            "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" \
            "$rules/rules.openrcx.sky130A.max.calibre" "$rules/rules.openrcx.sky130A.min.calibre"; do
    [ -f "$file" ] || fail "missing $file"
done

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

# WORK_HOME moves every result, log and report of the flow into the run folder
work=$out/orfs
rm -rf "$work"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2
      BLEP_ROOT="$root" BLEP_SDC="$root/flow/constraint.sdc")
results=$work/results/sky130hd/blep_cal/base
logs=$work/logs/sky130hd/blep_cal/base

start=$SECONDS
"${orfs[@]}" synth > "$out/synth.log" 2>&1 || fail "synthesis failed, see $out/synth.log"
[ -s "$results/1_2_yosys.v" ] || fail "synthesis left no netlist"

# ------------------------------------------------------------------------------
# Reset test on the synthesised netlist
# ------------------------------------------------------------------------------

# Flops switch 0.1 ns after their clock or reset, so the reset, two registers
# deep, has settled when the test samples 1 ns after it
gate=$out/gate
mkdir -p "$gate"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o "$gate/reset.vvp" \
    "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" \
    "$results/1_2_yosys.v" tb/blep_cal_gate_reset_tb.sv \
    > "$gate/compile.log" 2>&1 || fail "reset test does not compile on the netlist, see $gate/compile.log"
vvp -n "$gate/reset.vvp" > "$gate/reset.log" 2>&1 || fail "reset test failed to run on the netlist, see $gate/reset.log"
samples=$(figure reset_samples "$gate/reset.log")
[ "$samples" -gt 0 ] || fail "reset test took no sample"
gate_unknown=$(figure unknown_outputs "$gate/reset.log")

# ------------------------------------------------------------------------------
# Place and route
# ------------------------------------------------------------------------------

"${orfs[@]}" > "$out/orfs.log" 2>&1 || fail "the flow failed, see $out/orfs.log"
[ -s "$results/6_final.odb" ] || fail "the flow left no 6_final.odb"
flow_seconds=$((SECONDS - start))

# The detailed router's last count is the one left in the layout
route_log=$logs/5_2_route.log
[ -f "$route_log" ] || fail "no detailed routing log"
violations=$(sed -n 's/.*Number of violations = \([0-9]\+\).*/\1/p' "$route_log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $route_log"

# ------------------------------------------------------------------------------
# Slack at the slow and fast library corners
# ------------------------------------------------------------------------------

declare -A lib=([slow]=ss_100C_1v60 [fast]=ff_n40C_1v95)
declare -A rc=([slow]=max [fast]=min)

for corner in slow fast; do
    folder=$out/sta_$corner
    mkdir -p "$folder"
    # Each session runs in its corner's folder, so nothing it writes lands in the tree
    (cd "$folder" && BLEP_ODB="$results/6_final.odb" BLEP_SDC="$root/flow/constraint.sdc" \
        BLEP_LIB="$cells/lib/sky130_fd_sc_hd__${lib[$corner]}.lib" \
        BLEP_RCX="$rules/rules.openrcx.sky130A.${rc[$corner]}.calibre" BLEP_SPEF="$folder/blep_cal.spef" \
        openroad -threads 2 -no_init -no_splash -exit "$root/flow/sta.tcl" > sta.log 2>&1) \
        || fail "timing at the $corner corner failed, see $folder/sta.log"
    setup=$(figure setup_slack_ns "$folder/sta.log")
    hold=$(figure hold_slack_ns "$folder/sta.log")
    declare "setup_$corner=$setup" "hold_$corner=$hold"
done

cell_count=$(figure cells "$out/sta_slow/sta.log")
cell_area=$(figure cell_area_um2 "$out/sta_slow/sta.log")

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "route_violations = $violations"
echo "gate_unknown_outputs = $gate_unknown"
echo "cells = $cell_count"
echo "cell_area_um2 = $cell_area"
echo "flow_seconds = $flow_seconds"

[ "$gate_unknown" -eq 0 ] || fail "the synthesised netlist has $gate_unknown unknown outputs after reset"
