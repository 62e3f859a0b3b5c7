# Final timing of ctrl after the stock flow, at one corner (one Liberty loaded, as sign-off
# times one corner at a time): the routed design (6_final.odb), the flow's SDC with its 5 %
# derate and clock-gate checks, and the parasitics that the flow extracted (OpenRCX,
# 6_final.spef). Called by flow/run.sh as
#   openroad -no_init -exit flow/ctrl/sta.tcl   with STA_CORNER, STA_LIB, STA_ODB, STA_SDC
#   and STA_SPEF set;
# its last line, read by arupump/flowfig.py, is
#   sta CORNER setup_slack_ns S hold_slack_ns H endpoints N gate_checks G
foreach v {STA_CORNER STA_LIB STA_ODB STA_SDC STA_SPEF} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        puts "sta.tcl: $v is not set"
        exit 1
    }
}
foreach v {STA_LIB STA_ODB STA_SDC STA_SPEF} {
    if {![file readable $::env($v)]} {
        puts "sta.tcl: $v names no readable file: $::env($v)"
        exit 1
    }
}
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# The clock gate's checks must stand on the right pins: CLK on A, the latch's gate_en on B.
set gate [get_full_name [get_cells CLKG_*]]
if {![sta::is_clock [get_pins $gate/A]] || [sta::is_clock [get_pins $gate/B]]} {
    puts "sta.tcl: the clock gate $gate does not have CLK on A and its enable on B"
    exit 1
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -to [get_pins $gate/B] -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

set n_end [llength [sta::endpoints]]
# the gate's checks are counted apart: 2 when both stand
set gate_checks 0
foreach delay {max min} {
    set ends [find_timing_paths -to [get_pins $gate/B] -path_delay $delay]
    incr gate_checks [llength $ends]
}
set setup [sta::format_time [sta::worst_slack_cmd max] 4]
set hold  [sta::format_time [sta::worst_slack_cmd min] 4]
puts "sta $::env(STA_CORNER) setup_slack_ns $setup hold_slack_ns $hold endpoints $n_end gate_checks $gate_checks"
