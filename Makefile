PYTHON ?= python3
CONFIG := signoff/revtap.toml
BENCH ?= linearity
CORNER ?= typical
SOURCES := rtl/revtap_sar.sv rtl/revtap_sar_cosim.sv
BLOCKS := core cdac sampler drivers pga_amplifier pga_network

.PHONY: all rtl gmid cdac layout $(BLOCKS:%=layout_%) layout_png datasheet_png typical bench crossings model_check signoff test ci clean

all: rtl gmid layout

rtl: build/rtl/revtap_sar.vvp

build/rtl/revtap_sar.vvp: $(SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s revtap_sar_cosim -o $@ $(SOURCES)

gmid:
	$(PYTHON) sizing/gmid.py --out build/gmid --jobs 8

cdac:
	$(PYTHON) sizing/cdac.py

# Each drawn block is built by its own script in its own folder under build/layout, and only
# its own GDS is replaced. Magic exits 0 even when a script stops early, so the GDS is removed
# first and checked after.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(BLOCKS:%=layout_%)

$(BLOCKS:%=layout_%): layout_%: build/layout/revtap_%.gds

.SECONDEXPANSION:
build/layout/revtap_%.gds: $$(wildcard layout/revtap_$$*.tcl layout/revtap_$$*_*.tcl)
	rm -rf build/layout/revtap_$* $@
	mkdir -p build/layout/revtap_$*
	cd build/layout/revtap_$* && $(MAGIC) ../../../layout/revtap_$*.tcl </dev/null >magic.log 2>&1
	test -s build/layout/revtap_$*/revtap_$*.gds || { tail -20 build/layout/revtap_$*/magic.log; exit 1; }
	cp build/layout/revtap_$*/revtap_$*.gds $@

# plot sizes in pixels, each near its block's aspect ratio
PLOT_SIZE_core := 900 600
PLOT_SIZE_cdac := 700 770
PLOT_SIZE_sampler := 1100 550
PLOT_SIZE_drivers := 1200 260
PLOT_SIZE_pga_amplifier := 1100 680
PLOT_SIZE_pga_network := 1000 750

layout_png: layout
	$(foreach block,$(BLOCKS),$${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/revtap_$(block).gds \
		doc/revtap_$(block)_layout.png --width $(word 1,$(PLOT_SIZE_$(block))) --height $(word 2,$(PLOT_SIZE_$(block))) &&) true

# the datasheet's plots from the last sign-off run of the converter
datasheet_png:
	$(PYTHON) doc/plot_datasheet.py build/signoff/revtap/spec

# Every bench simulates the extracted core, so each target that runs one builds the layout too.
typical: rtl layout
	signoff sim $(CONFIG) linearity --corner typical

bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The block benches and lsb_steps once at each crossing of the corners, two runs at a time,
# each in its own folder under build/crossings. CI does not run this.
CROSSINGS := slow_hot fast_cold fast_hot_low_supply slow_cold_low_rc fast_hot_high_rc
CROSSING_BENCHES := lsb_steps core drivers_settling sampler_ron taps pga_loop pga_startup cdac_carry sampler_skew drivers_crosstalk pga_margin

crossings: rtl layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	xargs -P 2 -n 2 sh -c 'signoff sim -j 1 --out build/crossings/$$0/$$1 benches/crossings.toml $$0 --corner $$1 \
		>build/crossings/$$0.$$1.log 2>&1; status=$$?; head -n 1 build/crossings/$$0.$$1.log; exit $$status'

# The macro's operating point at every corner and mismatch sample, each deck rerun with the kit's
# model checks on, which signoff turns off. CI does not run this.
model_check: rtl layout
	bash benches/model_check.sh

signoff: rtl layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

ci:
	bash .ci/run

clean:
	rm -rf build
