# nuthatch: build, the user's targets, and the test that CI runs.
# All scripts are Tcl; `signoff` (the project's sign-off tool) runs the benches.
SHELL := /bin/bash
CORNER ?= tt
CD ?= 1p
RG ?= 0
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl wake enc enc-map plots test core-layout core-png crossings model-check dispersion-model logic-cases logic-rail wake-mismatch unit clean

all: rtl

# The calibration logic, compiled for ngspice's d_cosim (Icarus), with the kit's Verilog of its
# clock-gate cell. -gno-specify: the kit's timing blocks carry edge paths that Icarus declines;
# its messages on the kit's file are kept in build/rtl/iverilog.log, the others are shown.
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL := rtl/cal_sar.sv rtl/cal_sar_cosim.sv
rtl: build/rtl/cal_sar.vvp
build/rtl/cal_sar.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -gno-specify -Wall -s cal_sar_cosim -o $@ $(RTL) $(STDCELL_V)/sg13g2_stdcell.v \
	  $(STDCELL_V)/sg13g2_udp.v > build/rtl/iverilog.log 2>&1 || { cat build/rtl/iverilog.log; exit 1; }
	@grep -v "^$(STDCELL_V)/" build/rtl/iverilog.log || true

# Power-up, baseline settling, calibration search, then a 15k-electron pulse, at one corner.
wake:
	@tclsh scripts/check_args.tcl corner "$(CORNER)"
	@$(MAKE) --no-print-directory rtl
	tclsh scripts/wake.tcl "$(CORNER)"

# The wake-up at ss_1p08_m20 over 8 mismatch samples, four at a time, into doc/wake_mismatch.md;
# exits 1 if a sample's READY comes later than 1.5 us after EN.
wake-mismatch: build/layout/core.gds
	@$(MAKE) --no-print-directory rtl
	tclsh scripts/wake_mismatch.tcl

# .noise at the input, ENC with a 20 ns CR-RC weighting, at one pixel capacitance and Rg code (tt).
enc:
	@tclsh scripts/check_args.tcl cd "$(CD)" rg "$(RG)"
	tclsh scripts/enc.tcl "$(CD)" "$(RG)"

# ENC at tt against Cd (1-5 pF, 0.5 pF steps) and Rg code (0-7), one .noise run a point, three at
# a time: build/enc_map/enc_map.csv and the generated doc/enc_map.md. Exits 1 if a point failed.
enc-map: build/layout/core.gds
	tclsh scripts/enc_map.tcl

# The datasheet's plots, doc/plots/*.png and doc/plots.md: rise and wake from runs of their own
# at tt (build/plots), the ENC map from build/enc_map/enc_map.csv (make enc-map first).
plots: rtl build/layout/core.gds
	tclsh scripts/plot.tcl

# Everything from source, then `signoff run` whole on each configuration in signoff/.
test:
	tclsh scripts/test.tcl

# The logic through the stock OpenROAD flow into a fresh build/flow: slack at slow and fast,
# violations, areas and leakage (the bench `flow`; about 4 minutes on one core).
.PHONY: flow
flow:
	tclsh flow/flow.tcl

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

# The real-number model's parameters from transistor runs at tt, then its rise against theirs.
model-check: build/layout/core.gds
	tclsh scripts/model_check.tcl

# The threshold dispersion of 1000 model channels, their raw offsets drawn from the threshold
# bench's 24 transistor samples at tt (those of the sign-off run in RUN, or a run now),
# beside those samples' own figures (doc/dispersion_model.md).
RUN ?= build/signoff/nuthatch
RUN_NAME ?= the signoff run in $(RUN)
dispersion-model: build/layout/core.gds
	tclsh scripts/dispersion_model.tcl $(RUN) "$(RUN_NAME)"

# The logic bench's sample streams in tests/cases, from the RTL (rerun after a count changes).
logic-cases:
	tclsh scripts/logic_cases.tcl

# The logic on the kit's transistor cells behind its supply switch: the switched rail at wake-up
# against the reset's release, at ss_1p08_m20 and ff_1p32_m20, into doc/logic_rail.md (about 5
# minutes, both corners at once). Exits 1 if a corner misses.
logic-rail:
	tclsh scripts/logic_rail.tcl

# Known answers for the project's own measurement code (tcltest).
unit:
	@mkdir -p build; rc=0; for t in tests/*.test; do log=build/$$(basename $$t).log; \
	  tclsh $$t > $$log 2>&1 || rc=1; \
	  grep -E "^$$(basename $$t):.Total" $$log || { echo "$$t: no summary (see $$log)"; rc=1; }; \
	  grep -qE "^$$(basename $$t):.Total.*Failed.0$$" $$log || rc=1; done; exit $$rc

clean:
	rm -rf build
