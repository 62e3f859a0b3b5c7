# ctrl: timing constraints for the stock flow and for the final timing (flow/ctrl/sta.tcl).
current_design ctrl

# CLK: the 10 MHz pump clock from the pin, 1 ns edges (the benches' clock source).
create_clock -name clk -period 100.0 [get_ports CLK]
set_input_transition 1.0 [get_ports {CLK EN}]

# EN is asynchronous to CLK by the specification (a 1.8 V CMOS pin with no timing to the
# clock), so no input delay against clk would be true. Its rising edge enters the CLK
# domain through the two-flop synchroniser (sync1 may go metastable; sync2 gives it a
# period to settle); its falling edge clears both flops at once, with no clock; EN -> ENB
# is a plain inverter to the bias block. None of these paths has a clock to be timed
# against: they are false paths, and their recovery and removal checks at the flops are
# what the synchroniser exists to absorb.
set_false_path -from [get_ports EN]

# Outputs: CLKG is the gated clock and ENS a level, both to nolclk and the regulator, which
# capture nothing on clk; no output delay is set. Loads: the top level's wire estimates
# (cells/arupump.spice: 10, 30 and 20 fF) plus the gates they drive, rounded up.
set_load 0.030 [get_ports CLKG]
set_load 0.060 [get_ports ENS]
set_load 0.040 [get_ports ENB]

# The clock gate: gate_en (the latch, open while CLK is low) meets CLK at an AND gate, so
# gate_en must settle before CLK rises at the gate (setup) and must not change until CLK has
# fallen there (hold), or CLKG carries a runt pulse. OpenSTA in this build does not infer
# that clock-gating check here (the AND gate's enable pin is not an endpoint), so it is
# stated as two data checks: launched when the latch opens (CLK falls), captured by the
# next rise of CLK at the gate for setup and by the same fall for hold. The gate is the cell
# that Yosys names after CLKG; without exactly one, reading this file fails.
set clkg_gate [get_cells CLKG_*]
if {[llength $clkg_gate] != 1} {
    error "constraint.sdc: expected one clock-gate cell CLKG_*, found [llength $clkg_gate]"
}
set clkg_gate_name [get_full_name $clkg_gate]
set_data_check -rise_from [get_pins $clkg_gate_name/A] -to [get_pins $clkg_gate_name/B] -setup 0.0
set_data_check -fall_from [get_pins $clkg_gate_name/A] -to [get_pins $clkg_gate_name/B] -hold 0.0
set_multicycle_path 1 -setup -to [get_pins $clkg_gate_name/B]
set_multicycle_path -1 -hold -to [get_pins $clkg_gate_name/B]

# 5 % on-chip variation derate on every delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
