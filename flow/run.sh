#!/usr/bin/env bash
# ctrl through the kit's stock OpenROAD flow, then its final timing and its figures:
#   bash flow/run.sh          from the project's root (signoff's command bench ctrl_flow)
# 1. make rtl: build/rtl/ctrl.v, the mapped netlist that the whole-circuit decks simulate;
# 2. ORFS ($FLOW_HOME, platform sky130hd, flow/ctrl/config.mk) places, builds the clock
#    tree, routes (repairing slow and fast together), extracts (OpenRCX) and writes
#    6_final.odb and 6_final.spef, all under build/flow/ (WORK_HOME; the run starts from an
#    empty folder and writes nothing into $FLOW_HOME);
# 3. OpenSTA in openroad times the final design at the slow and the fast corner, each at
#    both ends of the temperature range (the kit's -40 and 100 C libraries), one Liberty
#    loaded at a time, with the SDC's 5 % derate and the extracted parasitics;
# 4. arupump/flowfig.py prints setup_slack_ns, hold_slack_ns (worst of the four) and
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
# slow: ss at 1.60 V, under the specification's 1.62 V; fast: ff at 1.95 V, the kit's highest
# supply for sky130_fd_sc_hd (the specification's 1.98 V is 30 mV above it)
declare -A libs=([slow_m40]="$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
                 [slow_100]="$lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
                 [fast_m40]="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
                 [fast_100]="$lib/sky130_fd_sc_hd__ff_100C_1v95.lib")
for corner in slow_m40 slow_100 fast_m40 fast_100; do
    STA_CORNER=$corner STA_LIB="${libs[$corner]}" STA_ODB="$results/6_final.odb" \
    STA_SDC="$root/flow/ctrl/constraint.sdc" STA_SPEF="$results/6_final.spef" \
        openroad -no_init -threads 1 -exit "$root/flow/ctrl/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
        tail -n 20 "$work/sta_$corner.log"; echo "flow/run.sh: timing at $corner failed" >&2; exit 1; }
done
cd "$root"
python3 -m arupump.flowfig "$work"
