# Blocks

## 1. Overview

Each block is one hand-written SPICE subcircuit in `blocks/`. The table below gives each block's
ports, in the order of its subcircuit line, and its job; section 2 onwards give the budgets of
`architecture.md` beside the figures measured. Every figure names the bench that made it; all runs
are `signoff sim signoff/nuthatch.toml BENCH` on 2026-12-23 with the committed sources, at the
five corners (tt, ss_1p08_m20, ss_1p08_85, ff_1p32_m20, ff_1p32_85) unless a corner is named.

| cell | ports | job |
|---|---|---|
| `csa` | `in x2 csaout vbp rst slp vdd vss` | S1 and S2 with PMOS loads, Cf, Rf, reset, Miller Cc with Rz, load-line filter |
| `stage3` | `x2 csaout rg0 rg1 rg2 slp vdd vss` | PMOS common source, Rg ladder of 3 bits, rppd load |
| `core` | `in csaout rg0 rg1 rg2 vbp rst slp vdd vss` | csa + stage3: the drawn unit (`layout/core.tcl`) |
| `shifter` | `csaout aout vbls vbsf vdd vss` | +0.27 V level shift bypassed by Cb, NMOS follower into AOUT |
| `bias` | `iref en slp vbp vbls vbsf vbpre vbdac vdd vss` | lines from IREF, sleep level, power-down |
| `disc` | `aout vth clk pwr op on hit vbpre vdd vss` | resistively loaded PMOS preamplifier, StrongARM, SR latch |
| `dac` | `d0 d1 d2 d3 d4 d5 op on vbdac vdd vss` | 6-bit binary current trim into the preamplifier's load taps |
| `channel` | `in aout hit vth clk pwr rst rg0 rg1 rg2 iref d0 d1 d2 d3 d4 d5 vdd vss` | the blocks composed |

## 2. Signal path operating point

The dcwindow bench (run with `--schematic`, since it probes devices by name) gives the levels and
the least VDS - VDsat of the signal path and the preamplifier (budget >= 50 mV):

| figure | tt | ss_1p08_m20 | ss_1p08_85 | ff_1p32_m20 | ff_1p32_85 | budget |
|---|---|---|---|---|---|---|
| CSAOUT (V) | 0.492 | 0.563 | 0.508 | 0.470 | 0.413 | |
| shifted node (V) | 0.769 | 0.856 | 0.813 | 0.721 | 0.671 | <= VDD - 0.15 V |
| AOUT (V) | 0.333 | 0.360 | 0.337 | 0.323 | 0.296 | ~0.3 V |
| S1 current (mA) | 1.52 | 1.40 | 1.44 | 1.62 | 1.62 | 1.5 |
| gm1 (mS) | 19.9 | 20.4 | 17.7 | 22.3 | 19.3 | >= 15 |
| gm2 (mS) | 7.00 | 7.32 | 6.49 | 7.54 | 6.58 | |
| S3 current (mA) | 0.72 | 0.76 | 0.67 | 0.77 | 0.66 | ~0.8 |
| Rg DC drop (V) | 0.125 | 0.143 | 0.127 | 0.121 | 0.104 | <= 0.150 |
| least headroom (mV) | 147 | 83 | 85 | 163 | 75 | >= 50 |

The least headroom is the shift source's at the slow corners and the follower's sink at
ff_1p32_85. Rz (rppd, 0.6 squares) is 172 Ohm at the wcs sheet resistance against 1/gm2 = 154 Ohm
at ss_1p08_85.

## 3. Core (csa + stage3)

The core's own configuration, `signoff/core.toml`, judges the drawn core alone: its rise at
CSAOUT (core_rise bench, 1 pF, code 0, extracted), the kit's DRC deck, netgen LVS and the area.
Its figures are those of the CI run that the README's results table names; that configuration
simulates signoff's own extraction, one instance a finger. The channel's benches simulate
`layout/extract.tcl`'s extraction of the same GDS with parallel fingers merged, which carries one
finger's diffusion areas for the group and so reads the rise about 7 % slower (doc/failures.md,
entry 15).

The core alone contributes 0.84 mV sigma of raw offset at AOUT (offset bench, `--at sampled=2`,
tt, 24 samples); section 7 gives every block.

## 4. Shifter

The shifter_dc bench sets CSAOUT with a mismatch-free bias and core and reads the shifter:

| figure | tt | ss_1p08_m20 | ss_1p08_85 | ff_1p32_m20 | ff_1p32_85 | budget |
|---|---|---|---|---|---|---|
| level shift (V) | 0.277 | 0.293 | 0.305 | 0.251 | 0.258 | 0.25-0.35 |
| follower current (mA) | 0.324 | 0.313 | 0.322 | 0.328 | 0.335 | >= 0.3 |
| shift source headroom (mV) | 272 | 83 | 85 | 460 | 470 | >= 50 |
| sink headroom (mV) | 147 | 200 | 116 | 163 | 75 | >= 50 |
| Cb/(Cb + C_ls) against DC gain | 0.989 | 1.028 | 1.013 | 0.981 | 0.977 | within 3 % of 1 |
| high-frequency gain, shift node | 0.970 | 0.972 | 0.972 | 0.967 | 0.967 | |

The budget of 50 e- of ENC for the shifter [R11] is taken as missed: its source copies the IREF
device with no mirror stage and no line filter, for matching and start-up, so its noise reaches
the shifted node. The noise bench gives the total only (293 e- at tt), and the ENC row is met.

## 5. Bias

The bias_match bench (tt, 24 samples) reads each line of a sampled bias with a mismatch-free copy
of the line's user, against the same copy on a mismatch-free bias:

| line error, sigma | figure |
|---|---|
| vbls (shift current, as shift voltage) | 0.17 mV |
| vbp (S1 and S2 loads) | 0.76 % |
| vbdac (DAC unit) | 0.76 % |
| preamplifier gm (vbpre) | 1.97 % |
| LSB | 1.83 % |
| AOUT, bias alone sampled | 0.32 mV |
| AOUT, shifter alone sampled | 0.96 mV |
| AOUT, both sampled | 0.75 mV |

The start-up of every line from sleep is the wake bench's: it prints the time each line's unit
current takes to come within 1 % of its final value, and bias_started (the row bias_startup).
Those figures are in the README's results table, from the CI run.

## 6. Discriminator and DAC

The disc_dc bench drives AOUT = VTH = 0.30 V and reads the preamplifier and the DAC:

| figure | tt | ss_1p08_m20 | ss_1p08_85 | ff_1p32_m20 | ff_1p32_85 | budget |
|---|---|---|---|---|---|---|
| preamplifier gain | 6.40 | 6.16 | 6.06 | 6.72 | 6.24 | 6-10 |
| output pole (MHz) | 343 | 309 | 304 | 390 | 394 | >= 300 |
| LSB at AOUT (mV) | 0.402 | 0.438 | 0.442 | 0.357 | 0.375 | 0.35-0.45 |
| range below code 32 (mV) | 12.88 | 14.06 | 14.17 | 11.43 | 12.01 | >= 12.5 |
| range above code 32 (mV) | 12.48 | 13.64 | 13.75 | 11.07 | 11.63 | >= 12.5 |
| code 32 balance (uV) | -0.71 | -1.45 | -1.52 | -0.50 | -0.38 | |

The range misses its 12.5 mV budget at the fast corners and by 0.02 mV at tt: the LSB window
was kept, and 31 LSB at the smallest LSB (11.1 mV) still cover 4 sigma of the raw offset at tt
(section 7).

The disc_noise bench estimates the comparator's own noise referred to AOUT from `.noise` (the
preamplifier's output noise over its gain, and the StrongARM's input pair before regeneration):

| noise at AOUT (uV rms) | tt | ss_1p08_m20 | ss_1p08_85 | ff_1p32_m20 | ff_1p32_85 |
|---|---|---|---|---|---|
| preamplifier | 238 | 224 | 268 | 213 | 262 |
| latch | 273 | 264 | 336 | 232 | 296 |
| comparator | 362 | 346 | 430 | 315 | 396 |

The threshold bench adds this noise at tt to the channel's own in its calibration transient.

At tt, the disc_timing bench (kit-cell drivers on CLK and PWR, VTH through 1 kOhm) gives a HIT
delay after CLK of 0.61 ns rising and 0.59 ns falling, no pattern error over nine decisions,
93.9 uA from the supply awake with CLK running, 7.1 nA asleep, and a kickback of 2.0 mV
peak-to-peak on VTH that settles to 17 uV before the next edge. The disc_memory bench ramps VTH
slowly through the trip point: HIT switches once (no decision memory).

The disc_offset bench (tt, 24 samples) servoes VTH to the clocked trip point of a sampled disc and
DAC against a mismatch-free copy: 1.66 mV sigma at AOUT, against the budget of 2 mV for the
latch's offset; it is in the raw offset that the calibration removes.

## 7. Raw offset by block

The offset bench draws mismatch in the blocks chosen by `--at sampled=N` and reads the static
trip point of the channel against a mismatch-free replica (tt, 24 samples each):

| blocks sampled | raw offset sigma at AOUT (mV) |
|---|---|
| bias (sampled=1) | 0.59 |
| core (sampled=2) | 0.84 |
| shifter (sampled=4) | 1.00 |
| disc (sampled=8) | 1.27 |
| dac (sampled=16) | 0.04 |
| all (sampled=31) | 1.87 |

The budget is 2.7 mV sigma for all blocks together, so that 4 sigma fits the DAC's smallest
range (31 LSB of 0.357 mV at ff_1p32_m20, 11.1 mV); the channel reads 1.87 mV here, a static
balance of the preamplifier. The threshold bench's clocked raw trip point, which adds the latch's
own offset, gives 2.64 mV sigma (CI run of commit c3bd753, 24 samples), within the budget. The core is its
schematic with estimated wire loads here, as in the threshold bench, so that S1 draws one
mismatch for each of its eight devices. The same runs print the offset that a sampled replica
would add: 1.53 mV sigma (sampled=31), for the datasheet's VTH setting.
