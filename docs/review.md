# Review table

One row for each finding of the plan's design review (`../shared/design-review.md`, R1-R12): the
bench, run or test that shows the fix holds, and its figure. "Run" names the command that made a
figure; `signoff run` is the CI run of `make test` (its report: `build/signoff/nuthatch/report.json`
and `spec/table.md`). The second review's cases are in `doc/design_review.rst`.

| finding | fix in the design | covered by | figure (run) |
|---|---|---|---|
| R1 third stage's load | rppd load R_L3 ~0.65 kOhm, A3 from 1.8 (code 0) to 3.2 (code 7) | stability bench, all five corners: it prints each point's A3 and crossover | A3 1.68-1.80 at code 0 and 2.86-3.31 at code 7 over the five corners; crossover at 1 pF, code 0: 116-146 MHz (132 MHz at tt, highest at ff_1p32_m20) (signoff run: stability logs) |
| R2 Miller zero and phase budget | series Rz (rppd) with Cc 4 pF from x1 to x2; phase budgeted by the bench, not by pole ratios | stability bench: Tian double injection, Cd 1-5 pF in 0.25 pF steps at each code of `blocks/rg_codes.tcl`, every code's lowest Cd among them, and the reset state | pm_deg >= 73.7 deg at every point and corner, least at ff_1p32_85 (signoff run: row phase_margin) |
| R3 signal polarity | one sign table (README); per-cycle counts | wake bench: HIT sampled once a cycle; the 1.5 ke- pulse at 2.1 us inside the false-hit window; hit_15k needs HIT = 0 the cycle before the 15 ke- pulse; false_hits = 999 when READY never rises or rises after the pulse | hit_15k = 1 and false_hits = 0 at all five corners, 1 pF and 5 pF (signoff run: rows hit_15k, false_hits) |
| R4 DC window at 1.08 V | shift 70 uA x 3.9 kOhm; PMOS-input preamp and StrongARM; current-sourcing DAC; level-shift source unit w=10u l=2u | dcwindow bench (operating-point record), `signoff sim signoff/nuthatch.toml dcwindow --corner ss_1p08_m20 --schematic` | at ss_1p08_m20: CSAOUT 0.5874 V, shifted node 0.8755 V (<= VDD - 0.15 = 0.93 V), AOUT 0.2877 V, Rg drop 0.146 V; least VDS - VDsat in the signal path, shifter and preamp +53 mV (the shifter's source); S2 +110 mV, follower sink +145 mV |
| R5 calibration budget | constant-gm preamp tail (gm ~ 1/R), DAC units from IREF: LSB ~ I_unit x R; voting over 320 ns | threshold bench prints the LSB and range per sample; disc/dac headers (block benches) at five corners | LSB at tt 0.418 mV (nominal sample), 0.362-0.468 mV over 23 mismatch samples at tt (CI run); block bench (disc.spice header): 0.397 / 0.427 / 0.448 / 0.348 / 0.374 mV at tt / ss_1p08_m20 / ss_1p08_85 / ff_1p32_m20 / ff_1p32_85 (ff_1p32_m20 below 0.35; range short of +-12.5 mV at both ff corners); calibrated dispersion: see the README (row dispersion, pending) |
| R6 sleep state and wake-up | x1 to vss, x2 to vdd, reset across Rf in sleep; reset >= 450 ns after EN and until HIT = 0 at code 0; the load-line filter bypassed during it | wake bench starts from the sleep operating point with IREF following EN; stability bench's reset state (point 18) | READY 1.61 us after EN at every corner for 1 pF (5 pF: also at four corners; at ss_1p08_m20 READY came at 1.49 us but left the trip 0.39 mV off, so 999); reset released at 0.58 us; reset-state pm_deg 73.7-86.2 deg over the corners (signoff run: stability, point 18) |
| R7 clocked latch in sleep | `pwr` gates the latch clock, holds HIT at 0 | power bench keeps CLK running through sleep | sleep_ua 0.93 uA at ff_1p32_85 with CLK at 100 MHz (signoff run: row sleep_current) |
| R8 shifter doublet | Cb 5 pF over R_ls 3.9 kOhm (R_ls*Cb 20 ns; AC/DC gain within 2%) | rise bench prints the rise at CSAOUT beside AOUT | 1 pF: 2.22 ns at AOUT against 2.07 ns at CSAOUT at tt (the shifter adds 0.15 ns), at most 0.16 ns at any corner (ff_1p32_m20: 1.98 against 1.83) (signoff run: rise logs) |
| R9 replica on the measured supply | replica front on its own supply and IREF | wake (the replica's operating point from its own run on vddr), power (replica on vddr), threshold (replica on vddr in run 1) | active_power 4.18 mW at tt without the replica (signoff run) |
| R10 CI time of the threshold bench | start awake at the operating point; one calibration transient a sample, servo trip points | the sample line prints the time of both runs | 112-142 s a sample at tt, 123 s on average (one thread, CI run; the aim is 2 CPU-min = 120 s); the whole CI run took 14 min on 8 cores |
| R11 shifter noise | level-shift source 1:1 with the bias diode, long; its line filtered in the shifter (7 kOhm, 6 pF) | noise bench's contributions (`noise v(so) ... 1` lists each device) | tt: source 78 e-, line filter 58 e-, R_ls 39 e-: the shifter's share ~105 e-, over the 50 e- budget (ENC row met, 295 e- at tt) |
| R12 fixed settle count | the wait ends after two coarse searches agree within 1 LSB (never at an end code), plus 450 ns, bounded at 750 ns | wake bench, `rtl/cal_sar.sv` | READY 1.61 us after EN at tt, the same as at ss_1p08_85 (the 450 ns reset dominates; stretch 1 us missed) |
