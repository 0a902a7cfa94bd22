# ==============================================================================
# checks.tcl  Antenna and unrouted nets of the routed decimator
# ==============================================================================
if {![info exists ::env(GIBIS_ODB)] || ![file readable $::env(GIBIS_ODB)]} {
    puts "gibis error: GIBIS_ODB is not a readable file"
    exit 1
}
read_db $::env(GIBIS_ODB)

# antenna
check_antennas

# unrouted signal nets
set unrouted 0
set routed 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        puts "gibis unrouted [$net getName]"
        incr unrouted
    } else {
        incr routed
    }
}
puts "gibis routed_nets $routed"
puts "gibis unrouted_nets $unrouted"
