#!/usr/bin/env bash
# ==============================================================================
# run_logic.sh : runs the calibration logic bench and reset test
# ==============================================================================

set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
    echo "run_logic: $*" >&2
    exit 1
}

build=${SIGNOFF_DIR:-build/logic}
params=tests/cases/model_linear.txt
mkdir -p "$build"
[ -r "$params" ] || fail "cannot read $params"

# Prints the number on the line "NAME = N" of a log, or fails
figure() {
    local value
    value=$(sed -n "s/^$1 = \([0-9]\+\)\$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || fail "no $1 in $2"
    echo "$value"
}

# ------------------------------------------------------------------------------
# Closed-loop bench around the model
# ------------------------------------------------------------------------------

rm -rf "$build/table.vvp" "$build/table.log" "$build/tables"
mkdir -p "$build/tables"
iverilog -g2012 -o "$build/table.vvp" \
    rtl/blep_cal.sv model/blep_tx_model.sv tb/blep_cal_tb.sv \
    || fail "table bench does not compile"
vvp -n "$build/table.vvp" "+params=$params" "+work=$build/tables" > "$build/table.log" 2>&1 \
    || { cat "$build/table.log"; fail "table bench failed to run"; }
grep -E '^(PASS|FAIL) |^    failed' "$build/table.log" || true
table_failures=$(figure table_failures "$build/table.log")
table_checks=$(figure table_checks "$build/table.log")
[ "$table_checks" -gt 0 ] || fail "table bench made no check"

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

rm -f "$build/reset.vvp" "$build/reset.log"
iverilog -g2012 -o "$build/reset.vvp" \
    rtl/blep_cal.sv model/blep_tx_model.sv tb/blep_cal_reset_tb.sv \
    || fail "reset test does not compile"
vvp -n "$build/reset.vvp" "+params=$params" > "$build/reset.log" 2>&1 \
    || { cat "$build/reset.log"; fail "reset test failed to run"; }
grep '^unknown output' "$build/reset.log" || true
unknown_outputs=$(figure unknown_outputs "$build/reset.log")

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

echo "table_checks = $table_checks"
echo "table_failures = $table_failures"
echo "failures = $table_failures"
echo "unknown_outputs = $unknown_outputs"
