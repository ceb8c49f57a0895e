PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/Makefile.inc

.PHONY: all deps pixel engine test signoff clean

all: rtl

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# Whole pixel with the engine at typical, both excess biases
pixel: rtl
	signoff sim signoff/thoquen.toml pixel --corner tt --at vex=0.6,1.2

test: deps
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "PENDING"; cat signoff/pending

# Engine alone in d_cosim against a stand-in comparator
engine: rtl
	ngspice -b benches/engine_cosim.sp

clean:
	rm -rf build
