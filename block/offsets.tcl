# ----------------------------------------------------------------------
# offsets.tcl  fixes the offset rows before placement
# ----------------------------------------------------------------------

set block        [ord::get_db_block]
set strap_sites  $::env(STRAP_SITES)
set pattern      "u_*offset*"

# dead-logic removal is over, so the cells can join the supply nets
unset_dont_touch [get_cells $pattern]

# double-height rows, highest first
set rows {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq "DoubleHeightSite"} {
        lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
}
set rows [lsort -integer -decreasing -index 0 $rows]
if {[llength $rows] == 0} {
    error "offsets: no DoubleHeightSite row"
}

# offset cells by master, and every double-height master of the block
set groups  [dict create]
set masters [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set site   [$master getSite]
    set double [expr {$site ne "NULL" && [$site getName] eq "DoubleHeightSite"}]
    if {$double} {
        dict set masters [$master getName] 1
    }
    if {[string match $pattern [$inst getName]]} {
        if {!$double} {
            error "offsets: [$inst getName] is [$master getName], which is no DoubleHeightSite master"
        }
        dict lappend groups [$master getName] [list [$inst getName] $inst]
    }
}
foreach name [lsort [dict keys $masters]] {
    set count [expr {[dict exists $groups $name] ? [llength [dict get $groups $name]] : 0}]
    if {$count != 2 * $strap_sites} {
        error "offsets: $count offset cells of $name, expected [expr {2 * $strap_sites}]"
    }
}

# Cell k of a master sits at site offset (k * width) mod STRAP_SITES from the strap grid, so its
# first STRAP_SITES cells take every offset once and the rest take them again mirrored in x. A
# row starts where the row above left off, up to STRAP_SITES - 1 sites in, so it holds as many
# cells as fit after that margin. Each master starts on a row of its own.
set next 0
foreach name [lsort [dict keys $groups]] {
    set cells [lsort -index 0 [dict get $groups $name]]
    set first_row [lindex [lindex $rows $next] 1]
    if {$first_row eq ""} {
        error "offsets: no double-height row left for $name"
    }
    set site      [$first_row getSite]
    set width     [[[lindex [lindex $cells 0] 1] getMaster] getWidth]
    if {$width % [$site getWidth]} {
        error "offsets: $name is no whole number of sites wide"
    }
    set width     [expr {$width / [$site getWidth]}]
    set a $width
    set b $strap_sites
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    if {$a != 1} {
        error "offsets: $name is $width sites wide, which shares a factor with $strap_sites"
    }
    set row_cells [expr {([$first_row getSiteCount] - ($strap_sites - 1)) / $width}]
    if {$row_cells < 1} {
        error "offsets: a row of [$first_row getSiteCount] sites holds no $name after the margin"
    }
    set used [expr {([llength $cells] + $row_cells - 1) / $row_cells}]
    if {$next + $used > [llength $rows]} {
        error "offsets: [llength $rows] double-height rows hold fewer than the offset cells of $name"
    }

    set k 0
    foreach entry $cells {
        set inst   [lindex $entry 1]
        set row    [lindex [lindex $rows [expr {$next + $k / $row_cells}]] 1]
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
    puts "offsets: [llength $cells] cells of $name fixed in $used double-height rows, $row_cells a row"
    incr next $used
}
