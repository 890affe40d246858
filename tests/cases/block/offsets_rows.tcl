# ----------------------------------------------------------------------
# offsets_rows.tcl  the block's offset rows on a small floorplan
# ----------------------------------------------------------------------

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $::env(PROJECT_DIR)/template/site.lef
read_lef $::env(PROJECT_DIR)/lef/oxa_cells.lef
read_verilog $::env(CASE_NETLIST)
link_design offsets_case

initialize_floorplan -die_area $::env(CASE_DIE) -core_area $::env(CASE_CORE) -site CoreSite \
    -additional_sites DoubleHeightSite

# The floorplan adds double-height rows for a netlist with such cells, so a case without them
# removes them.
if {$::env(CASE_DOUBLE) ne "yes"} {
    foreach row [[ord::get_db_block] getRows] {
        if {[[$row getSite] getName] eq "DoubleHeightSite"} {
            odb::dbRow_destroy $row
        }
    }
}

source $::env(PROJECT_DIR)/block/keep.tcl
source $::env(PROJECT_DIR)/block/offsets.tcl

# placed cells and double-height rows, one a line
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    lassign [$inst getLocation] x y
    puts "cell [$inst getName] [[$inst getMaster] getName] $x $y [$inst getOrient] [$inst getPlacementStatus]"
}
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq "DoubleHeightSite"} {
        lassign [$row getOrigin] x y
        puts "row $x $y [$row getSiteCount] [[$row getSite] getWidth] [$row getOrient]"
    }
}
