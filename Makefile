# ----------------------------------------------------------------------
# Makefile          CICAR build, simulation and test targets
# ----------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: all build sim test pytest signoff pending clean

all: build

include mk/cosim.mk
include mk/layout.mk

build: cosim layout

# typical conversion: sixteen DC levels through the whole converter at tt.
# signoff sim exits non-zero while model_agreement has no figure, so the
# codes are read from the run itself, which fails here if it gave none.
sim: build
	-$(SIGNOFF) sim signoff/cicar.toml dc_levels --corner tt --out build/sim
	@cat build/sim/spec/dc_levels/tt/post.log
	@grep -q "^code_error_max = " build/sim/spec/dc_levels/tt/post.log

pytest:
	$(PYTHON) -m pytest -q

# The slice configuration is short, so it runs beside the converter's and
# its log is printed once both have ended.
signoff: build
	@mkdir -p build
	@$(SIGNOFF) run signoff/cicar_slice.toml > build/signoff_slice.log 2>&1 & slice=$$!; \
	echo "== signoff run signoff/cicar.toml"; \
	$(SIGNOFF) run signoff/cicar.toml; status=$$?; \
	wait $$slice; slice_status=$$?; \
	echo "== signoff run signoff/cicar_slice.toml"; \
	cat build/signoff_slice.log; \
	test $$status -eq 0 && test $$slice_status -eq 0

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build pytest signoff pending

clean:
	rm -rf build
