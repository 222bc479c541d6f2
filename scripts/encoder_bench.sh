#!/usr/bin/env bash
# ==============================================================================
# encoder_bench.sh        Compile and run the Icarus encoder tests
# ==============================================================================
# Usage: encoder_bench.sh [TEST [FIGURE]], by default encoder_bench and failures.
# The default runs the digital bench and the bench around the model, prints
# each one's failures and then their sum. The last line printed is the figure,
# and the exit status is non-zero when iverilog or vvp fails, a figure is
# missing or the model's parameter file is missing.
set -u

test_name=${1:-encoder_bench}
figure=${2:-failures}

root=$(cd "$(dirname "$0")/.." && pwd)
base=${SIGNOFF_DIR:-$root/build/encoder}
parameters=$root/tests/cases/model_parameters_typical.txt

# ------------------------------------------------------------------------------
# One test: run TEST FIGURE FOLDER SOURCES... [-- PLUSARGS...]
# ------------------------------------------------------------------------------
# Prints the test's log without its figure line, and leaves the figure's value
# in $value.
run() {
    local name=$1 wanted=$2 out=$3
    shift 3
    local sources=() plusargs=()
    while [ $# -gt 0 ] && [ "$1" != "--" ]; do
        sources+=("$1")
        shift
    done
    [ $# -gt 0 ] && shift
    plusargs=("$@")
    mkdir -p "$out"

    # compile
    if ! iverilog -g2012 -o "$out/$name.vvp" "${sources[@]}" > "$out/iverilog.log" 2>&1; then
        cat "$out/iverilog.log" >&2
        echo "$name: iverilog failed" >&2
        return 1
    fi

    # run
    vvp -n "$out/$name.vvp" "${plusargs[@]}" > "$out/vvp.log" 2>&1
    local status=$?
    grep -v "^$wanted = " "$out/vvp.log"
    if [ $status -ne 0 ]; then
        echo "$name: vvp exited with $status" >&2
        return 1
    fi

    # figure
    local line
    line=$(grep -E "^$wanted = [0-9]+$" "$out/vvp.log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "$name: no '$wanted = N' line" >&2
        return 1
    fi
    value=${line#"$wanted = "}
}

# ------------------------------------------------------------------------------
# Other tests, as they are
# ------------------------------------------------------------------------------
if [ "$test_name" != encoder_bench ]; then
    run "$test_name" "$figure" "$base/$test_name" \
        "$root/tests/encoder/$test_name.sv" "$root/rtl/nectar_encoder.sv" || exit 1
    echo "$figure = $value"
    exit 0
fi

# ------------------------------------------------------------------------------
# Encoder bench: digital bench and bench around the model
# ------------------------------------------------------------------------------
if [ ! -f "$parameters" ]; then
    echo "encoder_bench: no model parameter file $parameters" >&2
    exit 1
fi

run encoder_bench failures "$base/encoder_bench" \
    "$root/tests/encoder/encoder_bench.sv" "$root/rtl/nectar_encoder.sv" || exit 1
digital=$value

run model_bench failures "$base/model_bench" \
    -I "$root/model" "$root/tests/encoder/model_bench.sv" "$root/model/nectar_model.sv" \
    "$root/rtl/nectar_encoder.sv" -- "+model_parameters=$parameters" || exit 1
model=$value

echo "digital_failures = $digital"
echo "model_failures = $model"
echo "failures = $((digital + model))"
