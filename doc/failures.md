# Design failures

Each entry: what failed, the cause, the fix. Figures name the committed bench and run that made
them; where a failure was seen on a scratch bench that the project does not keep, the entry says
so and gives no figure.

## 1. Bias-line noise copied into the first stage's load (ENC ~1000 e-)
- What: ENC at 1 pF, code 0, tt, far above the budget; a scratch noise bench (not kept) with an
  ideal diode for `vbp` showed that the diode's noise was most of it.
- Cause: S1's PMOS load is 60 copies of the line's unit, so the diode's noise current reaches the
  input node multiplied by 60 (noise power x60 against the load's own).
- Fix: an RC filter on the load line inside the csa, bypassed by a transmission gate while RST
  or SLP is high, so that the wake-up is not slowed. With the bias block's cascoded reference chain
  the loads copy that chain x60 to x300, and without the filter the ENC was ~1000 e- (noise bench,
  all corners); with the final 20 kOhm filter it is ~300 e- (entry 4 tells why not larger).

## 2. A MOS gate as filter capacitor made noise
- What: with a 20 x 20 um PMOS gate as the filter's capacitor, that device alone added a large
  share of the ENC (scratch noise bench, not kept).
- Cause: the PSP model gives the MOS capacitor channel and induced-gate noise at the filtered node.
- Fix: a 4 pF cap_cmim (noiseless).

## 3. Level shifter too slow to settle at wake-up, and noisy
- What: first cut 5 uA through 54 kOhm with Cb = 3 pF: R_ls * Cb = 160 ns, so the shifted level
  (0.27 V from zero after sleep) needs ~8.6 time constants, 1.4 us, to reach 0.05 mV: the wake-up
  budget would go to the shifter alone. Its current source, a 14:1 copy of the bias diode, added
  the diode's noise multiplied by the ratio (scratch noise bench, not kept).
- Cause: the shift is I x R_ls across Cb, so R_ls * Cb sets the settling; a mirrored current source
  carries the diode's noise multiplied by the ratio.
- Fix: 70 uA through 3.9 kOhm with Cb = 5 pF (20 ns, settled inside the reset), the bias diode made
  14 units so that the copy is 1:1, and the source 70 um / 4 um long (a 280 um / 1 um source gave
  induced-gate noise).
  Since reworked for matching (entry 9): 50 uA, copied from the IREF device with no mirror
  stage, through 5.6 kOhm, with Cb = 7.4 pF. Its share of the ENC is now measured by the noise
  bench (shifter_enc_e) and misses its budget (signoff/pending, shifter_noise).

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
  293 e- at tt in the CI run of commit c3bd753, with the final blocks), and a minimum reset of
  450 ns (RST_MIN 45) so that the line has settled when the filter engages.

## 5. The reset switch was off at mid-rail at the slow, cold corner
- What: wake bench at ss_1p08_m20: the reset held IN for the whole RST_MAX (1 us) and IN charged
  at ~1 uA; the 0.3 um NMOS switch was nearly off there (scratch switch bench, not kept).
- Cause: both ends of the reset path sit at VGS1 (~0.55-0.6 V); with a 1.08 V gate an NMOS is in
  weak inversion, and a PMOS with its well on vdd has a raised threshold.
- Fix: a transmission gate (NMOS 2 um, PMOS 4 um with its n-well tied to its rr end), small
  against the 50 kOhm rppd in series. The reset then ended within its bound at every corner (wake
  bench, every corner).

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
  sits behind them. The disc_memory bench gives the trip point after a run of 1s and after a run
  of 0s (doc/datasheet.md, section 11.5).

## 8. Simulator stalls at balance and at source steps ("timestep too small")
- What: wake and threshold runs stopped with "timestep too small" at node hit (the latch at
  balance, where the benches' ramps and servos put it), at READY's step of dVth, and at the steps
  of trrandom noise sources.
- Cause: ideal steps in B-sources and trrandom sources, and a noise-free latch resolving from
  nothing, with reltol 1e-3.
- Fix: dVth, windows and servo rates as smooth functions (PWL gates, v(ready)/vdd), trrandom steps
  through a 0.3 ns RC, a shunt of 10 pS from every node (rshunt = 1e11; 1 pS still left two
  threshold samples of 24 and the 5 pF wake case at tt stalled at a decision, and 10 pS ran all
  three through, in reruns of those decks), and reltol back to 1e-4 (the kit note's value).
  A run that still stalls is run again with reltol 2e-4, then 1e-3, then with first-order
  Gear (benches/runlib.tcl; entry 37), keeps the stalled log, and says so on its line.

## 9. Channel-to-replica offsets beyond the DAC's range (threshold bench)
- What: threshold bench, tt, 6 mismatch samples: channel-minus-replica offsets of -2.4, -22.1,
  -9.0, -6.8, -1.7, +20.7 mV (sigma ~14 mV) against the budget of 2.7 mV sigma; the DAC covers
  only +-12.5 mV, so some samples could not be calibrated (first cut).
- Cause: the level shift is a current times a resistor, and the bias block's mirror chain from
  IREF to the vbls line had 2.4% sigma of random error (bias alone, 24 samples: vbls 2.4%, vbp
  2.7%, vbsf 4.3%, LSB 7%), so each channel's shift differed from the replica's by several mV;
  S1's and the follower's VGS added the kit's per-instance length draw (entry 11).
- Fix: the shift source copies the IREF device itself (the same 10u/4u unit, no mirror stage
  between), the IREF device's gate driven by a PMOS follower so that the line still starts
  within the reset; S1 as eight devices and the follower as four. Raw offset 1.87 mV sigma at
  AOUT with every block sampled (offset bench, tt, 24 samples), 0.59 mV from the bias alone;
  the dispersion row is met (README, results).

## 10. Ladder switches too resistive
- What: the third stage's ladder switches (40 um PMOS) were above 10% of a unit's resistance at
  code 7 at tt and ss_1p08_85 (scratch on-resistance bench, not kept), against the 10% budget.
- Cause: a 410 ohm unit needs a switch of ~40 ohm; 40 um at minimum length gives 50-65 ohm.
- Fix: 80 um switches, half the on-resistance (the dcwindow bench holds their VDS in its window).

## 11. S1's threshold spread from the kit's length draw (offset bench)
- What: the core alone, sampled, gave a VGS1 spread of 2.2 mV with S1 as one device of
  w=160u l=0.13u (the offset bench on that earlier S1, tt, 24 samples).
- Cause: the kit draws a length error once per instance (about 2 nm), not per finger, and at
  l=0.13u the threshold is steep in L, so one instance carries the whole error.
- Fix: S1 as eight separate devices of four fingers at l=0.15u: 0.94 mV (the same bench). The
  follower in the shifter is four instances for the same reason.

## 12. The 5 pF reset released with the baseline outside the DAC's range (wake bench)
- What: at ss_1p08_m20 with 5 pF, code 7, the trip point that the calibration left lay 0.39 mV
  from balance (first cut's CI run; 0.3 mV bound then): the reset ended while the baseline was
  still beyond code 0, and the searches settled on a baseline still moving.
- Cause: the reset ended after four HIT = 0 decisions at code 0, which only says that the
  baseline is below one end of the range, not inside it.
- Fix: in RESET the DAC alternates codes 0 and 63; the reset ends after four decisions in a row
  that find the baseline inside the range (HIT = 0 at code 0, HIT = 1 at code 63). Wake bench,
  ss_1p08_m20, 5 pF: reset released 0.65 us after EN, drift 0.016 mV after the vote, t_ready
  1.85 us (CI run of commit c3bd753).

## 13. The wake bound was finer than a noise-free vote resolves
- What: with the 0.3 mV bound on the trip point, runs whose baseline had settled still failed.
- Cause: a transient without noise gives the comparator no dither, so the vote's count is all
  or nothing at each code and resolves the balance no finer than 1 LSB.
- Fix: the wake bench bounds the baseline's movement directly (0.1 mV between the vote and the
  pulses) and the trip point at 1 LSB of the window's top (0.45 mV) plus that movement; the
  calibration's accuracy with noise is the threshold bench's figure.

## 14. Kit-cell drivers on an ideal supply stalled the solver (threshold bench)
- What: with the SAR's outputs driven through the kit's standard cells on an ideal source, the
  threshold transient stopped at 20 ns with "timestep too small" (threshold bench, two samples
  at tt).
- Cause: the cells' supply node had no impedance, so each edge's crowbar current was a step
  the solver could not follow.
- Fix: the drivers' supply through 1 ohm and 10 pF (`benches/drivers.inc`).

## 15. The extracted core made the channel's benches too slow for CI
- What: with signoff's own extraction of the core (one instance a finger: 282 MOS, 320
  instances in all) the power bench took 761 s at tt against 284 s on the schematic, and one
  threshold sample 673 s (`signoff sim` runs at tt); summed over the benches, the CI run came
  to about 40 minutes of 8 cores against its 30 (an estimate from those runs).
- Cause: each finger is a PSP instance of its own, evaluated at every time step.
- Fix: `layout/extract.tcl` extracts the same GDS with Magic and merges parallel fingers (M=n,
  71 instances); signoff takes it as the core's `extracted` netlist and matches it against the
  schematic. The power bench then took 287 s at tt, and gave 4.2416 mW (4.2415 on the
  schematic). Merged fingers take one finger's diffusion areas (S1: 1.7 um2 of drain for all
  32, where about half the fingers have 0.95), so the netlist overstates x1's capacitance: the
  core's CSAOUT rise at the crossings read 2.14-2.51 ns against 1.99-2.33 ns with one instance
  a finger (core_rise on benches/crossings.toml, after and before the change), on the safe
  side. Merged fingers also draw one mismatch a group, so the mismatch benches (threshold,
  offset) simulate the core's schematic, whose eight S1 devices each draw their own; stability
  does too, since it breaks the loop inside the core.

## 16. One vote round left the trip point up to 0.6 mV off (threshold bench)
- What: in the first cut's CI run two of 16 in-range samples ended 0.47 and 0.58 mV from balance.
- Cause: one round of 32 decisions about the search's code spans about two Rf*Cf, so the slow
  part of Rf's noise moved the count, and the round's window could sit off-centre.
- Fix: a second round of 32 decisions centred on the first round's estimate, the final code the
  mean of the two (`rtl/cal_sar.sv`).

## 17. The logic clocked an idle sequencer while the channel took data (flow bench)
- What: the flow's power report at typ gave 1.79 mW for the logic awake, 0.43 mW of it the clock
  tree of 78 flops, against the channel's 4.24 mW and the 6 mW row (flow bench, first run).
- Cause: the clock gate stopped the clock in sleep only; after READY the sequencer sits in its
  last state, but every flop was still clocked at 100 MHz.
- Fix: a second kit clock gate on the first one's output, enabled while READY is low, clocks the
  sequencer; after READY only the synchroniser's two flops and the gates see the clock. OpenSTA's
  report assumes a running clock, so its figure (1.53 mW, flow bench after the change) is the
  logic's power during the calibration, not after it.

## 18. The model's fault reran a slow bench at every corner, past CI's 30 minutes
- What: a whole `signoff run` of the channel took 1975 s, the faults 551 s of it: the Miller-units
  fault reruns the model bench and the rise bench at every corner one after another (signoff run
  of the tree before commit a6eeaae, not a CI run).
- Cause: both benches' transients held a 5-10 ps maximum step for 100-150 ns (10k-20k points),
  and the threshold bench's static run swept its balance points in 2 mV steps.
- Fix: a 50 ps maximum step (the 10-90% figures moved by under 0.01 ns), fewer AC and DC points
  in the model bench, 4 mV balance steps (interpolated), shorter servos and wake ramp. The CI run
  of commit a6eeaae took 26.0 minutes, the faults 213 s.

## 19. The I*R shifter could not reach its noise budget within the wake-up
- What: with the bias lines filtered, the shifter's own devices still gave 76 e- of ENC at 1 pF,
  tt (a scratch noise bench of the shifter alone behind a fixed CSAOUT, not kept); the budget is
  35 e-.
- Cause: the shift source's noise current meets R_ls in parallel with Cb. At a fixed settling
  time R_ls*Cb, which the wake-up bounds, that noise falls only as Cb grows: a fivefold Cb would
  have been needed.
- Fix: the follower's gate (ls) takes the I*R level (lsd) through a restore resistor RB and the
  signal through Cb, so the source, R1 and vbls reach it through a low-pass far below the
  weighting's band; the shift still tracks I*R [S4]. shifter_enc_e at tt fell from 191 e- to
  28 e- (noise bench on the schematic at commit 59adfa5).

## 20. Filters that hold their line's value at the reset's release (wake bench)
- What: with the filters' bypasses on RST or SLP, the wake bench on the schematic at commit
  59adfa5 missed t_ready at ss_1p08_m20: code 17 (1 pF) and 46 (5 pF), AOUT 6.8 mV above the
  replica's level after the release, still drifting 0.45 mV a microsecond.
- Cause: a filter holds what its node had when its bypass opens. The sink line's bypass (a
  0.5 um NMOS) could not charge the sink's own gate (~9 pF) in time, so the sink's gate sat 10 mV
  low; the follower's gate sat 1.85 mV below lsd, since Cb was still charging through R1 and
  the small bypass.
- Fix: bypasses sized against what they charge (4 um on the sink line, 4 um PMOS on ls),
  half-size dummies that take back their channel charge at the release, and filter
  resistances chosen for their leakage (entry 21). The five corners then gave code 32-33
  (schematic, commit b2fdce8's blocks).

## 21. Gate leakage through a 1 MOhm filter moved the filtered lines
- What: with 1 MOhm in each filter, the operating point put the loads' filtered line 0.68 mV
  (tt) and 1.40 mV (ff_1p32_85) above vbp, and the sink's gate 0.63 and 1.73 mV below its
  reference (scratch operating-point deck of bias, core and shifter, not kept).
- Cause: the loads' and the sink's gates leak a few tenths of a nA at 1.2 V; since the bypass
  holds each line at zero offset, that offset builds up after the release with the filter's time
  constant, while the channel takes data.
- Fix: 150 kOhm on the load line with eight MIM units instead of four, 100 kOhm on the sink line
  into its own gate, 500 kOhm as RB (the follower's gates leak less). The noise bench's rows on
  the filter and the shifter hold the noise that the smaller resistances let through.

## 22. A 5 pF reset that ends just after CSAOUT returns (wake bench)
- What: 5 pF at ss_1p08_85 and ss_1p08_m20 (schematic, commit 59adfa5 with the fixes of entry
  20): the follower's gate 3 mV below lsd at the release, drift 0.45-0.59 mV after the vote,
  t_ready 999.
- Cause: during the 5 pF reset CSAOUT sits near VDD while IN charges, the shift source leaves
  saturation and Cb loses most of the shift. The logic releases RST four decisions after the
  baseline is in range, ~40 ns after CSAOUT returns, before Cb has recharged through R1.
- Fix: the shifter holds its bypasses past RST (an RC of rhigh and a MIM unit, ~250 ns), so Cb
  recharges before ls is left on RB. All ten cases then met t_ready with drift under 0.04 mV
  (wake bench on the schematic, commit b2fdce8's blocks).

## 23. ngspice's per-device noise read wrong with a degenerate input
- What: a noise run whose input source sat on a node held by an ideal voltage source gave device
  contributions adding up to five times the total, and 1e11 times with a 1 kOhm input (scratch
  deck, not kept).
- Cause: ngspice scales each device's integrated contribution by the input's gain; a gain of
  zero or near it spoils them while the total stays right.
- Fix: the noise bench keeps its input current at IN, and the grouping (benches/noiselib.tcl)
  fails a run whose device contributions do not add up to the total within 5 %.

## 24. A 5 pF row's point not recognised in the noise bench
- What: the row enc_5p found no figure at Cd = 5 pF, code 7 (noise bench at tt).
- Cause: the deck compared the operating point's code voltage with 7 exactly, and the solved
  value is not exactly 7.
- Fix: both points are compared within 1e-6.

## 25. The shifter's own noise over its 35 e- at the hot corners (noise bench)
- What: the row noise_shifter_own read 31.2-48.4 e- over the five corners, 48.4 e- at
  ss_1p08_85 (make test run of commit 09c4e98, schematic shifter).
- Cause: not the shift source any more, but the follower and its sink: at ss_1p08_85 the four
  follower instances gave 33.8 e- together and the sink 30.3 e- (per-device totals of the same
  `.noise` run), both as channel noise over the follower's gm (2.7 mS at 0.32 mA, gm/I 8.3).
- Attempts at ss_1p08_85 (noise bench, scratch copies of the shifter, not kept): twice the
  current in eight instances, RB 1 MOhm, 41.8 e-; the same with Cb 8.7 pF, 39.1 e-; twice the
  current at L = 0.5 um, 33.4 e-; that with Cb 8.7 pF, 31.9 e-, not kept, since Cb then
  recharges through R1 with 47 ns against the 250 ns hold; that with RB and the sink line's
  resistor doubled, 33.35 e-, not kept for 0.06 e-.
- Fix: the follower at 0.65 mA in eight l = 0.5 um instances, the sink twice as wide, RB 1 MOhm,
  and Cb from 4.4 to 5.3 pF, since the wider follower's gates took the high-frequency gain to
  0.967 of the DC gain at ff_1p32_85. 6 pF gave 0.978 there but 1.030 at ss_1p08_m20, where the
  shift source's headroom lowers the DC gain; 5.3 pF gives 0.975-1.027 (shifter_dc). AOUT rises by 13-40 mV, which the sink's headroom
  takes (64 to 102 mV at ff_1p08_85, dcwindow); active power rises by 0.39 mW at tt.

## 26. A threshold sample over its cost row (four attempts; still open)
- What: the row threshold_time holds a sample to 60000 ngspice iterations, what one core runs in
  about 120 s; the bench before commit 09c4e98 did about 160000 in two powered-up runs with two
  servos.
- Cause: the calibration run simulates the logic's whole sequence, 177 cycles of 100 MHz
  clocking (450 ns reset hold, searches, 300 ns wait, 640 ns vote) on ~400 MOS at 2.0 ms an
  iteration; the MOS models' evaluation is ~90 % of that time.
- Attempt 1 (commit 09c4e98): start awake with the reset on, the raw trip point from a clocked
  bisection in the static runs, one servo after READY: 112000-122000 (make test run of that
  commit; 167530 for sample 3, which stalled and ran again).
- Attempt 2: the kit's buffers on the channel's inputs out. The CLK buffer (buf_4) alone added a
  quarter of the calibration run's iterations at its edges (102492 against 77327, sample 1 at
  tt), and the twelve buffers' 48 MOS ~18 % to each iteration's load (400 ns parts of that run).
  Every digital input now comes through a periphery driver's output resistance (200 ohm on CLK,
  300 ohm on the others, `benches/drivers.inc`): 86400-88100 a sample at tt (two samples,
  signoff sim), and 82825-87770 over the 24 samples of the make test run of commit f5d16cd.
- Attempt 3: solver settings on sample 1's calibration run (hand runs, not kept): tmax 1 ns,
  vntol 1e-5 with abstol 1e-11, 200 ps clock edges, the noise sources off: 100800-103400
  iterations against 104300, nothing worth a figure's accuracy.
- Attempt 4 (commit 9ca91e6): a shorter sequence (reset from 40 cycles, settling bound 44, two
  vote rounds of 16; entry 30), no clocked raw search (the servo starts at the static balance),
  a servo of eight steps: 56341-58714 in the 22 samples of the make test run of that commit that
  ran through; a sample that stalls and runs again counts both (75903 for sample 2).
- Open: the row stays in `signoff/pending`; the count halves only with a shorter sequence, that
  of the fast wake-up (architecture.md, wake-up timeline).

## 27. A near-balanced decision stalled the threshold bench's servo
- What: with the drivers of entry 26, sample 2 at tt stopped at 1.846 us, 75 ns into the servo
  after READY ("timestep too small"); its retry at reltol 1e-3 left the calibrated trip point
  1.07 LSB off, where the run without a stall gives 0.15 LSB.
- Cause: the servo's current still changed 0.5 ns after a decision, inside the latch's
  regeneration; near balance (the servo's sixth step) the solver could not follow.
- Attempt: the servo read a copy of HIT through 0.3 ns. Sample 2 then ran, but sample 6 stopped
  at the same step (1.845 us) in the make test run of commit 83ff25d.
- Fix: each step's current flows from 26 to 34 ns after READY's edge (plus 10 ns a step) and is
  zero for 2 ns about each decision (`benches/threshold.tcl`). No sample stalled in the servo in
  the make test run of commit f5d16cd; sample 3 stalled earlier, in the search at 0.645 us, and
  ran again at reltol 1e-3 (0.83 LSB), as the bench's retry does.

## 28. CI over its 150 CPU-minutes (four attempts)
- What: `make test`, the command that CI runs, took 272 CPU-minutes at commit fda47ad (CI run
  on a clean clone) against the 150 that let it land on a two-core machine [S5].
- Cause: two benches simulate the logic's whole wake-up sequence on the full channel, a
  threshold sample each of 24 at tt and a wake case each of ten; at ~2 ms an iteration
  (~400 MOS) they are two thirds of the run.
- Attempt 1 (commit 09c4e98): the threshold sample restructured (entry 26, attempt 1): 225.6
  CPU-minutes (make test at that commit, 8 cores, 35.7 minutes).
- Attempt 2 (commit 83ff25d): the kit's buffers on the channel's inputs replaced by driver
  resistances (entry 26, attempt 2) and the wake bench's trip ramp moved before the pulses, so
  that no recovery from the 15 ke- pulse precedes it: 168.8 CPU-minutes (make test, 29.7
  minutes).
- Attempt 3 (commit f5d16cd): the power bench averages 200 ns of activity in place of 500 ns,
  the wake bench's pulses 130 ns apart, the threshold servo free of its stall: 153.1
  CPU-minutes (make test, 28.7 minutes). By bench (each run's span, one core each): threshold
  67 minutes, wake 30, the planted faults 27, power 8.6, the flow 7.2, model 6.3, stability 5.9,
  noise 4.5, rise 2.1.
- Attempt 4 (commit 74eb068): the shorter sequence of entry 30 and the threshold sample of entry
  26's attempt 4: 104.8 CPU-minutes (user 104m7s, system 0m43s) and 19.0 minutes on 8 cores, within the 150 [S5] (the CI run of that commit on a clean clone).
- Open: the shorter sequence of the fast wake-up (architecture.md, wake-up timeline) shortens
  both benches further; the model bench's sweep step was tried at 4 mV in place of 1 mV and saved
  nothing (78 s against 79 s at tt), so it stays.

## 29. The 5 pF baseline drift on its bound at one crossing (wake bench; still open)
- What: at ss_1p08_85_rcbcs (slow transistors, bcs passives, 1.08 V, 85 C), the 5 pF case's
  baseline moved by 0.100 mV between the vote and the trip ramp, on the wake bench's 0.1 mV
  bound, so the case reads t_ready 999; the 1 pF case reads 0.077 mV, ff_1p32_m20_rcwcs 0.093 mV
  (make crossings on the sources of commit f5d16cd). The five corners give at most 0.032 mV
  (make test run of the same commit).
- Cause: not run down. The likely one: the follower's gate is left on RB after the hold, and with
  RB at 1 MOhm and Cb at 5.3 pF (entry 25) whatever ls still lacks at the hold's end, and the
  offset that the gates' leakage builds across RB (entry 21), settle with ~5 us in place of
  ~2 us, through the vote. The same command gave 0.01-0.06 mV on commit 34b9923 (RB 500 kOhm,
  Cb 4.4 pF, the first follower).
- Fix: none yet. RB back to 500 kOhm would raise the shifter's own noise at ss_1p08_85 by about
  1.5 e- (32.8 e- now, against 35 e-; an estimate from RB's and the shift source's parts in the
  noise bench, not run); a longer hold lets Cb recharge further before ls is left on RB. Neither
  was run here.

## 30. The shorter sequence released the reset into its own tail (wake bench)
- What: with the plan's counts (reset from 30 cycles, searches 3 cycles apart, settling bound
  24, two vote rounds of 16; commit 7cf4ff1) the wake bench missed t_ready at tt and
  ss_1p08_m20: the baseline still moved by 0.10-0.26 mV between the vote and the trip ramp.
  With the reset at 30 cycles and the settling bound at 60, ff_1p32_85 missed alike (0.13 and
  0.15 mV), while tt, ss_1p08_m20, ss_1p08_85 and ff_1p32_m20 met it at 1.11-1.56 us (wake bench
  at each corner under signoff sim, counts set in a copy, not kept).
- Cause: the reset's release puts the transmission gate's channel charge on IN (an estimate
  against an ideal switch on a scratch deck, not kept), so AOUT is 0.38-1.76 mV off 200 ns after
  the release (wake bench's tail) and settles with Rf*Cf. At ff_1p32_85
  AOUT with the reset on still falls with ~80 ns at 430 ns after EN, and the filters bypassed
  during the reset hold that unsettled level after it, so it returns only with their own time
  constants.
- Fix: the reset lasts at least 40 cycles and the settling bound is 44 (reset 70 at most):
  READY 1.2-1.4 us after EN at the five corners, drift after the vote within 0.073 mV at
  ss_1p08_m20, the worst (the runs that the datasheet's section 7 names). The plan's 1 us needs
  the injection within 0.05 fC and the lines settled within the reset; both stay open (entries
  31 and 32, `signoff/pending`).

## 31. A near-minimum reset switch: small injection, weak reset (scratch deck; not kept)
- What: the reset switch at NMOS 0.22 um and PMOS 0.15 um with dummies on IN of the other phase
  cut the release's charge on IN (a scratch deck, not kept), but the reset then left AOUT off its
  level at a release 400 ns after EN at ss_1p08_m20, and the drawn core's noise_shifter_own read
  35.96 e- against its 35 e- (noise bench, signoff sim on that branch).
- Cause: the small switch's on-resistance at mid-rail at the slow corners; and Magic gave the
  net IN's pooled diffusion area to the PMOS switch, whose well is rr, so a junction joined IN
  and rr as extra feedback capacitance (charge gain 0.576 against 0.619 mV/ke-).
- Fix: none kept; the switch is back at 2 and 4 um. Smaller injection and a strong reset at
  mid-rail pull against each other (scratch sweeps of the switch and dummy sizes, not kept), and
  even an ideal switch left a tail at 200 ns, a part not yet traced. A two-phase release or
  matched edges on rsl and rslb are the next candidates.

## 32. Cascodes in the bias block did not speed the lines (wake bench; not kept)
- What: cascodes on the reference's PMOS copy, the NMOS diode and the vbp copy left the slowest
  line at 0.33 us (tt) and 0.51 us (ss_1p08_m20) against 0.1 and 0.2 us; with them the LSB read
  0.4508 mV at ss_1p08_m20, over its 0.45 mV window, and a cascode on the vbdac copy took the
  LSB to 0.339 mV at ff_1p32_m20. Shorter NMOS reference units (1.5 and 3 um) gained 20 ns and
  raised the bias's share of the raw offset from 0.62 to 0.77 mV (offset bench, tt).
- Cause: the lines' users set the time. In the 5 pF case CSAOUT falls from near VDD ~230 ns
  after EN and kicks vbls through the shift source, and vbp charges the load-line filter's
  6.6 pF through its 2 and 4 um bypass gate (a scratch deck, not kept). The constant-gm loop
  settles slowly, which holds vbpre near 0.25 us (wake bench). The uncascoded vbdac's rise with supply is what keeps the LSB inside its
  window across the corners.
- Fix: none kept; the bias block is as at commit c9c0629. The users must change: CSAOUT (or the
  shift source's drain) kept off VDD in the 5 pF reset, a stronger load-line bypass, then a
  faster constant-gm loop.

## 33. The noise at the decision read with an unbalanced preamplifier (disc_noise bench)
- What: the first cut of the noise at the decision gave a preamplifier gain of 4.52 at
  ff_1p32_85 where disc_dc reads 6.2, and 553 uV where the balanced channel gives 436 uV.
- Cause: VTH came from AOUT through 1 GOhm into 1 uF; rshunt's 10 pS from every node divided
  it, so VTH sat 1 % (3.4 mV) below AOUT and the preamplifier's drains were 0.4 V apart.
- Fix: 1 MOhm into 1 F, which rshunt does not divide (commit 529ab08).

## 34. Two noisy searches agreed on a moving baseline (logic bench)
- What: with the settling bound at 44 cycles, the logic bench's scenario slow (seed 17: a 3 mV
  tail of 200 ns after the release) ended its wait after two coarse searches, against the
  bench's check of at least three; gaps of 3, 4, 5 and 6 cycles all failed it.
- Cause: each search carries about 1 LSB of the model's noise, so two searches 90-120 ns apart
  came within 1 LSB of each other while the tail moved 2 LSB between them.
- Fix: the searches must agree exactly (AGREE_TOL 0), 6 cycles apart; the wait stays bounded
  at 44 cycles, which tt already reaches in the transistor runs. Every scenario then passed.

## 35. The comparator's noise counted the preamplifier twice (disc_noise, threshold and model benches)
- What: the latch pair's input-referred noise held most of the preamplifier's: at ss_1p08_85,
  60 % of it came from the preamplifier's devices (per-device totals of the same `.noise` run),
  so the comparator read 430 uV at AOUT where it is 343 uV, and 362 uV at tt where it is 281 uV.
- Cause: the copy of the latch pair took its gates from the preamplifier's outputs through
  voltage-controlled sources, which carry that node's noise as well as its level.
- Fix: the gates are DC sources set to the preamplifier's levels after an operating point
  (benches/runlib.tcl); the threshold bench's calibration and the model now see the comparator's
  noise once. A 1e6 s low-pass (1 MOhm into 1 F) in their place gave the same figures but stalled
  the model bench's transient at three corners and held it past its 30 minutes at ff_1p32_85
  (CI run of commit 4156f85): 1 F against 10 ps steps.

## 36. A quieter comparator that took the threshold sample over its cost (not merged)
- What: the preamplifier at twice its current (16 vbpre units, pair devices 96u/0.5u, loads
  8.30 and 20.16 squares, a bleed of three units a side) and the latch pair at 4u/0.13u took the
  comparator's noise at AOUT from 281-343 to about 170-230 uV and the gain at the crossing from
  5.98 to 6.55, with the LSB window, the pole and the DAC's range held (disc_dc and disc_noise at
  five corners, signoff sim). The threshold sample then cost 61800-62000 iterations against
  57900-58200 with the first comparator (two samples at tt), over the row's 60000, and disc +
  dac drew 165 uA at tt against the plan's 0.1 mA.
- Cause: the faster latch and the larger preamplifier take smaller time steps at each decision,
  ~7 % more iterations a cycle.
- Fix: not merged here (branch work-disc). It belongs with the shorter sequence of the fast
  wake-up, whose cycles leave room for it; the row decision_noise stays in `signoff/pending`.

## 37. A retry at reltol 1e-3 left a threshold sample off its balance (threshold bench)
- What: in the make test run of commit 9ca91e6, sample 2's calibration run stalled at 925 ns
  ("timestep too small" at a decision near balance) and its retry at reltol 1e-3 ended at code 34
  with the trip point 1.37 mV (3.3 LSB) from balance, which took the dispersion of 24 samples to
  505 e- against 259 e- for the other 23.
- Cause: at reltol 1e-3 the solver may err by 0.1 % of AOUT's 0.36 V, about an LSB, so the
  retried calibration is not to be trusted near balance.
- Fix: the first retry runs at reltol 2e-4: sample 2's calibration then ran through, at code 33
  with the trip point 0.36 mV from balance (a hand run of its retry deck). A first retry with
  first-order Gear alone crashed ngspice after the run ("corrupted size").

## 38. The logic leaked 4 uA in sleep, outside the power bench (power bench)
- What: sleep_current read 3.25 uA at ff_1p32_85 with only the logic's first clock gate on
  transistors. With every cell of the logic taken from the kit's transistor netlists (yosys's
  mapping, 694 cells, one operating point asleep), the same corner read 7.28 uA against the 5 uA
  of the row (signoff sim of the power bench on commit b0571e6): the channel and the clock gate
  3.25 uA, the logic's other cells 4.03 uA.
- Cause: the logic stayed on VDD in sleep, and at the fast process and 85 C its thin-oxide cells
  leak far more than the slow 125 C Liberty gives; the datasheet had set that Liberty figure
  beside the row's, not in it. The power bench ran the logic under d_cosim, which draws no
  supply current.
- Fix: the sequencer (682 cells) sits on a rail that a thick-oxide PMOS switch cuts in sleep
  (blocks/logic_switch.spice); the clock gate, the EN synchroniser and the output clamps stay on
  VDD, and the synchroniser holds the sequencer's reset while its rail comes up. The power
  bench's operating point keeps every cell of the logic on transistors (benches/power_logic.tcl).
  sleep_ua is 3.37 uA at ff_1p32_85, the logic 0.12 uA of it, with the switched rail at 2.8 mV
  (CI run of commit 159df5a); the rail is up 8.0 ns after EN at ss_1p08_m20, 8.7 ns before the
  reset's earliest release (doc/logic_rail.md). Met at the first attempt.
