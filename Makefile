PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))

all: cells rtl

-include rtl/rtl.mk

cells: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# one conversion at typical; INTERVAL_NS sets the interval
convert: all
	python3 benches/convert.py

test: all
	/usr/bin/python3 -m pytest -q tests

signoff: all
	signoff run signoff/tailtimer.toml

clean:
	rm -rf build

.PHONY: all cells clean convert test signoff
