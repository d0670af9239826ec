# Design failures

Each entry: what failed, the cause, the fix. Figures name the run that made them (scratch runs of
the block under `signoff sim` at the corner given, or the project's benches).

## 1. Bias-line noise copied into the first stage's load (ENC 361 e-)
- What: ENC at 1 pF, code 0, tt: 361 e- (scratch noise bench, ideal 25 uA diode for `vbp`); the
  `vbp` diode alone gave 279 e-.
- Cause: S1's PMOS load is 60 copies of the line's unit, so the diode's noise current reaches the
  input node multiplied by 60 (noise power x60 against the load's own).
- Fix: a 200 kOhm (rhigh) x 4 pF filter on the load line inside the csa, its corner at 0.2 MHz,
  with a transmission gate that shorts the resistor while RST or SLP is high, so that the wake-up is
  not slowed. ENC 252 e- (same bench).

## 2. A MOS gate as filter capacitor made noise (129 e-)
- What: with a 20 x 20 um PMOS gate as the filter's capacitor, that device alone gave 129 e- of ENC.
- Cause: the PSP model gives the MOS capacitor channel and induced-gate noise at the filtered node.
- Fix: a 4 pF cap_cmim (noiseless).

## 3. Level shifter too slow to settle at wake-up, and noisy
- What: first cut 5 uA through 54 kOhm with Cb = 3 pF: R_ls * Cb = 160 ns, so the shifted level
  (0.27 V from zero after sleep) needs ~8.6 time constants, 1.4 us, to reach 0.05 mV: the wake-up
  budget would go to the shifter alone. Its current source, a 14:1 copy of the bias diode, gave
  105 e- (own) and 313 e- (diode) of ENC.
- Cause: the shift is I x R_ls across Cb, so R_ls * Cb sets the settling; a mirrored current source
  carries the diode's noise multiplied by the ratio.
- Fix: 70 uA through 3.9 kOhm with Cb = 5 pF (20 ns, settled inside the reset), the bias diode made
  14 units so that the copy is 1:1, and the source 70 um / 4 um long (a 280 um / 1 um source gave
  induced-gate noise). ENC 203 e- at tt (scratch noise bench).

## 4. Calibration on a drifting baseline (wake bench, first bias cut)
- What: wake bench at tt, first bias cut: READY at 1.51 us (1 pF) and 1.59 us (5 pF), hits right,
  but the trip point that the calibration left lay 0.61 mV (1 pF) and -0.39 mV (5 pF) from balance,
  so t_ready_us = 999 by the bench's check (issue 4, case 3).
- Cause: AOUT was still drifting by ~1 mV over 3 us after the reset: the bias lines had a slow
  tail (vbp moved 0.4 mV between 0.5 and 4 us).
- Fix: see the bias's second cut (status in the README's table).

## 5. The load-line filter's own tail spoilt the calibration (wake bench, tt and ss_1p08_m20)
- What: with the 200 kOhm x 4 pF filter of entry 1, AOUT dipped by 4 mV when RST fell and came
  back with a time constant of ~1.3 us (wake bench, tt: 0.2854 V at 0.8 us, 0.2873 V at 4 us),
  so the calibration, done at ~1.5 us, left its trip point outside +-0.8 mV of balance.
- Cause: the filter node carries the loads' gates too (84 units, ~1.7 pF, so tau ~1.1 us), and
  the bypass gate (~15 kOhm) could not take that node to the line's value within the reset: the
  node was still tens of mV off when the filter engaged.
- Fix: the filter is gone; the loads take the line directly. The line's noise is to be lowered at
  its source instead (a bias diode of several units, so the copy ratio is smaller than 60).
