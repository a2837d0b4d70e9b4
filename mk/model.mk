# ----------------------------------------------------------------------------
# model.mk   real-number model and its Icarus testbenches
# ----------------------------------------------------------------------------

MODEL_SOURCES := rtl/sar_logic.sv model/sar_adc_model.sv
MODEL_BENCHES := sine_tb dc_tb logic_tb reset_tb

.PHONY: model

model: $(MODEL_BENCHES:%=build/model/%.vvp)

build/model/%.vvp: model/%.sv $(MODEL_SOURCES)
	@mkdir -p build/model
	$(IVERILOG) -g2012 -s $* -o $@ $(MODEL_SOURCES) $<
