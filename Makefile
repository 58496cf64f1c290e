# AALMIC: build the sequencer model, run the tests, run one conversion set, run the sign-off.
# Everything built goes to build/ (not committed).

SIGNOFF ?= signoff
CONFIG  := signoff/aalmic.toml
PYTHON  ?= python3
PYTHON_EXE ?= python3

.PHONY: all rtl test adc_tt bench signoff layout clean

all: rtl

# Icarus model of the sequencer for d_cosim, and its synthesised netlist
rtl:
	$(MAKE) -C rtl all

# the drawn DAC core: build/gds/dac_core.gds from the Magic script (cells in build/layout)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	rm -rf build/gds/dac_core.gds build/layout
	mkdir -p build/layout build/gds
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > build/layout/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/gds/dac_core.gds

# the project's own tests: measurement code (pytest) and the sequencer's logic benches (Icarus)
test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl test

# one set of conversions of the whole ADC on transistors at the typical corner, fast mode
adc_tt: rtl
	$(SIGNOFF) sim $(CONFIG) adc_tt --corner tt

# any one bench at one corner: make bench BENCH=copy CORNER=ss_cold
BENCH  ?= adc_tt
CORNER ?= tt
bench: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole sign-off; only a last line of SIGNOFF PASS is signed off
signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
