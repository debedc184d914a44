#!/usr/bin/env bash
# sky130hd flow run of cal_ctrl
set -euo pipefail
root=$PWD
work=build/flow
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2)

# yosys-abc can hang on a long TMPDIR
export TMPDIR=/tmp

# start clean so that an old database is never judged
rm -rf "$work"
mkdir -p "$work"
cd "$work"

if ! "${flow[@]}" > flow.log 2>&1; then
  tail -20 flow.log >&2
  echo "flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/final_timing.tcl" RUN_LOG_NAME_STEM=final_timing > timing.log 2>&1; then
  tail -20 timing.log >&2
  echo "flow: final timing failed, see $work/timing.log" >&2
  exit 1
fi

figure() {
  local value
  value=$(awk -v name="$1" '$1 == "result" && $2 == name { print $3 }' timing.log | tail -1)
  if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
    echo "flow: no $1 in $work/timing.log" >&2
    exit 1
  fi
  echo "$value"
}

setup_slack=$(figure setup_slack_ns)
hold_slack=$(figure hold_slack_ns)
drc_count=$(figure drc_count)
antenna_count=$(figure antenna_count)
cell_area=$(figure cell_area_um2)
core_area=$(figure core_area_um2)
die_area=$(figure die_area_um2)

echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "violations = $((drc_count + antenna_count))"
echo "cell_area_um2 = $cell_area"
echo "core_area_um2 = $core_area"
echo "die_area_um2 = $die_area"
