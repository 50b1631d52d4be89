# The same compressor synthesised from kit cells alone, through the block's own flow set-up
export DESIGN_NAME = block
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG))/../block)

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG)))/block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

export DONT_USE_CELLS = sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

export DIE_AREA = 0 0 76.8 76.44
export CORE_AREA = 9.6 11.34 67.2 64.26

export MAKE_TRACKS = $(BLOCK_DIR)/tracks.tcl
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
