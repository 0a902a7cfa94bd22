# ==============================================================================
# power.tcl  Decimator power at the replayed switching activity
# ==============================================================================
set gibis_files {ODB LIBERTY SDC SPEF VCD}
source [file join [file dirname [info script]] routed.tcl]

# activity
read_vcd -scope gibis_replay/dut $::env(GIBIS_VCD)
report_activity_annotation -report_unannotated

# power
report_power -digits 6
