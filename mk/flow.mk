# ----------------------------------------------------------------------------
# flow.mk   OpenROAD flow, power and Liberty views of the SAR logic
# ----------------------------------------------------------------------------

# The Liberty views in flow/sar_logic are outputs of the run
FLOW_INPUTS := rtl/sar_logic.sv flow/run.sh \
               $(filter-out %.lib,$(wildcard flow/sar_logic/*))

.PHONY: flow

flow: build/flow/sar_logic/power.rpt

build/flow/sar_logic/power.rpt: $(FLOW_INPUTS)
	flow/run.sh
