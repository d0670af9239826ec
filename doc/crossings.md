# Corner crossings

## 1. Crossings run

The specification's rows hold from 1.08 to 1.32 V and from -20 to 85 C; its five corners pair
slow transistors with the low supply and slow passives, fast with the high supply and fast
passives. The four crossings below break those pairings. Each block's shortest bench ran once at
each of them, by `make crossings` (`benches/crossings.toml`, 2026-12-24, on the sources of commit
f5d16cd; the core is its merged extraction, dcwindow its schematic).

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_1p32_m20 | ss | 1.32 V | -20 C | wcs |
| ff_1p08_85 | ff | 1.08 V | 85 C | bcs |
| ss_1p08_85_rcbcs | ss | 1.08 V | 85 C | bcs |
| ff_1p32_m20_rcwcs | ff | 1.32 V | -20 C | wcs |

## 2. Results

The table below gives each bench's main figures against the specification's rows or the
architecture's budgets.

| figure (bench) | ss_1p32_m20 | ff_1p08_85 | ss_1p08_85_rcbcs | ff_1p32_m20_rcwcs | limit or budget |
|---|---|---|---|---|---|
| CSAOUT rise, 1 pF, code 0 (core_rise), ns | 2.10 | 2.46 | 2.38 | 2.19 | <= 3.5 (core's row) |
| least headroom of the signal path (dcwindow), mV | 230 | 102 | 90 | 231 | >= 50 |
| level shift (shifter_dc), V | 0.300 | 0.255 | 0.251 | 0.305 | 0.25-0.35 |
| follower current (shifter_dc), mA | 0.641 | 0.666 | 0.641 | 0.667 | >= 0.3 |
| high-frequency gain at ls over the DC gain (shifter_dc) | 0.994 | 0.980 | 0.988 | 0.990 | within 3 % of 1 |
| preamplifier gain (disc_dc) | 6.75 | 5.98 | 5.84 | 7.02 | 6-10 |
| preamplifier pole (disc_dc), MHz | 313 | 386 | 374 | 317 | >= 300 |
| LSB at AOUT (disc_dc), mV | 0.420 | 0.381 | 0.376 | 0.416 | 0.35-0.45 |
| HIT delay after CLK, rising (disc_timing), ns | 0.56 | 0.57 | 1.02 | 0.37 | within the 5 ns half cycle |
| decision pattern errors (disc_timing) | 0 | 0 | 0 | 0 | 0 |
| disc and dac sleep current (disc_timing), nA | 6.4 | 48.9 | 11.6 | 6.9 | |
| t_ready, worse of 1 pF and 5 pF (wake), us | 1.78 | 1.78 | 999 (5 pF; 1 pF 1.78) | 1.78 | <= 2 (row wake) |
| hit_15k, false_hits (wake) | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| baseline drift after the vote, worse case (wake), mV | 0.056 | 0.019 | 0.100 | 0.093 | 0.1 (wake bench's bound) |
| trip point left by the calibration, worse case (wake), mV | 0.08 | 0.04 | 0.08 | 0.40 | 0.55 (wake bench's bound) |
| bias_started (wake) | 1 | 1 | 1 | 1 | 1 (row bias_startup) |
| slowest bias line within 1 %, 5 pF case (wake), us after EN | 0.36 | 0.30 | 0.38 | 0.28 | 0.2 (budget) |

The level shift still follows I*R at the crossings [S4]: 0.251-0.305 V against the window of
0.25-0.35 V, the least headroom is 90 mV (the preamplifier's tail at ss_1p08_85_rcbcs) [R4], and
the shifter's high-frequency gain stays within 3 % of its DC gain [R8].

## 3. Misses

Three figures miss here, each named in `doc/failures.md` or `signoff/pending`:
- the wake bench's 5 pF case at ss_1p08_85_rcbcs: the baseline moved by 0.100 mV between the
  vote and the trip ramp, on the wake bench's bound of 0.1 mV, so the case reads t_ready 999
  (READY itself came 1.78 us after EN, code 32). With the follower's restore resistor at
  1 MOhm the crossings' drift is 0.02-0.10 mV, against 0.01-0.06 mV with 500 kOhm and the first
  follower (the same command on commit 34b9923); the five corners give at most 0.032 mV
  (doc/failures.md, entry 29);
- the preamplifier's gain falls below 6 at the two crossings with the low supply and fast
  passives, ff_1p08_85 (5.98) and ss_1p08_85_rcbcs (5.84); its LSB and pole stay in their
  windows there (the project's row preamp_gain_crossing covers the first);
- the slowest bias line takes 0.28-0.38 us against the 0.2 us budget, while each line has settled
  before the reset is released at 0.58 us (the project's rows bias_lines_tt and bias_lines; the
  row bias_startup holds).
