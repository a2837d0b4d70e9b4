# ----------------------------------------------------------------------------
# model.mk   real-number model and its Icarus testbenches
# ----------------------------------------------------------------------------

MODEL_SOURCES := rtl/sar_logic.sv model/sar_adc_model.sv
MODEL_BENCHES := sine_tb dc_tb logic_tb reset_tb

# The per-corner parameter files are committed, so they are remade only on
# request from a finished sign-off run of the model bench at tt, slow and
# fast (PARAMS_RUN).
PARAMS_RUN ?= build/signoff/adc/spec

.PHONY: model params

model: $(MODEL_BENCHES:%=build/model/%.vvp)

build/model/%.vvp: model/%.sv $(MODEL_SOURCES)
	@mkdir -p build/model
	$(IVERILOG) -g2012 -s $* -o $@ $(MODEL_SOURCES) $(LOGIC_CELLS) $<

params:
	$(PYTHON) scripts/gen_model_params.py --run $(PARAMS_RUN) --out model/params
