# ----------------------------------------------------------------------
# vias.tcl  removes listed supply shapes from the block
# ----------------------------------------------------------------------

# listing: one shape a line, as net, via or layer name, and x1 y1 x2 y2 in database units (a
# via's position twice)
proc remove_listed_shapes {listing} {
    set wanted [dict create]
    set handle [open $listing]
    foreach line [split [string trim [read $handle]] "\n"] {
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 6} {
            error "stacks: unreadable line '$line' in $listing"
        }
        dict set wanted [join $line " "] 1
    }
    close $handle

    set removed 0
    foreach net [[ord::get_db_block] getNets] {
        foreach swire [$net getSWires] {
            foreach sbox [$swire getWires] {
                if {[$sbox isVia]} {
                    set via [$sbox getBlockVia]
                    if {$via eq "NULL"} {
                        set via [$sbox getTechVia]
                    }
                    lassign [$sbox getViaXY] x y
                    set key [list [$net getName] [$via getName] $x $y $x $y]
                } else {
                    set key [list [$net getName] [[$sbox getTechLayer] getName] \
                                 [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]]
                }
                set key [join $key " "]
                if {[dict exists $wanted $key]} {
                    odb::dbSBox_destroy $sbox
                    dict unset wanted $key
                    incr removed
                }
            }
        }
    }
    if {[dict size $wanted] > 0} {
        error "stacks: [dict size $wanted] listed shapes not found, first [lindex [dict keys $wanted] 0]"
    }
    puts "stacks: removed $removed shapes"
    return $removed
}
