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

RESULTS_TABLE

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
