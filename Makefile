# nuthatch: build, the user's targets, and the test that CI runs.
# All scripts are Tcl; `signoff` (the project's sign-off tool) runs the benches.
SHELL := /bin/bash
CORNER ?= tt
CD ?= 1p
RG ?= 0

.PHONY: all rtl wake enc test core-layout model-check clean

all: rtl

# The calibration logic, compiled for ngspice's d_cosim (Icarus).
rtl: build/rtl/cal_sar.vvp
build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# Power-up, baseline settling, calibration search, then a 15k-electron pulse, at one corner.
wake:
	@tclsh scripts/check_args.tcl corner "$(CORNER)"
	@$(MAKE) --no-print-directory rtl
	tclsh scripts/wake.tcl "$(CORNER)"

# .noise at the input, ENC with a 20 ns CR-RC weighting, at one pixel capacitance and Rg code (tt).
enc:
	@tclsh scripts/check_args.tcl cd "$(CD)" rg "$(RG)"
	tclsh scripts/enc.tcl "$(CD)" "$(RG)"

# Everything from source, then `signoff run` whole on each configuration in signoff/.
test:
	tclsh scripts/test.tcl

core-layout:
	@echo "core-layout: not built yet: the core layout comes in a later issue (signoff/pending: nuthatch:core_layout)"; exit 1

model-check:
	@echo "model-check: not built yet: the SystemVerilog model comes in a later issue (signoff/pending: nuthatch:model)"; exit 1

clean:
	rm -rf build
