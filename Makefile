CONFIG := signoff/zamtherm.toml
PYTHON ?= python3
PYTHON_PACKAGES := numpy pytest gdstk
PYTHON_IMPORTS := numpy, pytest, gdstk

# d_cosim loads the compiled RTL at these short settings; the product values stay the defaults
RTL_CONVERSION := build/rtl/zamtherm_control_256
LAYOUT := build/layout/current_core.gds
EXTRACTED := build/pex/current_core.spice

.PHONY: all conversion python rtl layout extracted test plots clean

all: conversion

conversion: rtl extracted
	@mkdir -p build
	signoff sim $(CONFIG) conversion --corner tt | tee build/conversion_tt.log
	@grep -E '^conversion tt:' build/conversion_tt.log | tr ',' '\n' | grep -E 'count=|mu='

# Installs the packages that the project's Python imports, where they are missing
python:
	@$(PYTHON) -c "import $(PYTHON_IMPORTS)" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PYTHON_PACKAGES)

rtl: $(RTL_CONVERSION)

$(RTL_CONVERSION): rtl/zamtherm_control.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -P zamtherm_control.CYCLES=256 -P zamtherm_control.SETTLE=4 -o $@ $<

# The core's GDS is never committed; signoff extracts the netlist that the whole circuit runs.
# It is drawn again every time, because a planted layout fault patches the script in a copy.
layout: python
	$(PYTHON) layout/current_core.py $(LAYOUT)

# The netlist that signoff/zamtherm.toml simulates: Magic's extraction, by the configuration of the
# core alone (that of the macro names this file), with the schematic's selft=0 on every npn13G2
# and without the devices whose terminals all share one net (the dummies tied to vssa).
extracted: layout
	signoff extract signoff/current_core.toml current_core
	$(PYTHON) layout/extracted.py build/extracted/current_core.spice $(EXTRACTED)

test: rtl python
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

plots: conversion
	$(PYTHON) doc/plots.py build/signoff/zamtherm.sim.conversion/spec/conversion/tt/conversion_wave doc/conversion_tt.png

# Rerun after every change to the current core or the sink: the trim search reads this curve.
# Its bench runs at tt alone, so its configuration lives under build/, out of CI's reach.
.PHONY: nominal
nominal: extracted
	@mkdir -p build
	@printf '%s\n' 'include = "signoff/zamtherm.toml"' 'name = "nominal"' '' '[[bench]]' 'name = "nominal_curve"' \
	  'command = "python3 model/nominal_curve.py simulate"' 'cell = ["current_core", "packet_switches"]' > build/nominal.toml
	$(PYTHON) model/nominal_curve.py write --config build/nominal.toml

# Crossings of the specification's ranges, run once outside CI. Their configurations live under
# build/, because CI runs every configuration in signoff/; one for each crossing, so that the
# runs can go side by side.
CROSSING_BENCHES := core_op startup core_loop ota_loop reset_clear pair_charge core_supply conversion
JOBS ?= 6

.PHONY: crossings
crossings: rtl extracted
	@mkdir -p build/crossings
	@crossing() { printf '%s\n' 'include = "signoff/zamtherm.toml"' "name = \"crossing_$$1\"" '' '[[corner]]' \
	    "name = \"$$1\"" "process = \"$$2\"" "vdd = $$3" "temp = $$4" "res = \"$$5\"" "cap = \"$$5\"" "hbt = \"$$5\"" \
	    > build/crossings/$$1.toml; }; \
	  crossing ss_high_cold ss 1.32 0 wcs; \
	  crossing ff_low_hot ff 1.14 70 bcs; \
	  crossing ff_wcs_low_cold ff 1.14 0 wcs; \
	  crossing ss_bcs_high_hot ss 1.32 70 bcs
	@for corner in ss_high_cold ff_low_hot ff_wcs_low_cold ss_bcs_high_hot; do \
	  for bench in $(CROSSING_BENCHES); do echo "$$corner $$bench"; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'at=; [ $$1 = core_supply ] && at="--at temp=37"; \
	    signoff sim build/crossings/$$0.toml $$1 --corner $$0 $$at > build/crossings/$$1.$$0.log 2>&1; true'
	@grep -h -v '^Not a sign-off' build/crossings/*.log

# Stock OpenROAD flow of the control, with its slack at the slow and fast corners.
.PHONY: flow
flow:
	flow/run.sh build/flow

# Mismatch budget of the trim search: the untrimmed error's spread at tt with mismatch left on in
# one class of devices at a time. Its configuration lives under build/, out of CI's reach.
BUDGET_CLASSES := all npn mos rhigh mos_core mos_switches
BUDGET_SAMPLES := 20

.PHONY: budget
budget:
	@mkdir -p build/budget
	@{ printf '%s\n' 'include = "signoff/zamtherm.toml"' 'name = "budget"'; \
	  for class in $(BUDGET_CLASSES); do printf '%s\n' '' '[[bench]]' "name = \"budget_$$class\"" \
	    "command = \"python3 benches/mismatch_budget.py $$class\"" 'cell = ["current_core", "packet_switches"]'; \
	  done; } > build/budget.toml
	@for class in $(BUDGET_CLASSES); do \
	  signoff sim build/budget.toml budget_$$class --corner tt --samples $(BUDGET_SAMPLES) --schematic -j $(JOBS) \
	    --out build/budget/$$class > build/budget/$$class.log 2>&1; \
	  grep -h -v '^Not a sign-off' build/budget/$$class.log; done
	$(PYTHON) benches/mismatch_budget.py summary build/budget --samples $(BUDGET_SAMPLES) $(BUDGET_CLASSES)

# Design review runs, outside CI: the ten states in one transient at slow_cold and fast_hot, the
# nominal draw's trim at gmin 1e-12 and 1e-15 at tt and fast_hot, and the core with every sel
# line low at tt and slow_cold. Their configuration lives under build/, out of CI's reach.
.PHONY: review
review: rtl extracted
	@mkdir -p build/review
	@bench() { printf '%s\n' '' '[[bench]]' "name = \"$$1\"" "command = \"$$2\"" \
	    'cell = ["current_core", "packet_switches", "integrator_ota", "comparator"]'; }; \
	{ printf '%s\n' 'include = "signoff/zamtherm.toml"' 'name = "review"'; \
	  bench rotation_states "python3 benches/rotation_states.py"; \
	  bench trim_gmin_12 "python3 benches/model.py --trim-only --gmin 1e-12"; \
	  bench trim_gmin_15 "python3 benches/model.py --trim-only --gmin 1e-15"; \
	  printf '%s\n' '' '[[bench]]' 'name = "core_select_low"' 'deck = "benches/core_select_low.sp"'; \
	} > build/review.toml
	@{ for corner in slow_cold fast_hot; do echo "rotation_states $$corner"; done; \
	  for corner in tt fast_hot; do echo "trim_gmin_12 $$corner"; echo "trim_gmin_15 $$corner"; done; \
	  for corner in tt slow_cold; do echo "core_select_low $$corner"; done; } | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim build/review.toml $$0 --corner $$1 --out build/review/$$0.$$1 \
	    > build/review/$$0.$$1.log 2>&1; true'
	@grep -h -v '^Not a sign-off' build/review/*.log
