# ctrl through the stock OpenROAD flow (ORFS in $(FLOW_HOME), platform sky130hd), run by
# flow/run.sh with WORK_HOME under build/flow/ (nothing is written into $(FLOW_HOME)).
export DESIGN_NAME = ctrl
export PLATFORM    = sky130hd

# The netlist that the whole-circuit decks simulate (build/rtl/ctrl.v, make rtl: Yosys maps
# rtl/ctrl.sv to sky130_fd_sc_hd): the flow places and routes those cells, it does not map
# the RTL a second time.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/rtl/ctrl.v
export SDC_FILE            = $(PROJECT_ROOT)/flow/ctrl/constraint.sdc

# Slow and fast corners, repaired together (the stock flow repairs one corner otherwise).
# Slow: ss, 1.60 V, -40 C, the library nearest under the specification's 1.62 V, -40 C.
# Fast: ff, 1.95 V, -40 C, the kit's highest supply for these cells (the specification's
# 1.98 V is 30 mV above it). The final timing (flow/run.sh) adds both at 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Six cells: a fixed 60 x 60 um die, large enough that the platform's met4 and met5 straps
# (27.14 and 27.2 um pitch) cross the 40 x 40 um core twice each.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.30

export NUM_CORES = 1
