# ----------------------------------------------------------------------
# Makefile          CICAR build, simulation and test targets
# ----------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build sim test pytest signoff pending clean

all: build

include mk/cosim.mk

build: cosim

# typical conversion of the whole converter
sim: build
	$(SIGNOFF) sim signoff/cicar.toml sine --corner tt

pytest:
	$(PYTHON) -m pytest -q

signoff: build
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build pytest signoff pending

clean:
	rm -rf build
