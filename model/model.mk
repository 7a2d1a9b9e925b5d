# Timed model of the converter around the synthesised logic

MODEL_SOURCES := model/model_tb.sv model/tailtimer_model.sv

model: build/model/model.vvp

build/model/model.vvp: $(MODEL_SOURCES) rtl/cosim_cells.sv build/rtl/tailtimer_logic.v
	@mkdir -p build/model
	iverilog -g2012 -s model_tb $(COSIM_DEFINES) -o $@ $^ $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

.PHONY: model
