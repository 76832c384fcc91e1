#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${1:-build/flow}")
test -f "$root/rtl/lemwell_logic.sv" || { echo "run from the project root" >&2; exit 1; }
test -d "${FLOW_HOME:?FLOW_HOME is not set}" || { echo "no flow at $FLOW_HOME" >&2; exit 1; }
case "$root/" in "$work"/*) echo "$work holds the project and would be cleared" >&2; exit 1 ;; esac

# fresh copy of the sources, so an edit during the run cannot mix two versions
rm -rf "$work"
mkdir -p "$work/src/rtl"
cp -r "$root/flow" "$work/src/flow"
cp "$root/rtl/lemwell_logic.sv" "$work/src/rtl/"

orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$work/src/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
results="$work/results/sky130hd/lemwell_logic/base"

start=$(date +%s)
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi
seconds=$(( $(date +%s) - start ))

# timing with one corner loaded at a time
for corner in slow fast; do
    lib=$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
    test -f "$lib" || { echo "no $corner Liberty file: '$lib'" >&2; exit 1; }
    LOGIC_RESULTS=$results LOGIC_LIB=$lib LOGIC_SDC=$work/src/flow/lemwell_logic.sdc \
        openroad -no_init -threads 1 -exit "$work/src/flow/figures.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/sta_$corner.log" >&2; echo "the $corner timing session failed" >&2; exit 1; }
done

cells=$(sed -n 's/^note cells //p' "$work/sta_slow.log")
die=$(sed -n 's/^note die_um //p' "$work/sta_slow.log")
echo "lemwell_logic on sky130hd: ${cells:-?} cells, die ${die:-?} um, flow ${seconds} s"
python3 -m measure.flow --drc "$work/reports/sky130hd/lemwell_logic/base/5_route_drc.rpt" \
    --slow "$work/sta_slow.log" --fast "$work/sta_fast.log"
