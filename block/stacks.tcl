# ----------------------------------------------------------------------
# stacks.tcl  removes the supply via stacks that touch a cell
# ----------------------------------------------------------------------

# Runs before detailed routing, when no cell moves any more. oxadderdeck/block/stacks.py picks
# the stacks on a copy of the database, and the shapes it lists are removed here.
source [file join $::env(BLOCK_DIR) vias.tcl]

set snapshot [file join $::env(RESULTS_DIR) 5_1_grt_stacks.odb]
set listing  [file join $::env(RESULTS_DIR) stacks.txt]
write_db $snapshot
exec env PYTHONPATH=$::env(PROJECT_DIR) openroad -python -exit \
    $::env(PROJECT_DIR)/oxadderdeck/block/stacks.py find --odb $snapshot --list $listing >@ stdout 2>@ stderr
file delete $snapshot

remove_listed_shapes $listing
