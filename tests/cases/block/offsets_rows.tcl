# ----------------------------------------------------------------------
# offsets_rows.tcl  the block's offset cells on a small floorplan
# ----------------------------------------------------------------------

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $::env(PROJECT_DIR)/template/site.lef
read_lef $::env(PROJECT_DIR)/lef/oxa_cells.lef
read_lef $::env(PROJECT_DIR)/tests/cases/block/case_cells.lef
read_verilog $::env(CASE_NETLIST)
link_design offsets_case

source $::env(PROJECT_DIR)/block/keep.tcl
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

# the block's grid, then its offset cells
source $::env(PROJECT_DIR)/block/pdn.tcl
pdngen
source $::env(PROJECT_DIR)/block/offsets.tcl
write_db $::env(CASE_ODB)

# placed cells, their supply pins without a net, and rows, one a line
set block [ord::get_db_block]
set unconnected 0
foreach inst [$block getInsts] {
    lassign [$inst getLocation] x y
    puts "cell [$inst getName] [[$inst getMaster] getName] $x $y [$inst getOrient] [$inst getPlacementStatus]"
    foreach iterm [$inst getITerms] {
        if {[$iterm getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL"} {
            incr unconnected
        }
    }
}
puts "unconnected $unconnected"
foreach row [$block getRows] {
    lassign [$row getOrigin] x y
    puts "row [[$row getSite] getName] $x $y [$row getSiteCount] [[$row getSite] getWidth] [$row getOrient]"
}
