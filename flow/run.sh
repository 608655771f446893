#!/usr/bin/env bash
# Sequencer OpenROAD flow
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh RUN_FOLDER" >&2
  exit 2
fi

root="$(cd "$(dirname "$0")/.." && pwd)"
mkdir -p "$1"
work="$(cd "$1" && pwd)"
log="$work/flow.log"

# check the tools and the kit
for tool in make openroad yosys klayout; do
  if ! command -v "$tool" >/dev/null; then
    echo "flow: $tool is missing" >&2
    exit 1
  fi
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi
liberty="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
slow_lib="$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib"
fast_lib="$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib"
for lib in "$slow_lib" "$fast_lib"; do
  if [ ! -f "$lib" ]; then
    echo "flow: $lib is missing" >&2
    exit 1
  fi
done

# Run make from the run folder with every ORFS output under WORK_HOME,
# because the final report writes scratch files into the current folder.
export TMPDIR=/tmp
flow_make=(make -f "$FLOW_HOME/Makefile"
  DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$work"
  NUM_CORES=1)

# start from an empty run, since make would keep stale stages
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
: >"$log"

# run the stages in order
cd "$work"
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! "${flow_make[@]}" "$stage" >>"$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "flow: $stage failed, see $log" >&2
    exit 1
  fi
done

# time each corner on its own
results="$work/results/sky130hd/aro_seq/base"
reports="$work/reports/sky130hd/aro_seq/base"
for corner in slow fast; do
  echo "flow: $corner corner slack"
  lib_var="${corner}_lib"
  if ! RESULTS_DIR="$results" CORNER_NAME="$corner" CORNER_LIB="${!lib_var}" \
    FLOW_SDC="$root/flow/constraint.sdc" \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/corner_slack.tcl" \
    >"$reports/corner_$corner.rpt" 2>&1; then
    tail -n 30 "$reports/corner_$corner.rpt" >&2
    echo "flow: $corner corner report failed" >&2
    exit 1
  fi
done

echo "flow: done, reports in $reports"
