PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vco.toml

include tests/logic.mk
.DEFAULT_GOAL := all

.PHONY: all sim test check coil cosim signoff clean

all: coil cosim

coil:
	$(PYTHON) -m secband_vco.coil --check

cosim: build/search_cosim.vvp

sim: cosim
	$(SIGNOFF) sim $(CONFIG) tank --corner tt
	$(SIGNOFF) sim $(CONFIG) cover --corner tt
	$(SIGNOFF) sim $(CONFIG) osc --corner tt

test: coil cosim logic
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: cosim
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || status=1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build
