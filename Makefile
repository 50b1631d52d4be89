# Jimco cell library
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIG := signoff/jimco.toml

.PHONY: all gds views extract update-views test check clean

all: gds views extract

gds:
	$(PYTHON) -m jimco gds

views:
	$(PYTHON) -m jimco lef
	$(PYTHON) -m jimco verilog

extract: gds
	signoff extract $(CONFIG)

# Copies the views just written over the committed ones.
update-views: views
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test:
	$(PYTHON) -m pytest -q tests

check: all test
	signoff run $(CONFIG)

clean:
	rm -rf build
