#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
work=$root/build/flow
config=$root/flow/sequencer/config.mk
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
platform=sky130hd
design=sequencer

for tool in make yosys openroad sta python3; do
  command -v "$tool" >/dev/null || { echo "flow error: $tool is not on the PATH" >&2; exit 1; }
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to the routed and filled design
echo "flow: placing and routing $design on $platform in build/flow"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
     NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow error: the flow failed, see build/flow/flow.log" >&2
  exit 1
fi
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
echo "flow: routed, $(grep -c '^ *sky130_fd_sc_hd__' "$results/6_final.v" || true) cell instances in the final netlist"

# Time the routed design one corner at a time
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) liberty=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  echo "flow: timing the routed design at the $corner corner"
  if ! FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
       FLOW_SDC=$root/flow/sequencer/constraint.sdc \
       sta -no_init -no_splash -exit flow/sequencer/slack.tcl > "$work/sta_$corner.log" 2>&1; then
    tail -20 "$work/sta_$corner.log" >&2
    echo "flow error: OpenSTA failed at the $corner corner" >&2
    exit 1
  fi
done

# Read the figures from the final reports
python3 scripts/flow_figures.py \
  --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" \
  --sta "$work/sta_slow.log" "$work/sta_fast.log"
