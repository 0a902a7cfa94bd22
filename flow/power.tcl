# ==============================================================================
# power.tcl  Decimator power at the replayed switching activity
# ==============================================================================
foreach name {ODB LIBERTY SDC SPEF VCD} {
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

# activity
read_vcd -scope gibis_replay/dut $::env(GIBIS_VCD)
report_activity_annotation -report_unannotated

# power
report_power -digits 6
