# Design failures

Each entry: what failed, the cause, the fix. Figures name the run that made them (scratch runs of
the block under `signoff sim` at the corner given, or the project's benches).

## 1. Bias-line noise copied into the first stage's load (ENC 361 e-, then ~1000 e-)
- What: ENC at 1 pF, code 0, tt: 361 e- (scratch noise bench, ideal 25 uA diode for `vbp`); the
  `vbp` diode alone gave 279 e-.
- Cause: S1's PMOS load is 60 copies of the line's unit, so the diode's noise current reaches the
  input node multiplied by 60 (noise power x60 against the load's own).
- Fix: an RC filter on the load line inside the csa, bypassed by a transmission gate while RST
  or SLP is high, so that the wake-up is not slowed. With the bias block's cascoded reference chain
  the loads copy that chain x60 to x300, and without the filter the ENC was ~1000 e- (noise bench,
  all corners); with the final 20 kOhm filter it is ~300 e- (entry 4 tells why not larger).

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

## 4. The load-line filter's own tail spoilt the calibration (wake bench)
- What: with the filter of entry 1 (200 kOhm, bypassed while RST is high), AOUT dipped by 4 mV when
  RST fell and came back with a time constant of ~1.3 us (wake bench, tt: 0.2854 V at 0.8 us,
  0.2873 V at 4 us); the calibration, done at ~1.5 us, left its trip point off by more than 0.6 mV.
  With 60 kOhm (~300 ns) the 5 pF wake-up still ended 0.7-0.8 mV off (tt and ss_1p08_85).
- Cause: two parts. The filter node carries the loads' gates (84 units, ~1.7 pF) as well as its
  capacitor, and the bias line itself was still moving by ~1 mV when RST fell after 250 ns, so
  the filter held a wrong value and released it slowly. Any slow drift of S1's current moves IN's
  level, and Cd's charging current through Rf multiplies it at CSAOUT by Rf*Cd/tau (x25 at 5 pF).
- Fix: a 20 kOhm filter (tau ~100 ns; noise bench at tt: 325 e- against 365 e- with 10 kOhm;
  295 e- at tt in the CI run with the final blocks), and a
  minimum reset of 450 ns (RST_MIN 45) so that the line has settled when the filter engages.

## 5. The reset switch was off at mid-rail at the slow, cold corner
- What: wake bench at ss_1p08_m20: the reset held IN for the whole RST_MAX (1 us) and IN charged
  at ~1 uA; the 0.3 um NMOS switch measured 1.7 MOhm there (scratch switch bench).
- Cause: both ends of the reset path sit at VGS1 (~0.55-0.6 V); with a 1.08 V gate an NMOS is in
  weak inversion, and a PMOS with its well on vdd has a raised threshold.
- Fix: a transmission gate (NMOS 2 um, PMOS 4 um with its n-well tied to its rr end): 8.5 kOhm at
  ss_1p08_m20 in series with the 50 kOhm rppd. The reset then ended at RST_MIN at every corner.

## 6. The shifter's source out of saturation at ss_1p08_m20
- What: dcwindow bench at ss_1p08_m20: VDS - VDsat of the level-shift source = -32 mV (its unit
  w=5u l=4u has VDsat 0.25 V; the shifted node sits at 0.87 V).
- Cause: a long, narrow unit chosen for low noise.
- Fix: unit w=10u l=2u (W/L 5, VDsat 0.15 V): +53 mV at ss_1p08_m20, the least in the signal path.

## 7. The comparator remembered its previous decisions (wake bench, ramp after the pulses)
- What: with everything static, HIT over a +0.02 mV-per-cycle ramp of VTH read
  `1111111111111101010101010111111111000000001111...`: decisions up to ~0.5 mV from balance
  depended on the earlier ones, and the 1.5 ke- pulse gave false hits (tt, first disc cut).
- Cause: the StrongARM's outputs drove the NOR SR latch's gates directly; the load they present
  depends on the held HIT state, so each evaluation started unbalanced by ~0.18 mV (referred to
  the latch) according to the last decision.
- Fix: each StrongARM output drives one identical minimum inverter, and the SR latch (now NAND)
  sits behind them; the residual memory is ~9 uV at AOUT (disc's scratch ramp bench, tt).

## 8. Simulator stalls at balance and at source steps ("timestep too small")
- What: wake and threshold runs stopped with "timestep too small" at node hit (the latch at
  balance, where the benches' ramps and servos put it), at READY's step of dVth, and at the steps
  of trrandom noise sources.
- Cause: ideal steps in B-sources and trrandom sources, and a noise-free latch resolving from
  nothing, with reltol 1e-3.
- Fix: dVth, windows and servo rates as smooth functions (PWL gates, v(ready)/vdd), trrandom steps
  through a 0.3 ns RC, rshunt = 1 TOhm, and reltol back to 1e-4 (the kit note's value). A run that
  still stalls is run again with reltol 1e-3, then with first-order Gear (benches/runlib.tcl), and
  says so. Still open: in the CI run one threshold sample of 24 (sample 15) stalled all three times.

## 9. Channel-to-replica offsets beyond the DAC's range (threshold bench, open)
- What: threshold bench, tt, 6 mismatch samples: channel-minus-replica offsets of -2.4, -22.1,
  -9.0, -6.8, -1.7, +20.7 mV (sigma ~14 mV) against the budget of 3 mV sigma; the DAC covers only
  +-12.5 mV, so some samples cannot be calibrated.
- Cause: the level shift is 70 uA x 3.9 kOhm = 0.27 V, and the bias block's mirror chain from IREF
  to the vbls line has 2.4% sigma of random error (bias alone, 24 samples: vbls 2.4%, vbp 2.7%,
  vbsf 4.3%, LSB 7%), so each channel's shift differs from the replica's by several mV.
- Fix: not yet. A reworked bias (vbls defined by IREF's own composite diode in a loop, no mirror
  stage) read vbls 0.18%, vbp 1.2%, vbsf 2.7%, LSB 3.2% on the same bench, but its lines did not
  start up within 100 ns, so it is not installed. The row stays on the pending list.

## 10. Ladder switches too resistive
- What: the third stage's ladder switches (40 um PMOS) measured 12.5% of a unit's resistance at tt
  and 16% at ss_1p08_85 at code 7 (scratch on-resistance bench), against the 10% budget.
- Cause: a 410 ohm unit needs a switch of ~40 ohm; 40 um at minimum length gives 50-65 ohm.
- Fix: 80 um switches: 8.0% at ss_1p08_85, 4.7% at ff_1p32_m20.
