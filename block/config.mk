# ----------------------------------------------------------------------
# config.mk  ORFS configuration of the oxadderdeck block
# ----------------------------------------------------------------------

export BLOCK_DIR          := $(realpath $(dir $(DESIGN_CONFIG)))
export PROJECT_DIR        := $(realpath $(BLOCK_DIR)/..)

export DESIGN_NAME         = oxa_block
export DESIGN_NICKNAME     = oxa_block
export PLATFORM            = ihp-sg13g2

# structural netlist, used as synthesis output
export VERILOG_FILES       = $(BLOCK_DIR)/top.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/top.v
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc

# own cells
export ADDITIONAL_LEFS     = $(PROJECT_DIR)/template/site.lef $(PROJECT_DIR)/lef/oxa_cells.lef
export ADDITIONAL_LIBS     = $(PROJECT_DIR)/lib/oxa_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS      = $(wildcard $(PROJECT_DIR)/build/gds/oxa_*.gds)
export ADDITIONAL_SITES    = DoubleHeightSite

# floorplan
export DIE_AREA            = 0 0 200 200
export CORE_AREA           = 20 20 180 180
export MAKE_TRACKS         = $(BLOCK_DIR)/tracks.tcl
export PDN_TCL             = $(BLOCK_DIR)/pdn.tcl
export PRE_FLOORPLAN_TCL   = $(BLOCK_DIR)/keep.tcl
export POST_PDN_TCL        = $(BLOCK_DIR)/offsets.tcl

# TopMetal1 straps every STRAP_SITES sites, the first centred STRAP_OFFSET um from the core's
# left edge and the other net's half a pitch on
export STRAP_SITES         = 41
export STRAP_OFFSET        = 13.6

# Metal2 pad of the grid's stacks and its spacing to cell metal, in um, from which
# block/make_top.py counts the offset cells; the floorplan and offsets.py measure both again
export STACK_PAD           = 1.84
export STACK_SPACING       = 0.21

# place and route
export PLACE_DENSITY       = 0.60
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# supply stacks that touch a cell are left out once no cell moves any more
export PRE_DETAIL_ROUTE_TCL = $(BLOCK_DIR)/route.tcl

# DETAILED_ROUTE_ARGS replaces the flow's own arguments, which are therefore repeated. The
# detailed router takes the access points found before global routing (route.tcl).
export DETAILED_ROUTE_ARGS  = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
