# included from the top-level Makefile; every path is from the project root
# make -j 2 crossings keeps to two simulations at once

SIGNOFF ?= signoff
CROSSING_CONFIG := benches/crossings.toml
CROSSINGS := x_ss_cold_hv x_ff_hot_lv x_ss_lowrc x_ss_lowrc_hot x_ff_highrc x_ff_highrc_cold
CROSSING_BENCHES := tank cover bank osc gmid tail_dc bank_unit varactor_cv
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)/$(corner).log))

.PHONY: crossings crossings_clean

# a missed row is a result and is kept in the summary, but the target still fails on it
crossings: build/crossings/summary.txt
	@if grep -q ', missed' $<; then grep ', missed' $<; echo "crossings: rows missed, see $<"; exit 1; fi
	@echo "crossings: every row met, see $<"

# signoff exits non-zero on a missed row too, so a run counts as failed only when
# its figures line is missing, carries an error, or leaves a row not measured
# the drawn blocks are simulated from build/gds, which all redraws first
build/crossings/%.log: $(CROSSING_CONFIG) signoff/vco.toml signoff/vco.limits.toml netlist/*.spice layout/*.py benches/*.sp benches/*.spice benches/*.py secband_vco/*.py | all
	@mkdir -p $(dir $@)
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	$(SIGNOFF) sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
	  --out build/crossings/$$bench/$$corner > $@.part 2>&1; \
	status=$$?; \
	if ! grep -q "^$$bench $$corner: [a-z0-9_]*=" $@.part || grep -q -e "^$$bench $$corner: .*Error" -e ", not measured" $@.part; then \
	  cat $@.part; echo "crossings: $$bench at $$corner did not run (exit $$status)"; exit 1; \
	fi; \
	if [ $$status -ne 0 ] && ! grep -q ', missed' $@.part; then \
	  cat $@.part; echo "crossings: $$bench at $$corner ended with exit $$status"; exit 1; \
	fi; \
	mv $@.part $@

# signoff shortens a long figures line, so every figure is also taken from the run's own logs
build/crossings/summary.txt: $(CROSSING_LOGS)
	@{ echo "make crossings, $$(date -u +%Y-%m-%d), netlists and layout at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- netlist layout benches signoff || echo ' with uncommitted changes')"; \
	  for log in $^; do \
	    grep -v '^Not a sign-off' $$log; \
	    run=$${log%.log}; bench=$$(basename $$(dirname $$log)); corner=$$(basename $$run); \
	    echo "$$bench $$corner, every figure: $$(cat $$run/spec/$$bench/$$corner/run.log $$run/spec/$$bench/$$corner/post.log 2>/dev/null \
	      | grep -E '^[a-z][a-z0-9_]* = [-+0-9.eE]+$$' | sed 's/ = /=/' | paste -sd' ')"; \
	  done; } > $@
	@echo "wrote $@"

crossings_clean:
	rm -rf build/crossings
