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
