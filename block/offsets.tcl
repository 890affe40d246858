# ----------------------------------------------------------------------
# offsets.tcl  fixes the offset cells at their site offsets
# ----------------------------------------------------------------------

# Runs once the power grid is built, because each master's offsets follow from the pads of the
# grid's stacks. oxadderdeck/block/offset_rows.py plans them on a copy of the database, and
# the locations it lists are set here.
set block    [ord::get_db_block]
set pattern  "u_*offset*"
set snapshot [file join $::env(RESULTS_DIR) 2_4_offsets.odb]
set listing  [file join $::env(RESULTS_DIR) offsets.txt]

# Dead-logic removal is over, so the cells can join the supply nets. The grid's global
# connection skipped them while they were protected, so it is made again.
set offset_cells [get_cells -quiet $pattern]
if {[llength $offset_cells] > 0} {
    unset_dont_touch $offset_cells
}
global_connect

write_db $snapshot
exec env PYTHONPATH=$::env(PROJECT_DIR) openroad -python -exit \
    $::env(PROJECT_DIR)/oxadderdeck/block/offset_rows.py --odb $snapshot --list $listing >@ stdout 2>@ stderr
file delete $snapshot

# planned locations
set handle [open $listing]
set count 0
while {[gets $handle line] >= 0} {
    if {[llength $line] != 4} {
        error "offsets: unreadable line of $listing: $line"
    }
    lassign $line name x y orient
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        error "offsets: $name of $listing is not in the block"
    }
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus "FIRM"
    incr count
}
close $handle
if {$count != [llength $offset_cells]} {
    error "offsets: $count of [llength $offset_cells] offset cells placed"
}
