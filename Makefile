# olesum build and checks
PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/olesum.toml
CORNER ?= typical
export TMPDIR := /tmp

.PHONY: all logic test cpu convert clean

all: logic

# LOGIC
logic: build/olesum_control.vvp build/olesum_control.spice

build/olesum_control.vvp: rtl/olesum_control.sv | build
	iverilog -g2012 -o $@ $<

build/hd_tt.lib: | build
	cp $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

build/olesum_control.json: rtl/olesum_control.sv scripts/synth.ys build/hd_tt.lib
	yosys -q -l build/synth.log scripts/synth.ys

build/olesum_control.spice: build/olesum_control.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@

build:
	mkdir -p build

# CHECKS
test: logic
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

cpu:
	$(PYTHON) scripts/bench_cpu.py build/signoff/olesum/spec

convert: logic
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER)

clean:
	rm -rf build
