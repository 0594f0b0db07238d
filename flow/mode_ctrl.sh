#!/usr/bin/env bash
# mode_ctrl flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow=$root/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp

# Work in the run's own folder, so that parallel runs never share one
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$(cd "$SIGNOFF_DIR" && pwd)/flow
else
    work=$root/build/flow
fi

results=$work/results
logs=$work/logs
reports=$work/reports
platform=$FLOW_HOME/platforms/ihp-sg13g2
drc_deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
python=${PYTHON_EXE:-python3}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Start from an empty work area
echo "flow: working in $work"
rm -rf "$work"
mkdir -p "$work"
start_time=$SECONDS

# Run the stock flow one stage at a time, through the GDS merge
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work"
      RESULTS_DIR="$results" LOG_DIR="$logs" REPORTS_DIR="$reports"
      OBJECTS_DIR="$work/objects" NUM_CORES=1)
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! "${orfs[@]}" "$stage" >"$work/make_$stage.log" 2>&1; then
        tail -n 30 "$work/make_$stage.log" >&2
        fail "$stage failed, see $work/make_$stage.log"
    fi
done

final=$results/6_final.odb
gds=$results/6_final.gds
drc_report=$reports/5_route_drc.rpt
for file in "$final" "$gds" "$results/6_final.v" "$drc_report"; do
    [[ -f $file ]] || fail "the flow left no $file"
done

# Extract parasitics and check the final design
echo "flow: extraction and checks"
export ROUTED_ODB=$final
export RCX_RULES=$platform/rcx_patterns.rules
export SPEF_FILE=$results/mode_ctrl.spef
export ANTENNA_REPORT=$reports/antenna.rpt
checks_log=$reports/checks.log
openroad -no_init -no_splash -threads 1 -exit "$flow/extract.tcl" >"$checks_log" 2>&1 \
    || fail "extraction failed, see $checks_log"
grep -q '^\*C_UNIT 1 PF' "$SPEF_FILE" || fail "unexpected capacitance unit in $SPEF_FILE"
area=$(grep -h '^Design area' "$checks_log") || fail "no design area in $checks_log"
echo "flow: ${area,}"

# Time each corner in its own session
# The kit's extraction rules have a single corner, so capacitance is scaled
# 12% up at slow and 12% down at fast, about the spread that `signoff help timing` gives.
export SDC_PATH=$flow/mode_ctrl.sdc
timing_arguments=()
for corner in slow fast; do
    echo "flow: timing at $corner"
    case $corner in
        slow) scale=1.12 lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) scale=0.88 lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    export CORNER_LIB=$lib
    export CORNER_SPEF=$results/mode_ctrl_$corner.spef
    sed "0,/^\*C_UNIT 1 PF/s//*C_UNIT $scale PF/" "$SPEF_FILE" >"$CORNER_SPEF"
    timing_report=$reports/timing_$corner.rpt
    openroad -no_init -no_splash -threads 1 -exit "$flow/timing.tcl" >"$timing_report" 2>&1 \
        || fail "timing at $corner failed, see $timing_report"
    timing_arguments+=(--timing "$corner" "$timing_report")
done

# Run the kit's DRC deck on the merged GDS, on one thread
# The density rules are left out: they hold the metal, Activ and GatPoly
# cover of a whole chip, which the chip's own fill meets, and a block
# without fill fails them by design.
echo "flow: KLayout DRC with the main, extra and antenna rules"
echo "flow: KLayout DRC leaves out the density rules, which hold for a whole chip after its fill"
drc_dir=$work/klayout_drc
drc_log=$reports/klayout_drc.log
drc_status=0
"$python" "$drc_deck" --path="$gds" --topcell=mode_ctrl --run_dir="$drc_dir" \
    --mp=1 --density_thr=1 --no_density --antenna >"$drc_log" 2>&1 || drc_status=$?

# Accept a non-zero status only where the deck says that it found violations
lyrdb=$drc_dir/6_final_mode_ctrl_full.lyrdb
[[ -f $lyrdb ]] || fail "KLayout DRC left no report $lyrdb, see $drc_log"
if ((drc_status != 0)); then
    grep -q 'Violations were detected' "$drc_log" \
        || fail "KLayout DRC stopped with status $drc_status, see $drc_log"
fi

# Turn the reports into the figures
echo "flow: figures"
python3 "$flow/flow_figures.py" "${timing_arguments[@]}" --drc "$drc_report" --checks "$checks_log" \
    --klayout "$lyrdb"
echo "flow: done in $((SECONDS - start_time)) s"
