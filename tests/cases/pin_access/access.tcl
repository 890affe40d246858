# ----------------------------------------------------------------------
# access.tcl  OpenROAD pin access over a row of double-height cells
# ----------------------------------------------------------------------

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $platform/lef/sg13g2_tech.lef
read_lef $::env(ACCESS_SITE)
read_lef $::env(ACCESS_LEF)
read_verilog $::env(ACCESS_NETLIST)
link_design top
initialize_floorplan -die_area {0 0 80 40} -core_area {10 10 70 30} -site DoubleHeightSite
source $platform/make_tracks.tcl

# every orientation of the site, side by side
set block  [ord::get_db_block]
set core   [$block getCoreArea]
set x      [$core xMin]
set orient {R0 MY MX R180}
set i 0
foreach inst [$block getInsts] {
    $inst setOrient [lindex $orient [expr {$i % 4}]]
    $inst setOrigin $x [$core yMin]
    $inst setPlacementStatus FIRM
    set x [expr {$x + [[$inst getMaster] getWidth] + 960}]
    incr i
}
place_pins -hor_layers Metal3 -ver_layers Metal2
set_routing_layers -signal Metal2-Metal5
pin_access -verbose 1
