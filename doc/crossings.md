# Corner crossings

## 1. Crossings run

The specification's rows hold from 1.08 to 1.32 V and from -20 to 85 C; its five corners pair
slow transistors with the low supply and slow passives, fast with the high supply and fast
passives. The four crossings below break those pairings. Each block's shortest bench ran once at
each of them, by `make crossings` (`benches/crossings.toml`, 2026-12-23, the committed sources;
the core is its merged extraction, dcwindow its schematic). The wake runs were made before the
wake bench's final ramp (they started it at 3.3 us from -0.8 mV, now 2.9 us from -0.7 mV); the
ramp reads the trip point that the calibration left, which enters t_ready only through its
0.55 mV bound (met by 0.2 mV or more at every crossing).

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
| CSAOUT rise, 1 pF, code 0 (core_rise), ns | 2.14 | 2.51 | 2.43 | 2.23 | <= 3.5 (core's row) |
| least headroom of the signal path (dcwindow), mV | 216 | 64 | 70 | 211 | >= 50 |
| level shift (shifter_dc), V | 0.300 | 0.255 | 0.251 | 0.305 | 0.25-0.35 |
| follower current (shifter_dc), mA | 0.319 | 0.331 | 0.318 | 0.333 | >= 0.3 |
| Cb/(Cb + C_ls) against DC gain (shifter_dc) | 0.995 | 0.982 | 0.989 | 0.991 | within 3 % of 1 |
| preamplifier gain (disc_dc) | 6.75 | 5.98 | 5.84 | 7.02 | 6-10 |
| preamplifier pole (disc_dc), MHz | 313 | 386 | 374 | 317 | >= 300 |
| LSB at AOUT (disc_dc), mV | 0.420 | 0.381 | 0.376 | 0.416 | 0.35-0.45 |
| HIT delay after CLK, rising (disc_timing), ns | 0.58 | 0.60 | 1.07 | 0.37 | within the 5 ns half cycle |
| decision pattern errors (disc_timing) | 0 | 0 | 0 | 0 | 0 |
| disc and dac sleep current (disc_timing), nA | 6.2 | 48.2 | 11.1 | 6.1 | |
| t_ready, worse of 1 pF and 5 pF (wake), us | 1.77 | 1.77 | 1.77 | 1.77 | <= 2 (row wake) |
| hit_15k, false_hits (wake) | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| bias_started (wake) | 1 | 1 | 1 | 1 | 1 (row bias_startup) |
| slowest bias line within 1 %, 5 pF case (wake), us after EN | 0.34 | 0.29 | 0.36 | 0.27 | 0.2 (budget) |

## 3. Misses

Every row of the specification that these benches judge holds at the four crossings. Two budgets
are missed, and both stand in `signoff/pending`:
- the preamplifier's gain falls below 6 at the two crossings with the low supply and fast
  passives, ff_1p08_85 (5.98) and ss_1p08_85_rcbcs (5.84); its LSB and pole stay in their
  windows there (preamp_gain_crossings);
- the slowest bias line takes 0.27-0.36 us against the 0.2 us budget, while each line has settled
  before the reset is released at 0.57 us (bias_line_time; the row bias_startup holds).
