PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))

all: cells rtl layout model flow

-include rtl/rtl.mk
-include model/model.mk
-include flow/flow.mk

cells: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# Magic exits 0 after a script error, so the log is checked and the GDS must exist.
layout: build/layout/ring_core.gds

build/layout/ring_core.gds: layout/ring_core.tcl layout/leaves.tcl layout/delay_cell.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@! grep -n 'Error' build/layout/magic.log || { echo "Magic failed on $<, see build/layout/magic.log"; rm -f $@; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

layout-plot: doc/plots/ring_core.png

doc/plots/ring_core.png: build/layout/ring_core.gds doc/plots/layout_plot.py
	klayout -zz -rd gds=build/layout/ring_core.gds -rd png=$@ -r doc/plots/layout_plot.py

# outside CI: the datasheet's curves from runs at the three corners
datasheet-plots: all
	@/usr/bin/python3 -c 'import matplotlib' 2>/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib; }
	doc/plots/run_sweeps.sh
	/usr/bin/python3 doc/plots/datasheet_plots.py build/plots
	/usr/bin/python3 doc/plots/make_plots.py build/plots/convert_tt

# one conversion at typical; INTERVAL_NS sets the interval
convert: all
	python3 benches/convert.py

test: all
	/usr/bin/python3 -m pytest -q tests

signoff: all
	signoff run signoff/tailtimer.toml

# outside CI: the shortest bench of each block at the crossings, and the long wait at ff_hot
crossings: all
	crossings/run.sh

# outside CI: the Stop swept over one ring period on the converting core, ss_cold, two mismatch samples
latch-sweep: all
	signoff sim extra/latch_sweep.toml latch_sweep --corner ss_cold --samples 2

# outside CI: Stops 0.1 and 0.9 step into every fine code, each its own session, at the three corners
fine-sweep: all
	signoff sim extra/fine_sweep.toml sweep

clean:
	rm -rf build

.PHONY: all cells clean convert test signoff layout layout-plot datasheet-plots crossings latch-sweep fine-sweep
