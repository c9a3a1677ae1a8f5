PYTHON ?= python3
CONFIG := signoff/revtap.toml
BENCH ?= linearity
CORNER ?= typical
SOURCES := rtl/revtap_sar.sv rtl/revtap_sar_cosim.sv

.PHONY: all rtl gmid cdac typical bench signoff test ci clean

all: rtl gmid

rtl: build/rtl/revtap_sar.vvp

build/rtl/revtap_sar.vvp: $(SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s revtap_sar_cosim -o $@ $(SOURCES)

gmid:
	$(PYTHON) sizing/gmid.py --out build/gmid --jobs 8

cdac:
	$(PYTHON) sizing/cdac.py

# the whole converter at the typical corner
typical: rtl
	signoff sim $(CONFIG) linearity --corner typical

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

ci:
	bash .ci/run

clean:
	rm -rf build
