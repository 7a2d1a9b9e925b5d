# Logic through the stock OpenROAD flow (sky130hd), out of tree in build/flow

FLOW_INPUTS := $(addprefix rtl/, outer_counter.sv decoder.sv conversion_control.sv tailtimer_logic.sv) \
	$(wildcard flow/*.mk flow/*.tcl flow/*.sdc flow/*.sh)
FLOW_OUTPUTS := $(addprefix build/flow/tailtimer_logic, .v .spef _slow.sdf _fast.sdf _typical.sdf)

flow: $(FLOW_OUTPUTS)

$(FLOW_OUTPUTS) &: $(FLOW_INPUTS)
	@mkdir -p build/flow
	PDK_ROOT=$(PDK_ROOT) flow/run.sh > build/flow/flow.log 2>&1 || { tail -40 build/flow/flow.log; exit 1; }

.PHONY: flow
