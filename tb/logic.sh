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

total=0
for bench in mode_ctrl_tb mode_ctrl_reset_tb; do
    # Compile RTL, model and bench
    echo "logic: compiling $bench" >&2
    iverilog -g2012 -s "$bench" -o "$build/$bench.vvp" \
        rtl/mode_ctrl.sv model/dvcc_filter.sv "tb/$bench.sv" >&2 \
        || fail "$bench does not compile"

    # Run it, showing its progress on stderr
    # Its own count line is held back, so that stdout and stderr carry one figure between them.
    echo "logic: running $bench" >&2
    timeout 600 vvp -n "$build/$bench.vvp" 2>&1 | tee "$build/$bench.log" | grep -v '^failures = ' >&2
    status=${PIPESTATUS[0]}
    [ "$status" -eq 0 ] || fail "$bench stopped with status $status"

    # Read its count from its last line, which must be its only count
    last=$(grep -v '^[[:space:]]*$' "$build/$bench.log" | tail -n 1)
    [[ $last =~ ^failures\ =\ ([0-9]+)$ ]] || fail "$bench did not end with its failure count"
    count=${BASH_REMATCH[1]}
    [ "$(grep -c '^failures = ' "$build/$bench.log")" -eq 1 ] || fail "$bench printed more than one failure count"
    echo "logic: $bench failed $count checks" >&2
    total=$((total + 10#$count))
done

echo "failures = $total"
