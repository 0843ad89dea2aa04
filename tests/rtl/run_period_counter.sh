#!/bin/sh
set -eu

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
BUILD="$ROOT/build/rtl"
CELLS="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
mkdir -p "$BUILD"

# The testbench drives cmp with the model's own limit cycle.
cd "$ROOT"
python3 -m model | sed -n 's/^period_pattern_clocks = //p' > "$BUILD/cmp_pattern.txt"
if [ ! -s "$BUILD/cmp_pattern.txt" ]; then
    echo "error: the model gave no limit-cycle pattern" >&2
    echo "failures = 1"
    exit 1
fi

# The kit's cell models raise "sorry" notes on their specify blocks, so the compile log is shown only on error.
if ! iverilog -g2012 -Wall -s period_counter_tb -o "$BUILD/period_counter_tb.vvp" \
        tests/rtl/period_counter_tb.sv rtl/period_counter.sv \
        -l "$CELLS/sg13g2_udp.v" -l "$CELLS/sg13g2_stdcell.v" > "$BUILD/period_counter_tb.log" 2>&1; then
    cat "$BUILD/period_counter_tb.log" >&2
    echo "failures = 1"
    exit 1
fi

vvp -n "$BUILD/period_counter_tb.vvp" "+pattern=$BUILD/cmp_pattern.txt" | tee "$BUILD/period_counter_tb.out"
summary=$(sed -n 's/^\([0-9][0-9]*\) passed, \([0-9][0-9]*\) failed$/\2/p' "$BUILD/period_counter_tb.out" | tail -n 1)
if [ -z "$summary" ]; then
    echo "error: the testbench gave no closing line" >&2
    echo "failures = 1"
    exit 1
fi
# A bench that ran exits 0 whatever it found, so that signoff reads the count; only a bench that could not
# run exits non-zero.
echo "failures = $summary"
