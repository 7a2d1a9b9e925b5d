# Logic: gate netlist and d_cosim images

RTL_SOURCES := rtl/outer_counter.sv rtl/decoder.sv rtl/conversion_control.sv rtl/tailtimer_logic.sv
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# Functional cells for the timed model, whose chain cell comes from rtl/cosim_cells.sv
COSIM_DEFINES := -DFUNCTIONAL -DUNIT_DELAY= -DSKY130_FD_SC_HD__DLYGATE4SD3_1_V

# The d_cosim images run the routed netlist of make flow, one image per SDF
# corner, so make rtl needs make flow first.
FLOW_NETLIST := build/flow/tailtimer_logic.v
COSIM_CORNERS := typical slow fast
COSIM_IMAGES := $(COSIM_CORNERS:%=build/rtl/tailtimer_logic_%.vvp)

# OpenSTA writes (min::max) triples and never a typical value. The typical
# SDF holds its one corner in both, so it takes the late value like the slow one.
DELAY_SELECTION_typical := max
DELAY_SELECTION_slow := max
DELAY_SELECTION_fast := min

# Timed cell models. The bleeder cell does not compile in Icarus and is not used.
TIMED_DEFINES := -gspecify -DUNIT_DELAY= -DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_V

# Netlist and SDF rework from the logic bench (plain instance names, wire
# delays folded into the cell delays)
LOGIC_BENCH = python3 -c 'import sys; sys.path.insert(0, "benches"); import logic; sys.stdout.write(logic.$(1)(sys.stdin.read())$(2))'

rtl: build/rtl/tailtimer_logic.v $(COSIM_IMAGES)

build/rtl/tailtimer_logic.v build/rtl/tailtimer_cosim.v &: $(RTL_SOURCES) rtl/synth.tcl
	@mkdir -p build/rtl
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/tailtimer_routed.v: $(FLOW_NETLIST) benches/logic.py
	@mkdir -p build/rtl
	$(call LOGIC_BENCH,plain_netlist) < $< > $@.part || { rm -f $@.part; exit 1; }
	mv $@.part $@

build/rtl/tailtimer_logic_%.sdf: build/flow/tailtimer_logic_%.sdf benches/logic.py
	@mkdir -p build/rtl
	$(call LOGIC_BENCH,prepare_sdf,[0]) < $< > $@.part || { rm -f $@.part; exit 1; }
	mv $@.part $@

# The image annotates its SDF at start-up from an absolute path, because
# signoff runs a copy of the image in the run folder. Icarus warns once for
# every timing check in the kit's models, so its output goes to a log that is
# shown only when the compile fails.
build/rtl/tailtimer_logic_%.vvp: rtl/cosim_wrapper.sv build/rtl/tailtimer_routed.v build/rtl/tailtimer_logic_%.sdf
	iverilog -g2012 -s tailtimer_cosim -T$(DELAY_SELECTION_$*) $(TIMED_DEFINES) \
		-DCOSIM_SDF='"$(abspath build/rtl/tailtimer_logic_$*.sdf)"' -o $@ \
		rtl/cosim_wrapper.sv build/rtl/tailtimer_routed.v $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v \
		> build/rtl/tailtimer_logic_$*.log 2>&1 || { grep -v 'Timing checks are not supported' build/rtl/tailtimer_logic_$*.log; exit 1; }

.PRECIOUS: build/rtl/tailtimer_logic_%.sdf
.PHONY: rtl
