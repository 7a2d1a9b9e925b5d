# Logic: gate netlist and d_cosim image

RTL_SOURCES := rtl/outer_counter.sv rtl/decoder.sv rtl/conversion_control.sv rtl/tailtimer_logic.sv
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The kit model of the chain cell is skipped in favour of rtl/cosim_cells.sv.
COSIM_DEFINES := -DFUNCTIONAL -DUNIT_DELAY= -DSKY130_FD_SC_HD__DLYGATE4SD3_1_V

rtl: build/rtl/tailtimer_logic.vvp

build/rtl/tailtimer_logic.v build/rtl/tailtimer_cosim.v &: $(RTL_SOURCES) rtl/synth.tcl
	@mkdir -p build/rtl
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/tailtimer_logic.vvp: rtl/cosim_cells.sv build/rtl/tailtimer_cosim.v
	iverilog -g2012 -s tailtimer_cosim $(COSIM_DEFINES) -o $@ $^ $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

.PHONY: rtl
