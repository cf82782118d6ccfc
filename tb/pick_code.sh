#!/usr/bin/env bash
# ==============================================================================
# pick_code.sh : calibrates one code-to-frequency table in Icarus
# ==============================================================================

set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
    echo "pick_code: $*" >&2
    exit 1
}

[ $# -eq 1 ] || fail "usage: tb/pick_code.sh TABLE"
table=$1
[ -f "$table" ] || fail "no table file $table"
[ -r "$table" ] || fail "cannot read $table"

mkdir -p build/logic
work=$(mktemp -d build/logic/pick.XXXXXX)
trap 'rm -rf "$work"' EXIT

# ------------------------------------------------------------------------------
# Table check
# ------------------------------------------------------------------------------

# Every line holds "code freq_ghz" after comments are cut; codes 0..31 each once
awk -v out="$work/table.txt" '
    {
        sub(/#.*/, "")
        if ($0 ~ /^[ \t\r]*$/) next
        if (NF != 2 || $1 !~ /^[0-9]+$/ ||
            $2 !~ /^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) {
            printf "line %d is not \"code freq_ghz\": %s\n", NR, $0 > "/dev/stderr"
            bad = 1
            next
        }
        code = $1 + 0
        if (code > 31) {
            printf "line %d: code %d is outside 0..31\n", NR, code > "/dev/stderr"
            bad = 1
            next
        }
        if (code in freq) {
            printf "line %d: code %d is given twice\n", NR, code > "/dev/stderr"
            bad = 1
            next
        }
        freq[code] = $2
        codes++
    }
    END {
        if (bad) exit 1
        if (codes != 32) {
            printf "table holds %d codes, expected 32\n", codes > "/dev/stderr"
            exit 1
        }
        for (c = 0; c < 32; c++)
            printf "%d %s\n", c, freq[c] > out
    }
' "$table" || fail "bad table $table"

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

iverilog -g2012 -o "$work/pick.vvp" \
    rtl/blep_cal.sv tb/ring_model.sv tb/blep_cal_pick_tb.sv \
    || fail "bench does not compile"

vvp -n "$work/pick.vvp" "+table=$work/table.txt" > "$work/pick.log" 2>&1 \
    || { cat "$work/pick.log" >&2; fail "simulation failed"; }

code=$(sed -n 's/^code = \([0-9]\+\)$/\1/p' "$work/pick.log")
count=$(sed -n 's/^count = \([0-9]\+\)$/\1/p' "$work/pick.log")
ok=$(sed -n 's/^cal_ok = \([01]\)$/\1/p' "$work/pick.log")
if [ -z "$code" ] || [ -z "$count" ] || [ -z "$ok" ]; then
    cat "$work/pick.log" >&2
    fail "simulation gave no code, count or cal_ok"
fi

grep '^visit = ' "$work/pick.log" || fail "simulation counted no code"
echo "code = $code"
echo "count = $count"
echo "cal_ok = $ok"
