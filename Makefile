# olesum build and checks
PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/olesum.toml
CORE_CONFIG := signoff/core.toml
PYTHON_EXE ?= /opt/eda/bin/python
CORNER ?= typical
export TMPDIR := /tmp

.PHONY: all logic layout test cpu drift convert tight crossings product clean

all: logic layout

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

# LAYOUT
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/core.gds

build/gds/core.gds: layout/core.tcl layout/capacitors.tcl layout/units.tcl layout/mirror.tcl
	mkdir -p build/gds
	rm -f $@; magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/gds/core.log 2>&1 || { tail -20 build/gds/core.log; exit 1; }
	test -s $@

# CHECKS
test: logic layout
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

cpu:
	$(PYTHON) scripts/bench_cpu.py build/signoff/core/spec
	$(PYTHON) scripts/bench_cpu.py build/signoff/olesum/spec

doc/core_layout.png: build/gds/core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/gds/core.gds $@

drift:
	$(PYTHON) -m olesum.drift build/signoff/olesum/spec/mismatch

convert: logic
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER)

# NUMERICAL CHECK
# The typical mismatch run and the linearity bench under the column's tolerances and under tight ones.
# Run as make -j3 tight, outside CI. The single tight linearity run sets its length, about 2.5 hours on 8 cores.
TIGHT_CONFIG := benches/tight.toml
TIGHT := -D reltol=1e-4 -D chgtol=1e-16
TIGHT_PAIRS := mismatch_column mismatch_tight linearity_column linearity_tight
TIGHT_VALUES = $(foreach run,$(1),build/tight/$(run)/spec/values.csv)

# The longest run is listed first, so that make starts it first.
tight: $(call TIGHT_VALUES,linearity_tight mismatch_tight linearity_column mismatch_column)
	$(PYTHON) -m olesum.compare $(call TIGHT_VALUES,$(TIGHT_PAIRS))

TIGHT_BENCH_mismatch := mismatch --corner typical --samples 16 -j 6
TIGHT_BENCH_linearity := linearity --corner typical -j 1

build/tight/%_column/spec/values.csv: logic
	rm -rf build/tight/$*_column
	$(SIGNOFF) sim $(TIGHT_CONFIG) $(TIGHT_BENCH_$*) --out build/tight/$*_column

build/tight/%_tight/spec/values.csv: logic
	rm -rf build/tight/$*_tight
	$(SIGNOFF) sim $(TIGHT_CONFIG) $(TIGHT_BENCH_$*) $(TIGHT) --out build/tight/$*_tight

# CROSSINGS
# Every block bench at the standard corners and at the crossings of the specification's ranges, outside CI.
CROSSINGS_OUT ?= build/crossings
CORNERS_ALL := typical slow fast slow_cold fast_hot_low slow_low_rc fast_high_rc
BLOCK_BENCHES := input_branch reference_path path_swap mirror mirror_settling drift_split bucket bias \
                 comparator comparator_steps nonoverlap level_up level_down
comma := ,
empty :=
space := $(empty) $(empty)
listed = $(subst $(space),$(comma),$(strip $(1)))

crossings: logic
	$(SIGNOFF) sim benches/crossings.toml $(addprefix blk_,$(BLOCK_BENCHES)) -j 2 \
	    --corner $(call listed,$(CORNERS_ALL)) --out $(CROSSINGS_OUT); \
	simulated=$$?; \
	$(PYTHON) scripts/crossings.py $(CROSSINGS_OUT)/spec --corners $(call listed,$(CORNERS_ALL)) \
	    --benches $(call listed,$(addprefix blk_,$(BLOCK_BENCHES))) > $(CROSSINGS_OUT)/table.md; \
	tabled=$$?; \
	cat $(CROSSINGS_OUT)/table.md; \
	test $$simulated = 0 -a $$tabled = 0

# PRODUCT MODE
# 1024-cycle conversions of 1.0 V and their 128-cycle twins at typical, slow and fast and on the fast mismatch
# sample with the largest drift, outside CI. MISMATCH_RUN holds the fast_sample_K folders of a fast mismatch run
# (signoff sim $(CONFIG) mismatch --corner fast --samples 16). About 35 minutes with 4 runs at once.
MISMATCH_RUN ?= build/signoff/olesum.sim.mismatch/spec/mismatch
PRODUCT_OUT ?= build/product

product: logic
	$(PYTHON) scripts/product.py --mismatch-run $(MISMATCH_RUN) --out $(PRODUCT_OUT) --jobs 4

clean:
	rm -rf build
