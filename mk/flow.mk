# ----------------------------------------------------------------------------
# flow.mk   OpenROAD flow and power report of the SAR logic
# ----------------------------------------------------------------------------

FLOW_INPUTS := rtl/sar_logic.sv flow/run.sh $(wildcard flow/sar_logic/*)

.PHONY: flow

flow: build/flow/sar_logic/power.rpt

build/flow/sar_logic/power.rpt: $(FLOW_INPUTS)
	flow/run.sh
