# nuthatch

nuthatch is a power-pulsed charge-sensitive readout channel for hybrid pixel sensors, on IHP
SG13G2 (sg13_lv devices) at 1.2 V: a three-stage charge amplifier whose third-stage gain is set by a
3-bit switched Rg ladder for pixels of 1 to 5 pF, a level shifter and follower, a bias distribution
with power-down, a clocked discriminator, and a 6-bit trim DAC that a SystemVerilog
successive-approximation search sets at every wake-up. Between bunch trains the channel sleeps; on
each wake-up it recalibrates its threshold before the first hit. Headline: a 10-90% rise time of at
most 4 ns on a 1 pF pixel.

Every block is on transistors, and the core (charge amplifier and third stage) is drawn, checked
and extracted; every transistor row of the specification has a bench and a figure at its corners.
The real-number model and the logic's flow come in later issues (see `signoff/pending`).

## 1. Block diagram

```
        Cf 200f (cap_cmim), Rf 500k (rhigh), reset 50k rppd + transmission gate (rst, slp)
      +-----------||----/\/\/------------+
      |                                  |
 IN --+--[S1 NMOS CS]--x1--[S2 NMOS CS]--x2--[S3 PMOS CS, Rg ladder]--+-- CSAOUT
 Cd   |   PMOS load     |  PMOS load  |    rppd load R_L3  rg[2:0]    |
      |  (filtered line)+--Cc--Rz-----+  (Miller + nulling R, S2 only)|
      |   core = csa + stage3, drawn in layout/core.tcl               v
      |            shifter: +0.28 V level shift (50 uA x 5.6k) bypassed by Cb 7.4p, NMOS follower
      |                                                               |
 VTH (periphery reference, 1k + 1p) ------------------> disc --- AOUT (monitor 0.5 pF)
                                  PMOS-input preamp -> op/on <- dac (6-bit, sources current)
                                  StrongARM + SR latch, gated by PWR -> HIT
 IREF (follows EN), EN, RST, PWR --> bias: IREF device, lines, power-down switches
 CLK, EN, HIT, CAL_EN --> cal_sar (SystemVerilog, d_cosim) --> dac[5:0], READY, PWR, RST
```

Signs: a hit is electrons (conventional current out of IN); CSAOUT and AOUT rise; HIT = 1 when
AOUT > VTH (+ trim). Blocks, one hand-written SPICE subcircuit a file, are in `blocks/`
(`csa`, `stage3`, `core`, `shifter`, `bias`, `disc`, `dac`, `channel`; the Rg code table is
`blocks/rg_codes.tcl`); the logic is `rtl/cal_sar.sv`; benches are in `benches/`; the core's
layout script is `layout/core.tcl`. In the benches every digital input reaches the channel
through a kit standard cell (`benches/drivers.inc`), and VTH through 1 kOhm and 1 pF.

## 2. Results

Every locked row of the specification, from the CI run of `make test` on a clean clone (`bash
.ci/run` at commit c3bd753, 2026-12-23: 28.9 minutes on 8 cores, `make test` 1732 s; reports in
`build/signoff/core/` and `build/signoff/nuthatch/`). The
corners are tt, ss_1p08_m20, ss_1p08_85, ff_1p32_m20 and ff_1p32_85. The core is simulated from
its extraction (Magic's, C only, parallel fingers merged: `layout/extract.tcl`) in the rise,
noise, wake and power benches; the other blocks are not drawn, so signoff reports the rows as met
"on the schematic". "Pending" rows are in `signoff/pending`.

| row | limit | worst figure | at | status |
|---|---|---|---|---|
| rise_1p: 10-90% rise at AOUT, 1 pF, code 0, core extracted | <= 4 ns | 2.74 ns (2.34 at tt, 2.02 at best) | ss_1p08_85 | met |
| rise_5p: 10-90% rise at AOUT, 5 pF, code 7 | <= 10 ns | 4.88 ns (4.15 at tt) | ss_1p08_85 | met |
| phase_margin: every Cd 1-5 pF at its code, and the reset state | >= 45 deg | 70.8 deg (90 points) | ff_1p32_85 | met |
| enc_1p: ENC at 1 pF, code 0, 20 ns CR-RC, core extracted | <= 500 e- | 333 e- (293 at tt) | ff_1p32_85 | met |
| enc_1p_stretch | <= 250 e- | 333 e- (262 at best) | ff_1p32_85 | missed (stretch) |
| wake: enable to calibrated and ready (1 pF and 5 pF, worse) | <= 2 us | 1.85 us (1.77 at tt) | ss_1p08_m20 | met |
| wake_stretch | <= 1 us | 1.77 us at best | every corner | missed (stretch) |
| hit_15k: a 15 ke- pulse after READY gives a hit | >= 1 | 1 | every corner | met |
| false_hits: no hit between READY and the pulse (1.5 ke- pulse included) | 0 | 0 | every corner | met |
| job_tt: the main function at typical | >= 1 | 1 | tt | met |
| bias_startup: every line within 1 % before the reset is released | 1 | 1 (slowest line 0.46 us, reset released 0.65 us) | ss_1p08_m20 | met |
| dispersion: threshold after calibration, sigma of 24 samples | <= 400 e- | 216 e- (24 of 24 samples, no solver stall) | tt | met |
| dispersion_raw: before calibration (code 32), printed | none | 4268 e- (raw offset 2.64 mV sigma at AOUT) | tt | printed |
| active_power, tt (after READY, trim bypassed at code 32) | <= 6 mW | 4.24 mW | tt | met |
| sleep_current, ff_1p32_85, CLK running | <= 5 uA | 1.25 uA | ff_1p32_85 | met |
| model_rise | <= 15 % | not built yet | - | pending (the model comes later) |
| logic_bench, logic_reset | 0 | not built yet | - | pending (the logic flow comes later) |
| flow_violations, flow_setup, flow_hold | 0, >= 0 ns | not built yet | - | pending (the logic flow comes later) |

The drawn core's own configuration, from the same run, is signed off (SIGNOFF PASS): zero DRC
errors in the kit's KLayout deck, 63 devices and 10 ports matched by netgen, 604 fF of wiring
capacitance, an area of 163.0 x 112.6 um (18357 um2, goal <= 30000), and its CSAOUT rise at
1 pF, code 0, of 1.89-2.49 ns (row csaout_rise, <= 3.5 ns, worst at ss_1p08_85).

The calibration leaves each sample's trip point 0.33 LSB rms from balance (0.13 mV, none beyond
1 LSB; budget 0.19 mV with quantisation), with the comparator's own noise (365 uV rms at AOUT in
sample 1) and the channel's noise (slow 165 uV, fast 192 uV) added to the bench. Each threshold sample took 274-317 s of one
thread, against the 2 CPU-minute budget [R10] (pending). The planted faults: x2_sleep_pullup is
caught by sleep_current (1732 uA) on the extracted core, the dummy gate finger by lvs;
follower_power_down is not caught, since this follower draws nothing in sleep with or without
that switch (pending).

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
the IHP kit and the sign-off tool are part of it; `.ci/run` checks for them and installs the rest):

    make wake CORNER=ss_1p08_m20   # power-up, baseline settling, calibration, 1.5k and 15k e- pulses
    make test                      # build from source, then signoff run on each configuration

Also: `make enc CD=5p RG=7` (ENC at one point, tt), `make rtl` (the logic for d_cosim),
`make core-layout`, `make core-png`, and `make crossings` (each block's shortest bench at the four
corner crossings of `benches/crossings.toml`, about 20 minutes on 8 cores; results in
`doc/crossings.md`).
`make model-check` says that the model is not built yet and exits 1.

## 5. Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). CI
(`.ci/run`, which calls `make test`) runs `signoff run` whole on each configuration in `signoff/`:
`signoff/core.toml` (the drawn core: DRC, LVS, extraction, its CSAOUT rise) and
`signoff/nuthatch.toml` (the channel, every row of the specification, on the extracted core). It
prints `signoff/pending`, the one list of what is not met or not built yet, each with its reason.
The last line of a run is its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list.

## 6. Documents

- `doc/blocks.md`: each block's ports, budgets and measured figures, each naming its bench.
- `doc/crossings.md`: the blocks' shortest benches at the corner crossings.
- `doc/design_review.rst`: the review table, one row for each case of both reviews of the plan
  (R1-R17) and of the first cut's review (C1-C5), with the test or run that covers it.
- `doc/failures.md`: each design failure met so far, its cause and its fix.
