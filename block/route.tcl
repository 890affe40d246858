# ----------------------------------------------------------------------
# route.tcl  prepares the block for detailed routing
# ----------------------------------------------------------------------

# Runs before detailed routing, when no cell moves any more.
source [file join $::env(BLOCK_DIR) stacks.tcl]

# access points
# The detailed router reuses the access points found before global routing (-no_pin_access in
# DETAILED_ROUTE_ARGS), because on the offset rows a second search would take most of the
# stage. Every connected pin and port must therefore hold one, which a cell added since would not.
set lacking {}
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        if {[$iterm getNet] eq "NULL" || [$iterm getSigType] in {POWER GROUND}} {
            continue
        }
        if {[llength [$iterm getPrefAccessPoints]] == 0} {
            lappend lacking "[$inst getName]/[[$iterm getMTerm] getName]"
        }
    }
}
foreach bterm [[ord::get_db_block] getBTerms] {
    if {[$bterm getSigType] in {POWER GROUND}} {
        continue
    }
    set found 0
    foreach bpin [$bterm getBPins] {
        incr found [llength [$bpin getAccessPoints]]
    }
    if {$found == 0} {
        lappend lacking [$bterm getName]
    }
}
if {[llength $lacking] > 0} {
    error "route: [llength $lacking] connected pins without an access point, first [lindex $lacking 0]"
}
puts "route: every connected pin holds an access point"
