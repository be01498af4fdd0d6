CONFIG := signoff/zamtherm.toml
PYTHON ?= python3

# d_cosim loads the compiled RTL at these short settings; the product values stay the defaults
RTL_CONVERSION := build/rtl/zamtherm_control_256

.PHONY: all conversion rtl test plots clean

all: conversion

conversion: rtl
	signoff sim $(CONFIG) conversion --corner tt | tee build/conversion_tt.log
	@grep -E '^conversion tt:' build/conversion_tt.log | tr ',' '\n' | grep -E 'count=|mu='

rtl: $(RTL_CONVERSION)

$(RTL_CONVERSION): rtl/zamtherm_control.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -P zamtherm_control.CYCLES=256 -P zamtherm_control.SETTLE=4 -o $@ $<

test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

plots: conversion
	$(PYTHON) doc/plots.py build/signoff/zamtherm.sim.conversion/spec/conversion/tt/conversion_wave doc/conversion_tt.png

# Rerun after every change to the current core or the sink: the trim search reads this curve.
# Its bench runs at tt alone, so its configuration lives under build/, out of CI's reach.
.PHONY: nominal
nominal: layout
	@mkdir -p build
	@printf '%s\n' 'include = "signoff/zamtherm.toml"' 'name = "nominal"' '' '[[bench]]' 'name = "nominal_curve"' \
	  'command = "python3 model/nominal_curve.py simulate"' 'cell = ["current_core", "packet_switches"]' > build/nominal.toml
	$(PYTHON) model/nominal_curve.py write --config build/nominal.toml

# Layout of the current core. It needs gdstk from PyPI (pip install gdstk), which .ci/run must
# install beside numpy and pytest.
.PHONY: layout
layout:
	$(PYTHON) layout/current_core.py build/layout/current_core.gds

# Crossings of the specification's ranges, run once outside CI. Their configurations live under
# build/, because CI runs every configuration in signoff/; one for each crossing, so that the
# runs can go side by side.
CROSSING_BENCHES := core_op startup core_loop ota_loop reset_clear pair_charge core_supply trim_search conversion
JOBS ?= 6

.PHONY: crossings
crossings: rtl layout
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

# Core of rotating npn groups, brought up beside the macro's own core before it takes its place.
# Its configuration lives under build/, out of CI's reach. Its benches run on the schematic: on
# the extracted core the state decks do not yet find their operating points.
ROTATION_CORNERS := tt slow_cold fast_hot
ROTATION_SAMPLES := 20
ROTATION_CLASSES := npn mos rhigh
ROTATION_CURVE := model/nominal_curve_rotating.csv

.PHONY: rotation rotation_checks nominal_rotating
build/rotation.toml: Makefile
	@mkdir -p build
	@bench() { printf '%s\n' '' '[[bench]]' "name = \"$$1\"" "command = \"$$2\"" \
	    'cell = ["current_core_rotating", "packet_switches"]'; }; \
	{ printf '%s\n' 'include = "signoff/zamtherm.toml"' 'name = "rotation"' '' '[[cell]]' \
	    'name = "current_core_rotating"' 'schematic = "spice/current_core_rotating.spice"' \
	    'layout = "build/layout/current_core_rotating.gds"' 'parasitics = "c"'; \
	  bench nominal_curve_rotating "python3 model/nominal_curve.py simulate --rotating"; \
	  bench trim_search_rotating "python3 benches/trim_search.py --rotating --curve $(ROTATION_CURVE)"; \
	  bench trim_search_rotating_gmin "python3 benches/trim_search.py --rotating --curve $(ROTATION_CURVE) --gmin 1e-15"; \
	  bench rotation_states "python3 benches/rotation_states.py"; \
	  printf '%s\n' '' '[[bench]]' 'name = "model_rotating"' \
	    'command = "python3 benches/model.py --rotating --curve $(ROTATION_CURVE)"' \
	    'cell = ["current_core_rotating", "packet_switches", "integrator_ota", "comparator"]'; \
	  for class in $(ROTATION_CLASSES); do \
	    bench budget_rotating_$$class "python3 benches/mismatch_budget.py $$class --rotating --curve $(ROTATION_CURVE)"; \
	  done; } > $@

nominal_rotating: build/rotation.toml
	$(PYTHON) model/nominal_curve.py write --rotating --config build/rotation.toml

rotation: build/rotation.toml
	@mkdir -p build/rotation
	@for corner in $(ROTATION_CORNERS); do \
	  signoff sim build/rotation.toml trim_search_rotating --corner $$corner --schematic --samples $(ROTATION_SAMPLES) \
	    -j $(JOBS) --out build/rotation/$$corner > build/rotation/$$corner.log 2>&1; \
	  grep -h -v '^Not a sign-off' build/rotation/$$corner.log; done

# The class split at tt, the draw without mismatch at tt and fast_hot with gmin at 1e-15 beside
# the default 1e-12, and the ten states in one transient against their DC currents at tt
rotation_checks: build/rotation.toml
	@mkdir -p build/rotation
	@signoff sim build/rotation.toml rotation_states --corner tt --schematic --out build/rotation/states \
	  > build/rotation/states.log 2>&1; grep -h -v '^Not a sign-off' build/rotation/states.log
	@for class in $(ROTATION_CLASSES); do \
	  signoff sim build/rotation.toml budget_rotating_$$class --corner tt --schematic --samples $(ROTATION_SAMPLES) \
	    -j $(JOBS) --out build/rotation/budget_$$class > build/rotation/budget_$$class.log 2>&1; \
	  grep -h -v '^Not a sign-off' build/rotation/budget_$$class.log; done
	@for corner in tt fast_hot; do for bench in trim_search_rotating trim_search_rotating_gmin; do \
	  signoff sim build/rotation.toml $$bench --corner $$corner --schematic --out build/rotation/$$bench.$$corner \
	    > build/rotation/$$bench.$$corner.log 2>&1; \
	  grep -h -v '^Not a sign-off' build/rotation/$$bench.$$corner.log; done; done
