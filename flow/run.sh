#!/usr/bin/env bash
# ctrl through the kit's stock OpenROAD flow, then its final timing and its figures:
#   bash flow/run.sh          from the project's root (signoff's command bench ctrl_flow)
# 1. make rtl: build/rtl/ctrl.v, the mapped netlist that the whole-circuit decks simulate;
# 2. ORFS ($FLOW_HOME, platform sky130hd, flow/ctrl/config.mk) places, builds the clock
#    tree, routes (repairing slow and fast together), extracts (OpenRCX) and writes
#    6_final.odb and 6_final.spef, all under build/flow/ (WORK_HOME; the run starts from an
#    empty folder and writes nothing into $FLOW_HOME);
# 3. OpenSTA in openroad times the final design at the slow and the fast corner, one
#    Liberty loaded at a time, with the SDC's 5 % derate and the extracted parasitics;
# 4. arupump/flowfig.py prints setup_slack_ns, hold_slack_ns (worst of both corners) and
#    violations (detailed routing DRC and antenna violations).
# Any failed step, or a report that arupump/flowfig.py can't read, exits non-zero.
set -euo pipefail
root="$(pwd)"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts (ORFS)}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "flow/run.sh: $tool is not installed" >&2; exit 1; }
done
make -s rtl
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"
cd "$work"
export HOME="${HOME:-$work}"
orfs=(make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work"
      DESIGN_CONFIG="$root/flow/ctrl/config.mk" PROJECT_ROOT="$root" PDK_ROOT="$PDK_ROOT"
      YOSYS_EXE="$(command -v yosys)" OPENROAD_EXE="$(command -v openroad)")
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"; echo "flow/run.sh: the stock flow failed (build/flow/flow.log)" >&2; exit 1; }
results="$work/results/sky130hd/ctrl/base"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
declare -A libs=([slow]="$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" [fast]="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib")
for corner in slow fast; do
    STA_CORNER=$corner STA_LIB="${libs[$corner]}" STA_ODB="$results/6_final.odb" \
    STA_SDC="$root/flow/ctrl/constraint.sdc" STA_SPEF="$results/6_final.spef" \
        openroad -no_init -threads 1 -exit "$root/flow/ctrl/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
        tail -n 20 "$work/sta_$corner.log"; echo "flow/run.sh: timing at $corner failed" >&2; exit 1; }
done
cd "$root"
python3 -m arupump.flowfig "$work"
