# ==============================================================================
# timing.tcl  Derated slack of the routed decimator at one corner
# ==============================================================================
set gibis_files {ODB LIBERTY SDC SPEF}
source [file join [file dirname [info script]] routed.tcl]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# constraint gaps
set report [file join [file dirname $::env(GIBIS_ODB)] check_setup.txt]
check_setup -verbose -no_input_delay -no_output_delay -no_clock \
    -unconstrained_endpoints -loops -generated_clocks > $report
set stream [open $report]
set gaps [string trim [read $stream]]
close $stream
puts $gaps
puts "gibis setup_problems [llength [split $gaps \n]]"

# slack
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
puts "gibis setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "gibis hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "gibis endpoints [llength [sta::endpoints]]"
