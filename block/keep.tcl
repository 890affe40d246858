# ----------------------------------------------------------------------
# keep.tcl  protects the offset rows from dead-logic removal
# ----------------------------------------------------------------------

# The offset cells drive nothing, so the floorplan's dead-logic removal would delete them.
set_dont_touch [get_cells u_offset*]
