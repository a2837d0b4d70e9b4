# ----------------------------------------------------------------------------
# Makefile   build, convert and test the SAR ADC macro
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all circuits convert test unit signoff clean

all: circuits logic

include mk/logic.mk

# ============================================================================
# Generated netlists
# ============================================================================

circuits: circuits/cdac.sp

circuits/cdac.sp: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py > $@

# ============================================================================
# Runs
# ============================================================================

convert: all
	$(SIGNOFF) sim signoff/adc.toml converter --corner tt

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
