# ----------------------------------------------------------------------
# keep.tcl  protects the offset rows from dead-logic removal
# ----------------------------------------------------------------------

# The offset cells of every master (u_offset000, u_fa28_offset000) drive nothing, so the
# floorplan's dead-logic removal would delete them.
set_dont_touch [get_cells u_*offset*]
