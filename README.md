# nuthatch

nuthatch is a power-pulsed charge-sensitive readout channel for hybrid pixel sensors, on IHP
SG13G2 (sg13_lv devices) at 1.2 V: a three-stage charge amplifier whose third-stage gain is set by a
3-bit switched Rg ladder for pixels of 1 to 5 pF, a level shifter and follower, a bias distribution
with power-down, a clocked discriminator, and a 6-bit trim DAC that a SystemVerilog
successive-approximation search sets at every wake-up. Between bunch trains the channel sleeps; on
each wake-up it recalibrates its threshold before the first hit. Headline: a 10-90% rise time of at
most 4 ns on a 1 pF pixel.

This is a first cut: every block on transistors, every transistor row of the specification with a
bench and a measured figure at five corners. Nothing is drawn yet; the model and the logic flow
come in later issues (see `signoff/pending`).

## Block diagram

```
        Cf 200f (cap_cmim), Rf 500k (rhigh), reset Rrst 50k + gate (rst, slp)
      +-----------||----/\/\/------------+
      |                                  |
 IN --+--[S1 NMOS CS]--x1--[S2 NMOS CS]--x2--[S3 PMOS CS, Rg ladder]--+-- CSAOUT
 Cd   |   PMOS load     |  PMOS load  |    rppd load R_L3  rg[2:0]    |
      |  (filtered line)+--Cc--Rz-----+  (Miller + nulling R, S2 only)|
      |   core = csa + stage3 (the unit to be drawn)                  v
      |            shifter: +0.27 V level shift (70 uA x 3.9k) bypassed by Cb 5p, NMOS follower
      |                                                               |
 VTH (periphery reference) -------------------------> disc --- AOUT (monitor 0.5 pF)
                                  PMOS-input preamp -> op/on <- dac (6-bit, sources current)
                                  StrongARM + SR latch, gated by PWR -> HIT
 IREF (follows EN), EN, RST, PWR --> bias: cascode mirrors, power-down switches -> bias lines
 CLK, EN, HIT, CAL_EN --> cal_sar (SystemVerilog, d_cosim) --> dac[5:0], READY, PWR, RST
```

Signs: a hit is electrons (conventional current out of IN); CSAOUT and AOUT rise; HIT = 1 when
AOUT > VTH (+ trim). Blocks, one hand-written SPICE subcircuit a file, are in `blocks/`
(`csa`, `stage3`, `core`, `shifter`, `bias`, `disc`, `dac`, `channel`; the Rg code table is
`blocks/rg_codes.tcl`); the logic is `rtl/cal_sar.sv`; benches are in `benches/`.

## Results

Every locked row of the specification, from the CI run of `make test` on a clean clone
(`bash .ci/run`, 2026-12-23, 14 minutes on 8 cores (`make test`: 846 s); report in `build/signoff/nuthatch/`). All
figures are on transistors, schematic with estimated wire loads (nothing is drawn yet); the corners
are tt, ss_1p08_m20, ss_1p08_85, ff_1p32_m20, ff_1p32_85. "Pending" rows are in `signoff/pending`.

| row | limit | worst figure | at | status |
|---|---|---|---|---|
| rise_1p: 10-90% rise at AOUT, 1 pF, code 0, core extracted | <= 4 ns | 2.47 ns (1.98 at best) | ss_1p08_85 | met on the schematic; the extracted core is pending (no layout yet) |
| rise_5p: 10-90% rise at AOUT, 5 pF, code 7 | <= 10 ns | 4.56 ns | ss_1p08_85 | met |
| phase_margin: every Cd 1-5 pF at its code, and the reset state | >= 45 deg | 73.7 deg | ff_1p32_85 | met |
| enc_1p: ENC at 1 pF, code 0, 20 ns CR-RC, core extracted | <= 500 e- | 358 e- (295 at tt) | ff_1p32_85 | met on the schematic; the extracted core is pending |
| enc_1p_stretch | <= 250 e- | 358 e- | ff_1p32_85 | missed (stretch) |
| wake: enable to calibrated and ready (1 pF and 5 pF, worse) | <= 2 us | 999 (5 pF: trip point 0.39 mV from balance); 1.61 us at the other four corners | ss_1p08_m20 | met at tt and three corners; missed at ss_1p08_m20 (pending) |
| wake_stretch | <= 1 us | 1.61 us at best | every corner | missed (stretch) |
| hit_15k: a 15 ke- pulse after READY gives a hit | >= 1 | 1 | every corner | met |
| false_hits: no hit between READY and the pulse (1.5 ke- pulse included) | 0 | 0 | every corner | met |
| dispersion: threshold after calibration, sigma of 24 samples | <= 400 e- | no figure from signoff: sample 15 stalled the solver three times; over the other 23 samples (their printed thr_cal_e, computed here) 8254 e-, and 392 e- over the 16 whose code stayed inside the DAC's range | tt | missed and not measured (pending) |
| dispersion_raw: before calibration (code 32), printed | none | over the same 23 samples 20992 e- (no signoff figure, as above) | tt | printed per sample |
| active_power, tt | <= 6 mW | 4.18 mW | tt | met |
| sleep_current, ff_1p32_85, CLK running | <= 5 uA | 0.93 uA | ff_1p32_85 | met |
| model_rise | <= 15 % | not built yet | - | pending (the model comes later) |
| logic_bench, logic_reset | 0 | not built yet | - | pending (the logic flow comes later) |
| flow_violations, flow_setup, flow_hold | 0, >= 0 ns | not built yet | - | pending (the logic flow comes later) |

The channel does its job at typical: it wakes from the sleep operating point, calibrates and is
READY 1.61 us after EN, ignores the 1.5 ke- pulse and fires on the 15 ke- pulse, at every corner
for 1 pF and at four corners for 5 pF. The calibration is good where the raw offset lies within
the DAC's +-12.5 mV: in those samples the calibrated threshold sits within about 1 LSB of the
target. But the offset between a channel and its replica has a sigma of ~14 mV at tt (the bias
block's mirror chain gives the 0.27 V level shift 2.4% sigma of error), so several samples end
at the DAC's end codes and the calibrated dispersion misses its limit by far; the fix belongs to
the bias block (`docs/failures.md`, entry 9). The planted fault x2_sleep_pullup is caught by
sleep_current (1.7 mA); follower_power_down is not, since this follower draws nothing in sleep
with or without that switch (pending).


## Commands

On a fresh machine of this kind (ngspice 45 with d_cosim, Icarus Verilog, the IHP kit and the
sign-off tool are part of it; `.ci/run` installs the rest):

    make wake CORNER=ss_1p08_m20   # power-up, baseline settling, calibration, 1.5k and 15k e- pulses
    make test                      # build from source, then signoff run on each configuration

Also: `make enc CD=5p RG=7` (ENC at one point, tt), `make rtl` (the logic for d_cosim).
`make core-layout` and `make model-check` say that they are not built yet and exit 1.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). CI
(`.ci/run`, which calls `make test`) runs `signoff run` whole on each configuration in `signoff/`
and prints `signoff/pending`, the one list of what is not met or not built yet, each with its
reason. The last line of a run is its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

## Documents

- `docs/failures.md`: each design failure met so far, its cause and its fix.
- `docs/review.md`: the review table, one row for each finding R1-R12 of the plan's design
  review, with the bench or run that shows its fix and the figure.
- `doc/design_review.rst`: the cases of the second review of the plan and what became of them.
