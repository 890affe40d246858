# ----------------------------------------------------------------------
# offsets.tcl  fixes the offset rows before placement
# ----------------------------------------------------------------------

set block        [ord::get_db_block]
set strap_sites  $::env(STRAP_SITES)
set row_cells    $::env(OFFSET_ROW_CELLS)

# dead-logic removal is over, so the cells can join the supply nets
unset_dont_touch [get_cells u_offset*]

# double-height rows, highest first
set rows {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq "DoubleHeightSite"} {
        lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
}
set rows [lsort -integer -decreasing -index 0 $rows]

set cells {}
foreach inst [$block getInsts] {
    if {[string match "u_offset*" [$inst getName]]} {
        lappend cells [list [$inst getName] $inst]
    }
}
set cells [lsort -index 0 $cells]
if {[llength $cells] != 2 * $strap_sites} {
    error "offsets: [llength $cells] offset cells, expected [expr {2 * $strap_sites}]"
}
if {[llength $rows] * $row_cells < [llength $cells]} {
    error "offsets: [llength $rows] double-height rows hold fewer than [llength $cells] cells"
}

# Cell k sits at site offset (k * width) mod STRAP_SITES from the strap grid, so the first
# STRAP_SITES cells take every offset once and the rest take them again mirrored in x.
set k 0
foreach entry $cells {
    set inst   [lindex $entry 1]
    set row    [lindex [lindex $rows [expr {$k / $row_cells}]] 1]
    set site   [$row getSite]
    set width  [expr {[[$inst getMaster] getWidth] / [$site getWidth]}]
    set first  [expr {($width * ($k / $row_cells) * $row_cells) % $strap_sites}]
    set slot   [expr {$first + $width * ($k % $row_cells)}]
    if {$slot + $width > [$row getSiteCount]} {
        error "offsets: [$inst getName] at site $slot runs past row [$row getName]"
    }
    set origin [$row getOrigin]
    set orient [$row getOrient]
    if {$k >= $strap_sites} {
        set orient [dict get {R0 MY MX R180} $orient]
    }
    $inst setOrient $orient
    $inst setLocation [expr {[lindex $origin 0] + $slot * [$site getWidth]}] [lindex $origin 1]
    $inst setPlacementStatus "FIRM"
    incr k
}
puts "offsets: [llength $cells] cells fixed in [expr {($k + $row_cells - 1) / $row_cells}] double-height rows"
