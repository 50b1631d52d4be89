# Jimco cell library
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIG := signoff/jimco.toml

# Kit cells extracted for the second checks of our measurements, the benches around our cells and the
# decap datasheet
KIT_CELLS := sg13g2_xor2_1 sg13g2_dfrbp_1 sg13g2_buf_1 sg13g2_mux2_1 sg13g2_decap_4 sg13g2_decap_8

# Wall and CPU time of a step, added to build/steps.txt, which .ci/run prints
timed = mkdir -p build && /usr/bin/time -a -o build/steps.txt -f "$(1) %e %U %S"

.PHONY: all gds views extract lib datasheet update-views sizing slice-sizing study decap-study block block-kit block-report test sign-off check clean

all: gds views extract lib datasheet

# make gds CELLS="jimco_mux2_1" draws only the cells named
gds:
	$(call timed,draw) $(PYTHON) -m jimco gds $(CELLS)

views:
	$(call timed,lef) $(PYTHON) -m jimco lef
	$(call timed,verilog) $(PYTHON) -m jimco verilog
	mkdir -p build/benches
	$(PYTHON) -m jimco.benches.cascade deck build/benches/xorxnor_cascade.sp

extract: gds
	$(call timed,extract) signoff extract $(CONFIG)
	$(call timed,extract-kit) signoff extract $(CONFIG) $(KIT_CELLS)

lib: extract
	$(call timed,characterise) $(PYTHON) -m jimco.characterise

datasheet:
	$(call timed,datasheet) $(PYTHON) -m jimco datasheet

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

# Design points of the (5:2) slice against the kit column
slice-sizing: extract
	$(PYTHON) -m jimco.benches.slice_sizing

# Our columns against the kit column: make study N=4 VECTORS=1024
N ?= 4
VECTORS ?= 1024
study: extract
	$(PYTHON) -m jimco.benches.study --bits $(N) --vectors $(VECTORS)

# Decap slices against kit decap cells through the supply impedance of doc/results/decap.md
decap-study: extract
	$(PYTHON) -m jimco.benches.decap_study

# Routed compressor block of our row cells, and the same compressor from kit cells alone
flow = $(if $(FLOW_HOME),$(MAKE) -C $(FLOW_HOME),$(error FLOW_HOME is not set, so OpenROAD-flow-scripts cannot be found))

block: gds
	$(call timed,block) $(flow) DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk WORK_HOME=$(CURDIR)/build/block

block-kit:
	$(call timed,block-kit) $(flow) DESIGN_CONFIG=$(CURDIR)/flow/block_kit/config.mk WORK_HOME=$(CURDIR)/build/block_kit

block-report:
	$(PYTHON) -m jimco.block_report

test:
	$(call timed,pytest) $(PYTHON) -m pytest -q --durations=15 tests

# pytest and the sign-off each keep about half of 8 cores busy, so they run side by side.
check: all block block-kit
	$(MAKE) -j2 --output-sync=target test sign-off

sign-off:
	$(call timed,signoff) signoff run $(CONFIG)

clean:
	rm -rf build
