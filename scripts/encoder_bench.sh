#!/usr/bin/env bash
# ==============================================================================
# encoder_bench.sh        Compile and run an Icarus encoder test
# ==============================================================================
# Usage: encoder_bench.sh [TEST [FIGURE]], by default encoder_bench and failures.
# The last line printed is the figure, and the exit status is non-zero when
# iverilog or vvp fails or the figure is missing.
set -u

test_name=${1:-encoder_bench}
figure=${2:-failures}

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/encoder}/$test_name
mkdir -p "$out"

# Compile
if ! iverilog -g2012 -o "$out/$test_name.vvp" \
        "$root/tests/encoder/$test_name.sv" "$root/rtl/nectar_encoder.sv" \
        > "$out/iverilog.log" 2>&1; then
    cat "$out/iverilog.log" >&2
    echo "$test_name: iverilog failed" >&2
    exit 1
fi

# Run
vvp -n "$out/$test_name.vvp" > "$out/vvp.log" 2>&1
status=$?
grep -v "^$figure = " "$out/vvp.log"
if [ $status -ne 0 ]; then
    echo "$test_name: vvp exited with $status" >&2
    exit 1
fi

# Figure
line=$(grep -E "^$figure = [0-9]+$" "$out/vvp.log" | tail -n 1)
if [ -z "$line" ]; then
    echo "$test_name: no '$figure = N' line" >&2
    exit 1
fi
echo "$line"
