# Jimco cell library
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIG := signoff/jimco.toml

# Kit cells extracted for the second checks of our measurements and the benches around our cells
KIT_CELLS := sg13g2_xor2_1 sg13g2_dfrbp_1 sg13g2_buf_1 sg13g2_mux2_1

.PHONY: all gds views extract lib datasheet update-views sizing study block block-kit block-report test check clean

all: gds views extract lib datasheet

# make gds CELLS="jimco_mux2_1" draws only the cells named
gds:
	$(PYTHON) -m jimco gds $(CELLS)

views:
	$(PYTHON) -m jimco lef
	$(PYTHON) -m jimco verilog
	mkdir -p build/benches
	$(PYTHON) -m jimco.benches.cascade deck build/benches/xorxnor_cascade.sp

extract: gds
	signoff extract $(CONFIG)
	signoff extract $(CONFIG) $(KIT_CELLS)

lib: extract
	$(PYTHON) -m jimco.characterise

datasheet:
	$(PYTHON) -m jimco datasheet

# Copies the views just written over the committed ones; Verilog and datasheets read the Liberty.
update-views: lib
	cp build/lib/*.lib lib/
	$(MAKE) views datasheet
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	mkdir -p doc/datasheets
	cp build/datasheets/*.md doc/datasheets/
	cp build/benches/xorxnor_cascade.sp benches/

# Feedback-pair sizes of the XOR-XNOR on the cascade and drive benches
sizing: extract
	$(PYTHON) -m jimco.benches.sizing

# Our columns against the kit column: make study N=4 VECTORS=1024
N ?= 4
VECTORS ?= 1024
study: extract
	$(PYTHON) -m jimco.benches.study --bits $(N) --vectors $(VECTORS)

# Routed compressor block of our row cells, and the same compressor from kit cells alone
flow = $(if $(FLOW_HOME),$(MAKE) -C $(FLOW_HOME),$(error FLOW_HOME is not set, so OpenROAD-flow-scripts cannot be found))

block: gds
	$(flow) DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk WORK_HOME=$(CURDIR)/build/block

block-kit:
	$(flow) DESIGN_CONFIG=$(CURDIR)/flow/block_kit/config.mk WORK_HOME=$(CURDIR)/build/block_kit

block-report:
	$(PYTHON) -m jimco.block_report

test:
	$(PYTHON) -m pytest -q tests

check: all block block-kit test
	signoff run $(CONFIG)

clean:
	rm -rf build
