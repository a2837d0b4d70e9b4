# ----------------------------------------------------------------------------
# Makefile   build, convert and test the SAR ADC macro
# ----------------------------------------------------------------------------

PYTHON        ?= python3
PYTHON_EXE    ?= python3
SIGNOFF       ?= signoff
KLAYOUT       ?= klayout
KIT_KLAYOUT   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all circuits layout plots convert crossings midscale test unit signoff clean

all: circuits logic model layout flow

include mk/logic.mk
include mk/model.mk
include mk/flow.mk

# ============================================================================
# Generated netlists
# ============================================================================

circuits: circuits/cdac.sp

circuits/cdac.sp: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py --output $@

# ============================================================================
# Layout
# ============================================================================

layout: build/gds/comparator_core.gds build/gds/cdac.gds build/gds/bootstrap_switch.gds

build/gds/comparator_core.gds: scripts/draw_comparator.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd output=$@ -r scripts/draw_comparator.py

build/gds/cdac.gds: scripts/draw_cdac.py
	@mkdir -p build/gds
	$(PYTHON_EXE) scripts/draw_cdac.py --output $@

build/gds/bootstrap_switch.gds: scripts/draw_bootstrap_switch.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd output=$@ -r scripts/draw_bootstrap_switch.py

# The pictures are committed, so they are remade only on request. The
# datasheet plots need matplotlib, a finished sign-off run at tt, slow and
# fast (PLOT_RUN) and the model's sine record (MODEL_CODES), and PLOTS may
# pick some of transfer, offset and spectrum.
PLOT_RUN    ?= build/signoff/adc/spec
MODEL_CODES ?= build/model/sine_codes.txt
PLOTS       ?=

plots: layout
	for cell in comparator_core cdac bootstrap_switch; do \
	  KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd input=build/gds/$$cell.gds \
	    -rd output=doc/$${cell}_layout.png -r scripts/plot_layout.py || exit 1; \
	done
	$(PYTHON) scripts/plot_datasheet.py --run $(PLOT_RUN) --model-codes $(MODEL_CODES) \
	  --out doc $(PLOTS)

# ============================================================================
# Runs
# ============================================================================

convert: all
	$(SIGNOFF) sim signoff/adc.toml converter --corner tt

# each block's shortest benches at the supply, temperature and passive
# crossings that the sign-off corners leave out
CROSSINGS       := ff_hot_low,ss_hot_low,ff_wcs,ss_bcs
CROSSING_BENCHES := comparator_loop comparator_resolve comparator_noise phase_gen \
                    bootstrap_switch dac_driver powerdown bias

crossings: all
	$(SIGNOFF) sim mk/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --out build/signoff/crossings

# width of code 512 from back-to-back conversions at typical, by a search of
# three rounds that narrows each threshold to 0.04 LSB
midscale: circuits logic layout
	$(PYTHON) scripts/midscale_carry.py --out build/midscale

# ============================================================================
# Tests
# ============================================================================

test: all unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
