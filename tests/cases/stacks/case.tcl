# ----------------------------------------------------------------------
# case.tcl  a strap over one adder's middle-rail crossing
# ----------------------------------------------------------------------

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $::env(PROJECT_DIR)/template/site.lef
read_lef $::env(PROJECT_DIR)/lef/oxa_cells.lef
read_verilog $::env(CASE_DIR)/case.v
link_design stacks_case
initialize_floorplan -die_area {0 0 100 106} -core_area {20.16 22.68 80.16 83.16} -site CoreSite -additional_sites DoubleHeightSite
source $::env(BLOCK_DIR)/tracks.tcl

# the block's power grid with straps every 79 sites, the first 13.6 um into the core
set ::env(STRAP_SITES)  79
set ::env(STRAP_OFFSET) 13.6
source $::env(BLOCK_DIR)/pdn.tcl
pdngen

# The grid is made before the cells are placed, as in the flow. u_under then has its Metal2
# crossings (x 0.155 to 2.395 in the cell) under the VDD strap at x 51.62 to 53.82, and u_clear
# lies 5 um or more from every strap.
set block [ord::get_db_block]
foreach {name x} {u_under 51.36 u_clear 40.32} {
    set inst [$block findInst $name]
    $inst setOrient R0
    $inst setLocation [expr {int($x * 1000)}] 22680
    $inst setPlacementStatus FIRM
}

write_db $::env(RESULTS_DIR)/before.odb
if {[info exists ::env(CASE_REMOVE)]} {
    source $::env(PROJECT_DIR)/block/stacks.tcl
}
write_db $::env(RESULTS_DIR)/after.odb
