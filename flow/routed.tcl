# ==============================================================================
# routed.tcl  Routed decimator with its Liberty, SDC and SPEF
# ==============================================================================
# The caller sets gibis_files to the GIBIS_* files that it needs, the four
# below among them, and sources this file at top level so that the SDC's
# variables stay global.
foreach name $gibis_files {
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
