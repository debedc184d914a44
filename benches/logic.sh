#!/usr/bin/env bash
# self-checking and reset testbench of cal_ctrl in icarus, on the rtl and on the synthesised netlist
set -euo pipefail
models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

run() {
  local name=$1; shift
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/$name.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$@" tests/cal_ctrl_tb.sv
  vvp -n "$work/$name.vvp" > "$work/$name.log"
  grep -q '^failures = ' "$work/$name.log" || { echo "logic: no result from $name" >&2; exit 1; }
  grep -q '^unknown_outputs = ' "$work/$name.log" || { echo "logic: no reset result from $name" >&2; exit 1; }
}

run rtl rtl/cal_ctrl.sv
run netlist build/cal_ctrl.v

for name in rtl netlist; do
  echo "* $name"
  grep -E '^(failures|unknown_outputs) = ' "$work/$name.log"
done
