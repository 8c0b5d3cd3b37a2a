PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vco.toml

.PHONY: all sim test check coil cosim signoff clean

all: coil cosim

coil:
	$(PYTHON) -m secband_vco.coil --check

cosim: build/search_cosim.vvp

build/search_cosim.vvp: rtl/search.sv rtl/search_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/search.sv rtl/search_cosim.sv

sim: cosim
	$(SIGNOFF) sim $(CONFIG) tank --corner tt
	$(SIGNOFF) sim $(CONFIG) cover --corner tt
	$(SIGNOFF) sim $(CONFIG) osc --corner tt

test: coil cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) -f tests/logic.mk logic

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
