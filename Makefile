# nuthatch: build, the user's targets, and the test that CI runs.
# All scripts are Tcl; `signoff` (the project's sign-off tool) runs the benches.
SHELL := /bin/bash
CORNER ?= tt
CD ?= 1p
RG ?= 0
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl wake enc test core-layout core-png crossings model-check clean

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

# The core's layout from layout/core.tcl, into a fresh build/layout (core.gds and the .mag cells),
# and its simulation netlist from layout/extract.tcl (core_sim.spice).
core-layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 < /dev/null
	@test -s build/layout/core.gds || { tail -20 build/layout/magic.log; echo "core-layout: Magic wrote no GDS (build/layout/magic.log)"; exit 1; }
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > extract.log 2>&1 < /dev/null
	@grep -qi '^\.subckt core ' build/layout/core_sim.spice || { tail -20 build/layout/extract.log; echo "core-layout: Magic wrote no netlist (build/layout/extract.log)"; exit 1; }

# The committed picture of the core's layout. Magic plots only with a display (its colours
# come from the display styles), so it runs under xvfb-run, and netpbm converts the PNM.
core-png: build/layout/core.gds
	@command -v xvfb-run >/dev/null && command -v pnmtopng >/dev/null || { echo "core-png: needs Debian's xvfb and netpbm (apt-get install xvfb xauth netpbm)"; exit 1; }
	cd build/layout && xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) ../../layout/plot.tcl > plot.log 2>&1 < /dev/null
	pnmtopng -compression 9 build/layout/core.pnm > layout/core.png

# Each block's shortest bench once at each corner crossing (benches/crossings.toml), outside CI.
# dcwindow probes devices by name, so it runs on the schematic.
CROSS_BENCHES := core_rise dcwindow shifter_dc disc_dc disc_timing wake
crossings: rtl build/layout/core.gds
	mkdir -p build/crossings
	rc=0; for b in $(CROSS_BENCHES); do \
	  signoff sim benches/crossings.toml $$b $$([ $$b = dcwindow ] && echo --schematic) > build/crossings/$$b.log 2>&1 || rc=1; \
	  cat build/crossings/$$b.log; \
	done; exit $$rc

build/layout/core.gds:
	$(MAKE) --no-print-directory core-layout

model-check:
	@echo "model-check: not built yet: the SystemVerilog model comes in a later issue (signoff/pending: nuthatch:model)"; exit 1

clean:
	rm -rf build
