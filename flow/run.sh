#!/usr/bin/env bash
# Runs tx_logic through the kit's OpenROAD flow to detailed routing, then times the routed
# design at each Liberty corner in a session of its own.
set -euo pipefail
cd "$(dirname "$0")/.."

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
threads=${FLOW_THREADS:-3}
work=$PWD/build/flow
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads")

# A fresh run every time, so no report is left over from an earlier one
rm -rf "$work"
mkdir -p "$work"
stages=$work/stages.txt
: > "$stages"

# FLOW
for stage in synth floorplan place cts route; do
  /usr/bin/time -o "$work/time_$stage.txt" -f "%e %U %S" "${orfs[@]}" "$stage" > "$work/$stage.log" 2>&1 \
    || { echo "flow stage $stage failed, see $work/$stage.log"; exit 1; }
  echo "$stage $(cat "$work/time_$stage.txt")" >> "$stages"
done

# TIMING AT EACH CORNER
results=$work/results/ihp-sg13g2/tx_logic/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
pids=()
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  TIMING_CORNER=$corner TIMING_LIB=$lib TIMING_DIR=$work/timing/$corner RESULTS_DIR=$results \
    TECH_LEF=$platform/lef/sg13g2_tech.lef SC_LEF=$platform/lef/sg13g2_stdcell.lef \
    RCX_RULES=$platform/rcx_patterns.rules \
    /usr/bin/time -o "$work/time_timing_$corner.txt" -f "%e %U %S" \
    openroad -threads 1 -no_init -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1 &
  pids+=($!)
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
[ $status = 0 ] || { echo "timing run failed, see $work/timing_*.log"; exit 1; }
for corner in slow fast; do echo "timing_$corner $(cat "$work/time_timing_$corner.txt")" >> "$stages"; done
echo "flow done: $work"
