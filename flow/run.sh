#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:?usage: flow/run.sh OUTPUT_FOLDER}")
mkdir -p "$out"

flow_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 "$@"
}

setting() {
    local value
    value=$(flow_make -s "print-$1" | sed -n "s/^$1: //p")
    [[ -n $value ]] || { echo "flow setting $1 is empty" >&2; exit 1; }
    echo "$value"
}

results=$(setting RESULTS_DIR)

# PLACE AND ROUTE
if ! flow_make > "$out/make.log" 2>&1; then
    tail -40 "$out/make.log"
    echo "the flow failed, see $out/make.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.gds 6_final.spef; do
    [[ -s $results/$file ]] || { echo "the flow wrote no $file" >&2; exit 1; }
done

# GDS DRC
# The kit's deck with front end, back end and grid rules, on one thread.
klayout -b -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
    -rd input="$results/6_final.gds" -rd top_cell=cal_engine -rd report="$out/drc.lyrdb" \
    -rd thr=1 -rd feol=true -rd beol=true -rd offgrid=true > "$out/drc.log" 2>&1 ||
    { tail -20 "$out/drc.log"; echo "KLayout DRC failed" >&2; exit 1; }

# TIMING, ANTENNAS, UNROUTED NETS
# The flow repairs at its slow and fast corners. Both ends of the temperature range are measured,
# because at 1.6 V the cold slow library is the slower one.
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A corners=([slow_cold]=ss_n40C_1v60 [slow_hot]=ss_100C_1v60 [fast_cold]=ff_n40C_1v95 [fast_hot]=ff_100C_1v95)
for corner in "${!corners[@]}"; do
    MEASURE_LIBERTY=$liberty_dir/sky130_fd_sc_hd__${corners[$corner]}.lib MEASURE_RESULTS="$results" \
    MEASURE_SDC="$root/flow/constraint.sdc" MEASURE_OUT="$out/measure_$corner" \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/measure.tcl" > "$out/measure_$corner.log" 2>&1 ||
        { tail -20 "$out/measure_$corner.log"; echo "measurement at $corner failed" >&2; exit 1; }
done
