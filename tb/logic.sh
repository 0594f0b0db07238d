#!/usr/bin/env bash
# Mode logic benches
set -u -o pipefail

cd "$(dirname "$0")/.."
build=build/logic
mkdir -p "$build"

fail() {
    echo "logic: $1" >&2
    exit 1
}
source tb/run_counted.sh

total=0
for bench in mode_ctrl_tb mode_ctrl_reset_tb; do
    # Compile RTL, model and bench
    echo "logic: compiling $bench" >&2
    iverilog -g2012 -s "$bench" -o "$build/$bench.vvp" \
        rtl/mode_ctrl.sv model/dvcc_filter.sv "tb/$bench.sv" >&2 \
        || fail "$bench does not compile"

    # Run it, showing its progress on stderr
    echo "logic: running $bench" >&2
    run_counted "$build/$bench.vvp" "$build/$bench.log"
    echo "logic: $bench failed $count checks" >&2
    total=$((total + 10#$count))
done

echo "failures = $total"
