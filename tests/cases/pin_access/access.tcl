# ----------------------------------------------------------------------
# access.tcl  OpenROAD pin access over a row of double-height cells
# ----------------------------------------------------------------------

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $platform/lef/sg13g2_tech.lef
read_lef $::env(ACCESS_SITE)
read_lef $::env(ACCESS_LEF)
read_verilog $::env(ACCESS_NETLIST)
link_design top

# one row long enough for every instance, two sites apart
set block [ord::get_db_block]
set gap   960
set row   0
foreach inst [$block getInsts] {
    set row [expr {$row + [[$inst getMaster] getWidth] + $gap}]
}
set width [expr {$row / 1000.0 + 20}]
initialize_floorplan -die_area [list 0 0 $width 40] -core_area [list 10 10 [expr {$width - 10}] 30] \
    -site DoubleHeightSite
source $platform/make_tracks.tcl

# every orientation of the site, by the copy number that ends each name
set core   [$block getCoreArea]
set x      [$core xMin]
set orient {R0 MY MX R180}
foreach inst [$block getInsts] {
    regexp {_([0-9]+)$} [$inst getName] -> copy
    $inst setOrient [lindex $orient [expr {$copy % 4}]]
    $inst setOrigin $x [$core yMin]
    $inst setPlacementStatus FIRM
    set x [expr {$x + [[$inst getMaster] getWidth] + $gap}]
}
place_pins -hor_layers Metal3 -ver_layers Metal2
set_routing_layers -signal Metal2-Metal5
pin_access -verbose 1
