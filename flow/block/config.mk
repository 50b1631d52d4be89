# The compressor block of our row cells, for OpenROAD-flow-scripts on ihp-sg13g2
export DESIGN_NAME = block
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
JIMCO := $(abspath $(BLOCK_DIR)/../..)
ROW_CELLS = jimco_xorxnor2_1 jimco_xorxnor2_2 jimco_mux2_1 jimco_xor2_1 jimco_inv_0 jimco_inv_1 jimco_inv_2 jimco_inv_4

export VERILOG_FILES = $(BLOCK_DIR)/block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# Our views beside the kit's
export ADDITIONAL_TYP_LIBS = $(JIMCO)/lib/jimco_typ_1p20V_25C.lib
export ADDITIONAL_LEFS = $(foreach cell,$(ROW_CELLS),$(JIMCO)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ROW_CELLS),$(JIMCO)/build/gds/$(cell).gds)

# The flops stay sg13g2_dfrbp_1, and the glue is made of kit cells only
export DONT_USE_CELLS = sg13g2_dfrbpq_1 sg13g2_dfrbpq_2 $(ROW_CELLS)

export DIE_AREA = 0 0 76.8 76.44
export CORE_AREA = 9.6 11.34 67.2 64.26

export MAKE_TRACKS = $(BLOCK_DIR)/tracks.tcl
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep.tcl
