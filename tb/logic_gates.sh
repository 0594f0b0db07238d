#!/usr/bin/env bash
# Mode logic benches on the routed netlist
set -u -o pipefail

cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# Work in the run's own folder, which the flow shares
folder=${SIGNOFF_DIR:-build/logic_gates}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)

fail() {
    echo "logic_gates: $1" >&2
    exit 1
}
source tb/run_counted.sh

for model in sg13g2_stdcell.v sg13g2_udp.v; do
    [ -f "$cells/$model" ] || fail "no cell model $cells/$model"
done

# Route the logic, keeping the flow's figures out of this bench's output
echo "logic_gates: running the flow in $folder/flow" >&2
SIGNOFF_DIR=$folder bash flow/mode_ctrl.sh 2>&1 | tee "$folder/flow.log" | grep -v ' = ' >&2
status=${PIPESTATUS[0]}
[ "$status" -eq 0 ] || fail "the flow stopped with status $status, see $folder/flow.log"
netlist=$folder/flow/results/6_final.v
[ -f "$netlist" ] || fail "the flow left no netlist $netlist"

# Point the testbench's synchroniser probes at the netlist's flip-flops
# Yosys names each flip-flop after its register bit. One that resets to 1
# is a reset flip-flop between two inverters, so it holds the bit inverted.
probes=$folder/sync_probes.svh
{
    echo "// Synchroniser probes of $netlist, written by tb/logic_gates.sh"
    for register in mode_meta:2 tune_meta:3; do
        name=${register%:*}
        bits=()
        for ((bit = ${register#*:} - 1; bit >= 0; bit--)); do
            found=$(BASE="\\$name[$bit]\$_DFF_PN" awk \
                '{base = ENVIRON["BASE"]} $2 == base "0_" || $2 == base "1_" {print $1, $2}' "$netlist")
            [ "$(printf '%s\n' "$found" | grep -c .)" -eq 1 ] || fail "no single flip-flop for $name[$bit] in $netlist"
            read -r cell instance <<<"$found"
            [[ $cell =~ ^sg13g2_dfrbpq?_[0-9]+$ ]] || fail "$name[$bit] is a $cell, not a reset flip-flop"
            case $instance in
                *PN0_) bits+=("dut.control.$instance .Q") ;;
                *PN1_) bits+=("~dut.control.$instance .Q") ;;
            esac
        done
        macro=${name^^}
        (IFS=,; echo "\`define $macro {${bits[*]}}")
    done
} >"$probes" || exit 1

total=0
for bench in mode_ctrl_tb mode_ctrl_reset_tb; do
    # Compile the netlist, the cell models, the model and the bench
    # Icarus has no edge-sensitive ifnone paths. Every path delay of the kit's models is zero.
    echo "logic_gates: compiling $bench on the netlist" >&2
    iverilog -g2012 -DGATE_LEVEL -I "$folder" -s "$bench" -o "$folder/$bench.vvp" \
        "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$netlist" model/dvcc_filter.sv "tb/$bench.sv" \
        >"$folder/$bench.compile.log" 2>&1
    status=$?
    grep -v 'sorry: ifnone with an edge-sensitive path is not supported' "$folder/$bench.compile.log" >&2
    [ "$status" -eq 0 ] || fail "$bench does not compile on the netlist"

    # Run it, showing its progress on stderr
    echo "logic_gates: running $bench" >&2
    run_counted "$folder/$bench.vvp" "$folder/$bench.log"
    echo "logic_gates: $bench failed $count checks on the netlist" >&2
    total=$((total + 10#$count))
done

echo "failures = $total"
