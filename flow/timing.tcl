# ==============================================================================
# timing.tcl  Derated slack of the routed decimator at one corner
# ==============================================================================
foreach name {ODB LIBERTY SDC SPEF} {
    if {![info exists ::env(GIBIS_$name)] || ![file readable $::env(GIBIS_$name)]} {
        puts "gibis error: GIBIS_$name is not a readable file"
        exit 1
    }
}

read_liberty $::env(GIBIS_LIBERTY)
read_db $::env(GIBIS_ODB)
read_sdc $::env(GIBIS_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(GIBIS_SPEF)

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
