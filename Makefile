PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
comma := ,
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

include rtl/Makefile.inc

.PHONY: all deps pixel engine test signoff layout mismatch crossings countloss spread holdoff model datasheet timing clean

all: rtl layout

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# Whole pixel with the engine at typical, both excess biases
pixel: rtl layout
	signoff sim signoff/thoquen.toml pixel --corner tt --at vex=0.6,1.2

test: deps
	$(PYTHON) -m pytest -q tests

# Drawn blocks, one Magic script each
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# Operating-point spread of the bias currents and the pair, 16 seeds at typical
mismatch:
	signoff sim signoff/records/mismatch.toml opspread --corner tt --samples 16 --out build/mismatch

# RECORDS
# Each writes doc/records/TARGET.txt with the command that made it and its exit status, failures
# too, and fails when its command fails.
RECORDS := countloss spread holdoff model
CORNERS := tt,ss_cold,ss_hot,ff_hot,fs_hot
record = @mkdir -p doc/records; ( echo "$$ make $@"; $(1); status=$$?; \
	echo "exit status $$status"; exit $$status ) > doc/records/$@.txt 2>&1

# Count loss of the pixel on a seeded 50 Mcps train against the model, at tt
countloss: rtl layout
	$(call record,signoff sim signoff/records/countloss.toml countloss --corner tt --out build/countloss)

# Threshold before and after trim over 10,000 model samples, sigmas from the transistors
spread: rtl layout
	$(call record,signoff sim signoff/thoquen.toml model --corner tt --out build/spread_model && \
	  signoff sim signoff/records/mismatch.toml opspread --corner tt --samples 16 --out build/spread_mismatch && \
	  signoff sim signoff/thoquen.toml trim --corner tt --samples 20 --out build/spread_trim && \
	  $(PYTHON) benches/spread.py build/spread_model build/spread_mismatch build/spread_trim)

# Hold-off at its four settings
holdoff: rtl layout
	$(call record,signoff sim signoff/records/holdoff.toml holdoff_settings --corner $(CORNERS) --out build/holdoff_settings)

# The model's fits at the five corners
model: rtl layout
	$(call record,signoff sim signoff/thoquen.toml model --corner $(CORNERS) --out build/model_corners)

# Datasheet plots from the records and the model
datasheet:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py

# Timing diagram of one event from a pixel run at typical
timing: rtl layout
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	signoff sim signoff/thoquen.toml pixel --corner tt --at vex=0.6 --samples 0 --out build/timing
	$(PYTHON) doc/timing.py build/timing/spec/pixel/tt_vex_0.6/pixel.raw \
		"make timing: signoff sim pixel at tt, drawn blocks extracted"

# Crossings of the supply and temperature ranges, once each, outside CI: make -j8 -k crossings
# Each bench runs at most two of its runs at once: a calkept or calphoton run holds about 1.7 GB,
# and calkept has six runs a corner.
# The short benches run at all twenty corners of the range, the whole pixel and the calibration
# with one photon (calphoton, calkept) at eight of them.
CROSSINGS := ff_cold_hv ff_hot_lv ss_hot_hv sf_cold_lv fs_hot_hv fs_hot_lv ss_rc_low ff_rc_high
RANGE := $(foreach process,tt ss ff sf fs,$(foreach supply,lv hv,$(foreach temp,cold hot,r_$(process)_$(supply)_$(temp))))
SHORT_BENCHES := trim holdoff pairstart calend
crossings: $(foreach corner,$(RANGE),$(foreach bench,$(SHORT_BENCHES),build/crossings/$(corner).$(bench).log)) \
	$(foreach corner,$(CROSSINGS),build/crossings/$(corner).pixel.log build/crossings/$(corner).calphoton.log \
		build/crossings/$(corner).calkept.log)
	$(PYTHON) signoff/crossings/table.py

build/crossings/%.log: rtl layout
	@mkdir -p build/crossings
	signoff sim signoff/crossings/thoquen_crossings.toml $(subst .,,$(suffix $*)) --corner $(basename $*) \
		-j 2 --samples 0 $(if $(filter %.pixel %.calend %.calkept,$*),--at vex=0.6$(comma)1.2) --out build/crossings/$* > $@.part 2>&1; \
		status=$$?; mv $@.part $@; exit $$status

signoff: rtl layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "PENDING"; cat signoff/pending

# Engine alone in d_cosim against a stand-in comparator
engine: rtl
	ngspice -b benches/engine_cosim.sp

clean:
	rm -rf build
