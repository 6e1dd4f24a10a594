# ----------------------------------------------------------------------
# Makefile          CICAR build, simulation and test targets
# ----------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: all build sim test pytest signoff pending clean flow

all: build

include mk/cosim.mk
include mk/layout.mk
include mk/records.mk

build: cosim layout

# typical conversion: sixteen DC levels through the whole converter at tt,
# then the model's codes for the same inputs
sim: build
	$(SIGNOFF) sim signoff/cicar.toml dc_levels --corner tt --out build/sim
	@cat build/sim/spec/dc_levels/tt/post.log

# transistor offset record, ten closed-loop samples at tt, ss and ff, about
# 280 CPU-minutes; CI reads offset_cal from the model
.PHONY: calibration-sweep

calibration-sweep: build
	$(SIGNOFF) sim mk/calibration_sweep.toml calibration --out build/calibration_sweep

# comparator offset at the step-a decision on the whole core, two samples at
# each of tt, ss and ff, about 40 CPU-minutes a run; CI runs ss alone
.PHONY: decision-sweep

decision-sweep: build
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim signoff/cicar.toml decision --corner $$corner --samples 2 \
	    --out build/decision_sweep/$$corner || exit 1; \
	done

# mode-change records on the whole converter at tt, too long for CI (make -j2 modes)
MODES := modes_pins modes_ramp

.PHONY: modes $(MODES)

modes: $(MODES)

$(MODES): build
	$(SIGNOFF) sim mk/modes.toml $@ --corner tt --out build/modes/$@

# control logic through the stock OpenROAD flow on sky130hd
flow:
	flow/run.sh

pytest:
	$(PYTHON) -m pytest -q

# The slice and crossing configurations are short, so they run beside the
# converter's and their logs are printed once all three have ended.
signoff: build
	@mkdir -p build
	@$(SIGNOFF) run signoff/cicar_slice.toml > build/signoff_slice.log 2>&1 & slice=$$!; \
	$(SIGNOFF) run signoff/cicar_cross.toml > build/signoff_cross.log 2>&1 & cross=$$!; \
	echo "== signoff run signoff/cicar.toml"; \
	$(SIGNOFF) run signoff/cicar.toml; status=$$?; \
	wait $$slice; slice_status=$$?; \
	wait $$cross; cross_status=$$?; \
	echo "== signoff run signoff/cicar_slice.toml"; \
	cat build/signoff_slice.log; \
	echo "== signoff run signoff/cicar_cross.toml"; \
	cat build/signoff_cross.log; \
	test $$status -eq 0 && test $$slice_status -eq 0 && test $$cross_status -eq 0

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build pytest signoff pending

clean:
	rm -rf build
