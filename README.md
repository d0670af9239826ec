# nuthatch

nuthatch is a power-pulsed charge-sensitive readout channel for hybrid pixel sensors, on IHP
SG13G2 (sg13_lv devices) at 1.2 V: a three-stage charge amplifier whose third-stage gain is set by a
3-bit switched Rg ladder for pixels of 1 to 5 pF, a level shifter and follower, a bias distribution
with power-down, a clocked discriminator, and a 6-bit trim DAC that a SystemVerilog
successive-approximation search sets at every wake-up. Between bunch trains the channel sleeps; on
each wake-up it recalibrates its threshold before the first hit. Headline: a 10-90% rise time of at
most 4 ns on a 1 pF pixel.

Every block is on transistors, the core (charge amplifier and third stage) is drawn, checked and
extracted, the logic goes through the kit's stock OpenROAD flow, and a real-number SystemVerilog
model takes its parameters from the transistors at each corner. `doc/datasheet.md` is the
datasheet.

## 1. Block diagram

```
        Cf 200f (cap_cmim), Rf 500k (rhigh), reset 50k rppd + transmission gate (rst, slp)
      +-----------||----/\/\/------------+
      |                                  |
 IN --+--[S1 NMOS CS]--x1--[S2 NMOS CS]--x2--[S3 PMOS CS, Rg ladder]--+-- CSAOUT
 Cd   |   PMOS load     |  PMOS load  |    rppd load R_L3  rg[2:0]    |
      |  (filtered line)+--Cc--Rz-----+  (Miller + nulling R, S2 only)|
      |   core = csa + stage3, drawn in layout/core.tcl               v
      |   shifter: +0.28 V shift (50 uA x 5.6k) through RB 1M, Cb 6p, NMOS follower 0.65 mA
      |                                                               |
 VTH (periphery reference, 1k + 1p) ------------------> disc --- AOUT (monitor 0.5 pF)
                                  PMOS-input preamp -> op/on <- dac (6-bit, sources current)
                                  StrongARM + SR latch, gated by PWR -> HIT
 IREF (follows EN), EN, RST, PWR --> bias: IREF device, lines, power-down switches
 CLK, EN, HIT, CAL_EN --> cal_sar (SystemVerilog, d_cosim) --> dac[5:0], READY, PWR, RST
                          sequencer on a rail that logic_switch cuts in sleep
```

Signs: a hit is electrons (conventional current out of IN); CSAOUT and AOUT rise; HIT = 1 when
AOUT > VTH (+ trim). Blocks, one hand-written SPICE subcircuit a file, are in `blocks/`
(`csa`, `stage3`, `core`, `shifter`, `bias`, `disc`, `dac`, `channel`, and `logic_switch`, the
supply switch of the logic's sequencer; the Rg code table is `blocks/rg_codes.tcl`); the logic
is `rtl/cal_sar.sv`; the model is `model/nuthatch.sv`;
benches are in `benches/`; the core's layout script is `layout/core.tcl`; the logic's flow script
is `flow/flow.tcl`. In the benches every digital input reaches the channel from a source with
50-80 ps edges through a driver's output resistance, 200 ohm on CLK and 300 ohm on the others
(`benches/drivers.inc`), and VTH through 1 kOhm and 1 pF.

## 2. Results

Every row of the specification, from the CI run (`.ci/run`, which calls `make test`) of commit
4156f85 on a clean clone (2026-12-24, 8 cores, with other runs beside it); the wake rows are
read from the make test run of commit 9ca91e6 (the same wake bench, logic and blocks), and the
model's rows, which the CI run lost to a time-out at one corner, keep the make test run of commit
f5d16cd (a signoff sim of the model bench at ff_1p32_85 on commit 74eb068 gave the same 0.40 %
and 2.31 ns); sleep_current and the flow's rows, which the logic's supply switch changed, are
from the CI run of commit 159df5a. The CPU time below is that of the CI run of commit 74eb068. The corners are tt, ss_1p08_m20, ss_1p08_85, ff_1p32_m20 and
ff_1p32_85. The core is simulated from its extraction (Magic's, C only, parallel fingers merged:
`layout/extract.tcl`) in the rise, noise, wake, power and model benches; the other blocks are not
drawn, so signoff says "on the schematic". `doc/datasheet.md` gives the margins, the sources and
the runs.

| row | limit | worst figure | at | status |
|---|---|---|---|---|
| rise_1p: 10-90% rise at AOUT, 1 pF, code 0, core extracted | <= 4 ns | 2.68 ns (2.29 at tt) | ss_1p08_85 | met |
| rise_5p: 10-90% rise at AOUT, 5 pF, code 7 | <= 10 ns | 4.81 ns (4.05 at tt) | ss_1p08_85 | met |
| phase_margin: every Cd 1-5 pF at its code, and the reset state | >= 45 deg | 70.2 deg (90 points) | ff_1p32_85 | met |
| enc_1p: ENC at 1 pF, code 0, 20 ns CR-RC, core extracted | <= 500 e- | 218 e- (174 at tt) | ff_1p32_85 | met |
| enc_1p_stretch | <= 250 e- | 218 e- (145 at best) | ff_1p32_85 | met (stretch) |
| wake: enable to calibrated and ready (1 pF and 5 pF, worse) | <= 2 us | 1.40 us (1.25 at tt) | ss_1p08_m20 | met |
| wake_stretch | <= 1 us | 1.25 us at best | every corner | missed (stretch) |
| hit_15k, job_tt: a 15 ke- pulse after READY gives a hit | >= 1 | 1 | every corner | met |
| false_hits: no hit between READY and the pulse | 0 | 0 | every corner | met |
| bias_startup: every line within 1 % before the reset is released | 1 | 1 | every corner | met |
| dispersion: threshold after calibration, sigma of 24 samples | <= 400 e- | 275 e- (two samples run again after a solver stall) | tt | met |
| dispersion_raw: before calibration (code 32), printed | none | 3920 e- (make test run of 9ca91e6) | tt | printed |
| active_power, after READY, trim at code 32 | <= 6 mW | 4.68 mW | tt | met |
| sleep_current, CLK running, every cell of the logic included | <= 5 uA | 3.37 uA (1.22 at tt) | ff_1p32_85 | met |
| model_rise: the model's rise against the transistors', 1 pF | <= 15 % | 6.9 % (0.4 at best) | ss_1p08_m20 | met (model) |
| logic_bench: failures of the self-checking bench | 0 | 0 | RTL | met |
| logic_reset: unknown outputs after reset and in sleep | 0 | 0 | RTL | met |
| flow_violations: routing and antenna | 0 | 0 | stock ORFS flow | met |
| flow_setup, flow_hold: worst slack, slow and fast, 5 % derate | >= 0 ns | 0.673 ns, 0.064 ns | slow, fast | met |

The drawn core's own configuration, from the same run, is signed off (SIGNOFF PASS): zero DRC
errors in the kit's KLayout deck, 69 devices and 10 ports matched by netgen, an area of
163.0 x 138.1 um (22506 um2), and its CSAOUT rise at 1 pF, code 0, of at most 2.46 ns (row
csaout_rise, <= 3.5 ns). In the channel's configuration four planted faults are caught (the third
stage's sleep pull-up left out, by sleep_current; Cc drawn with eight units, by rise_1p and by
the model's row model_tr; the SAR's bit 5 on the wrong polarity, by logic_bench; and, in the
core's configuration, a dummy finger with its gate on IN, by lvs). The follower power-down fault
is not caught, since this follower draws nothing in sleep with or without that switch.

The project's own rows hold the blocks' budgets. Met: the shifter's share of ENC (23 e- against
50 e-), the shifter's and follower's own devices (33 e- against 35 e-), the bias lines' share
(15 e- against 40 e-), the load-line filter's (27 e- against 30 e-), ENC at 5 pF, code 7 at tt
(374 e- against 450 e-), the preamplifier's gain at the corners, the dispersion's target (275 e-
against 300 e-) and the model's own rise. The verdict is SIGNOFF OPEN: what fails is in
`signoff/pending`, namely the follower power-down fault and the project's rows that are missed:
the bias lines' settling time (0.33 us at tt against 0.1 us, 0.50 us against 0.2 us), the DAC's
range at the fast corners (11.07 mV against 12.5 mV), the preamplifier's gain at one crossing
(5.98 against 6), the threshold sample's cost (56300-58700 ngspice iterations against 60000, and
two samples over it that stalled and ran again), the noise at the comparator's decision (382 uV
against 337 uV at ss_1p08_85) and the reset's tail (1.76 mV against 0.05 mV at tt).

The wake-up sequence is shorter than the first release's (READY 1.25-1.40 us after EN against
1.78-1.88 us): reset from 40 cycles, a wait after the release bounded at 44, two vote rounds of
16 decisions. The CI run of commit 74eb068 on a clean clone took 104.8 CPU-minutes (user plus system time)
and 19.0 minutes on 8 cores, within the 150 CPU-minutes that the project budgets for a two-core
machine [S5] (doc/failures.md, entries 26 and 28). Its faults check was spoilt by an earlier run
left writing in the same folder (one fault read "holds files that signoff did not write"); the
faults were run again alone on that clone.

## 3. Core layout

The core is drawn by `layout/core.tcl` (Magic, the kit's device generators, wires written out):
S1 as 32 fingers in eight devices with a dummy at each end, the loads of S1 and S2 in one row, the
Rg ladder as a common-centroid row with end dummies, and the MIM capacitors in units of at most
30 um a side. `make core-layout` writes `build/layout/core.gds` and, by `layout/extract.tcl`, the
benches' netlist `build/layout/core_sim.spice` (neither is committed).

![core layout](layout/core.png)

`layout/core.png` is made by `make core-png` (Magic under xvfb-run, then pnmtopng; Debian's
xvfb, xauth and netpbm, which CI does not need).

## 4. Commands

On a fresh machine of this kind (ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen, KLayout,
Yosys, OpenROAD-flow-scripts, the IHP kit and the sign-off tool are part of it; `.ci/run` checks
for them and installs the rest):

    make wake CORNER=ss_1p08_m20   # wake-up, calibration, trip ramp, 1.5k and 15k e- pulses (5 min)
    make enc CD=5p RG=7            # ENC at one point, tt (about a minute)
    make core-layout               # the core from layout/core.tcl, and its extraction
    make model-check               # the model at tt, its rise against the transistors' (1.5 minutes)
    make test                      # build, then signoff run on each configuration (19 min, 8 cores)

`make wake`, `make enc` and `make model-check` print every row that their bench judges, and exit
non-zero only when a row of the specification that binds at that corner is missed or not
measured (or the bench cannot run); stretch rows and the project's own rows are printed as met
or missed, and a row limited to other corners is printed as not judged there.

The other targets: `make rtl` (the logic for d_cosim), `make unit` (the known-answer tests of the
project's own measurement code, `tests/*.test`), `make flow` (the logic through the stock flow,
about 4 minutes), `make core-png`, `make crossings` (each block's shortest bench at the four
corner crossings, doc/crossings.md), and the records too long for CI, each written to `doc/`
with the run that made it: `make enc-map` (ENC against Cd and code on transistors, 72 points
three at a time, 23 minutes with other runs beside it), `make dispersion-model` (1000 model
channels beside the 24 transistor samples), `make wake-mismatch` (the wake bench at
ss_1p08_m20 over 8 mismatch samples, four at a time, doc/wake_mismatch.md), `make logic-rail`
(the whole logic on the kit's transistor cells at wake-up, its switched rail against the reset's
release at two corners, about 5 minutes, doc/logic_rail.md) and `make plots` (the
datasheet's plots, with Debian's gnuplot). `make logic-cases` writes the logic bench's sample
streams in `tests/cases` from the RTL.

## 5. Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). CI
(`.ci/run`, which calls `make test`) runs `signoff run` whole on each configuration in `signoff/`:
`signoff/core.toml` (the drawn core: DRC, LVS, extraction, its CSAOUT rise) and
`signoff/nuthatch.toml` (the channel, every row of the specification, on the extracted core, with
the project's own rows on the blocks' budgets and the planted faults). It
prints `signoff/pending`, the one list of what is not met or not built yet, each with its reason.
The last line of a run is its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list.

## 6. Documents

- `doc/datasheet.md`: the channel, its ports, operating conditions, results, ENC map, wake-up,
  threshold, power, area, the model and the blocks.
- `doc/enc_map.md`, `doc/dispersion_model.md`, `doc/plots.md`: generated records, each naming its
  generator and run.
- `doc/crossings.md`: the blocks' shortest benches at the corner crossings.
- `doc/design_review.rst`: the review table, one row for each case of the plan's reviews (R1-R17;
  S1-S5, M1-M3, N1 and N2 for the second release) and of the first cut's review (C1-C5), with the
  test or run that covers it.
- `doc/failures.md`: each design failure met so far, its cause and its fix.
