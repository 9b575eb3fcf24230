#!/usr/bin/env bash
# rv_ctrl through the stock OpenROAD flow, its figures, and the placed cells as SPICE
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build}/flow}")
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export NUM_CORES=${NUM_CORES:-2}
python=${PYTHON:-python3}

# the flow, then its KLayout DRC
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results flow.log timing_*.log netlist.log rv_ctrl_final.v rv_ctrl.spice
for target in finish drc; do
  make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" $target \
    >>flow.log 2>&1 || { tail -40 flow.log; echo "Error: the flow's $target step failed, see $work/flow.log"; exit 1; }
done

# each corner timed alone, and every placed cell as SPICE
export PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
export REDVANE_RESULTS=$work/results/ihp-sg13g2/rv_ctrl/base
export REDVANE_SDC=$root/flow/rv_ctrl.sdc
export REDVANE_NETLIST=$work/rv_ctrl_final.v
for corner in slow fast; do
  REDVANE_CORNER=$corner openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" >"timing_$corner.log" 2>&1 \
    || { tail -20 "timing_$corner.log"; echo "Error: timing at the $corner corner failed"; exit 1; }
done
openroad -no_init -no_splash -exit -threads 1 "$root/flow/netlist.tcl" >netlist.log 2>&1 \
  || { tail -20 netlist.log; echo "Error: the final netlist was not written"; exit 1; }
# OpenROAD sorts the ports by name, so the subcircuit takes the synthesised netlist's order, which is the RTL's
"$python" "$root/flow/verilog_to_spice.py" --ports-from "$REDVANE_RESULTS/1_2_yosys.v" rv_ctrl_final.v rv_ctrl.spice

"$python" "$root/flow/figures.py" "$work"
