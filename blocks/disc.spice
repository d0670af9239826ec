* disc: discriminator of nuthatch (third cut, fourth revision of the latch): PMOS-input resistively
* loaded preamp on a constant-gm tail with a small tracking bleed, PMOS-input StrongARM latch on CLK
* rising, buffered into a NAND SR latch holding HIT to the next edge, power gating by pwr.
*
* Ports: aout vth clk pwr op on hit vbpre vdd vss
*   aout, vth  inputs (DC 0.28-0.36 V); HIT = 1 when aout > vth (+ DAC trim)
*   clk        0/vdd, decision on the rising edge; HIT held to the next rising edge
*   pwr        0: latch clock gated (tail off, nodes precharged to vss), SR latch reset, HIT = 0
*   op, on     DAC injection taps of the preamp loads (RL2 = 4.75k of RL = 13.3k at tt, rppd): op on
*              the vth-side load, on on the aout-side load, so op - on rises with aout - vth; one DAC
*              unit moved from on to op shifts the trip point by 2*I_u*RL2/gain
*   vbpre      constant-gm line (blocks/bias.spice): unit sg13_lv_pmos w=12u l=0.5u ng=3 at vdd;
*              tail = 8 units, each pair device = 4 units (same density and inversion level as the
*              unit): gain = gm*RL ~ 4*c*RL/RG, a resistor ratio
* The latch reads the drains lp (vth side) and ln (aout side).
* Change (fourth revision): decision memory removed. The StrongARM outputs x1/x2 drove the NOR SR
*   latch's gates directly; the capacitance those gates showed (Miller of the NOR devices) followed
*   the held HIT state, so x1 - x2 picked up +-0.18 mV 0.1 ns into the evaluation depending on the
*   previous decision (every other node, lp/ln, op/on, ts, d1/d2, vbpre, identical to 0.1 uV before
*   each edge): a memory of +-0.12 mV at AOUT (tt, vth ramp 0.02 mV/cycle: 12 alternating steps
*   0101..). Now x1/x2 each drive one identical minimum inverter whose output is at vdd at the start
*   of every decision whatever HIT is, and a NAND SR latch (active-low set/reset, pwr low forces HIT
*   0) sits behind them; the pwrb inverter is gone (net +2 devices).
* Measured, fourth revision (benches in /work/scratch/disc5/benches, [spice] options "method=gear
* reltol=1e-3 xtrtol=7"), tt / ss_1p08_m20 / ss_1p08_85 / ff_1p32_m20 / ff_1p32_85:
*   memory (ramp32/ramp0/ramp63.sp: AOUT 0.29 V ideal, vth = DC trip of the code + 0.02 mV per cycle
*     over +-1 mV, CLK 100 MHz 50 ps edges, HIT 5 ns after each rising edge, 101 steps): code 32 one
*     1 -> 0 switch at tt, both ss, ff_1p32_85; one boundary flip (..1101000..) at ff_1p32_m20; code 0
*     one switch at tt, ss_1p08_m20, ss_1p08_85, ff_1p32_85; code 63 one switch at tt, ss_1p08_m20,
*     one boundary flip at ff_1p32_85; not run: code 0 at ff_1p32_m20, code 63 at ss_1p08_85 and
*     ff_1p32_m20. Residual at tt (ramp32f.sp, 0.002 mV/cycle): 10 alternating steps, +-9 uV at
*     AOUT (was +-0.12 mV)
*   latch (tr.sp): +0.5 mV at aout gives HIT = 1 on every edge, -0.5 mV HIT = 0, all five (met)
*   HIT delay after CLK rising (tr.sp, 50 %): rise 0.58 / 1.90 / 1.16 / 0.34 / 0.39 ns, fall 0.52 /
*     1.10 / 1.01 / 0.31 / 0.33 ns (valid within ~2 ns: met, but the ss_1p08_m20 rise has 0.1 ns
*     left: the StrongARM hangs ~1 ns at a common mode of 0.55 V there; the third cut read 1.14 ns,
*     possibly helped by the memory, as the first decision after wake follows a 0: not checked)
*   sleep current bias+disc+dac (tr.sp, CLK running, IREF off): 24.8 / 15.4 / 32.6 / 27.5 / 254 nA (met)
*   disc+dac supply current, CLK running (tr.sp): 97.3 / 76.5 / 93.5 / 102.3 / 124.6 uA
*   preamp, DAC (dc.sp, 0.32 V, devices unchanged): gain 6.56 / 6.64 / 6.29 / 6.74 / 6.27; pole
*     347 / 313 / 308 / 393 / 394 MHz; LSB 0.3966 / 0.4265 / 0.4479 / 0.3483 / 0.3739 mV; range
*     +12.7/-12.3, +13.7/-13.3, +14.4/-13.9, +11.2/-10.8, +12.0/-11.6 mV (as the third cut, with the
*     same LSB miss at ff_1p32_m20 and range misses at tt/ff); 1-code DAC settling (tr.sp) 2.1e-4 /
*     4.1e-4 / 4.2e-4 / 0.95e-4 / 1.0e-4 LSB (met)
*   OPEN: in an .op with pwr high and CLK low the NAND SR latch is solved at its metastable point
*     (q 0.57, qb 0.58 V at tt), so dc.sp's disc supply current reads 87.4 uA at tt (74.2 before,
*     +13 uA crowbar), 147.2 uA at ff_1p32_85 (100.5 before), and HIT starts mid-rail in a bench that
*     starts awake from the .op; transients that start from sleep (pwr low) are not affected
* Measured, third cut (benches in /work/scratch/periph3/benches: dc.sp at AOUT = VTH = 0.32 V, dc28.sp 0.28 V,
* dc36.sp 0.36 V, tr.sp), tt / ss_1p08_m20 / ss_1p08_85 / ff_1p32_m20 / ff_1p32_85:
*   disc supply current (uA, dc.sp: tail of 8 units + the 1/3-unit bleed reference): 74.2 / 54.2 /
*                       71.3 / 78.5 / 100.5; DAC 20.1 / 19.8 / 19.5 / 20.3 / 20.5
*   disc+dac supply current, CLK running (tr.sp): 97.3 / 76.4 / 93.4 / 102.2 / 124.5 uA
*                       (budget 0.1 mA at tt: met)
*   preamp gain (0.28 / 0.32 / 0.36 V): tt 6.52/6.56/6.59, ss_1p08_m20 6.64/6.64/6.62,
*                       ss_1p08_85 6.26/6.29/6.31, ff_1p32_m20 6.68/6.74/6.78,
*                       ff_1p32_85 6.13/6.27/6.36  (6-10: met)
*   output pole (MHz)   347 / 313 / 307 / 393 / 394 at 0.32 V; lowest 306.6 (ss_1p08_85, 0.36 V) (>= 300: met)
*   headroom VDS - VDsat, worst of 0.28/0.36 V: ss_1p08_m20 tail 0.087, pair 0.387, bleed 0.162 V
*                       (>= 50 mV: met); ff_1p32_85 pair 0.120, tail 0.333, bleed 0.251 V (no triode: met)
*   latch, HIT delay, sleep current: see the fourth revision above
*   offset at AOUT, by hand (Pelgrom): pair w=48u l=0.5u 0.64 mV (diff), latch pair w=2u l=0.2u
*   4.9 mV / gain 6.1 = 0.80 mV, bleed sinks w=3u l=1u 0.6 mV, loads ~0.4 mV: ~1.3 mV sigma
*   (<= 2 mV: met, estimate)
.subckt disc aout vth clk pwr op on hit vbpre vdd vss
* --- preamp: PMOS pair on a constant-gm tail, rppd loads, a small NMOS bleed at the drains ---
XMT tl vbpre vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24 ; tail: 8 vbpre units (~70 uA tt), same finger as the line unit so the copy ratio holds
* pair: 4 units each, i.e. the current density and inversion level of the constant-gm unit, so
* gm(pair) = 4 gm(unit) ~ 4 c/RG; l=0.5u (not 0.3u) against DIBL; n-well on vdd: the body effect
* raises VSG and keeps the pair out of triode at ff_1p32_85 with AOUT = 0.28 V
XMA lp vth tl vdd sg13_lv_pmos w=48u l=0.5u ng=12 ; vth side; W*L 24 um2 -> 0.45 mV sigma
XMB ln aout tl vdd sg13_lv_pmos w=48u l=0.5u ng=12 ; aout side
* bleed: one vbpre unit's current taken out of each drain (1/4 of the pair current), so the rppd
* loads carry less DC and lp/ln sit ~0.1 V lower at the same gain (pair headroom hot and fast)
XMQP bq vbpre vdd vdd sg13_lv_pmos w=4u l=0.5u ; 1/3 of a vbpre unit (one 4 um finger)
XMQD bq bq vss vss sg13_lv_nmos w=1u l=1u ; its NMOS diode
XMQA lp bq vss vss sg13_lv_nmos w=3u l=1u ; 3x: one unit current; small W keeps the lp pole; ~0.3 mV sigma at AOUT
XMQB ln bq vss vss sg13_lv_nmos w=3u l=1u ; 3x: one unit current
* loads rppd RL = RL1 12.5k (lp..op) + RL2 4.8k (op..vss) at tt: gain ~6.6 = 4 c RL/RG, pole
* >= 306 MHz; RL2 sets the LSB: 2 I_u RL2 / gain, centred on the 0.35-0.45 mV window
XRL1P lp op vss rppd w=1u l=32.8u b=0
XRL2P op vss vss rppd w=1u l=18.26u b=0
XRL1N ln on vss rppd w=1u l=32.8u b=0
XRL2N on vss vss rppd w=1u l=18.26u b=0
Cw_lp lp vss 5f ; wire load
Cw_ln ln vss 5f ; wire load
* --- clock gating: ckb = nand(clk, pwr); pwr device at the bottom so a running CLK moves nothing
XMC1 ckb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMC2 ckb pwr vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMC3 ckb clk cn vss sg13_lv_nmos w=0.6u l=0.13u
XMC4 cn pwr vss vss sg13_lv_nmos w=0.6u l=0.13u
* --- PMOS-input StrongARM: evaluates while ckb is low (CLK high and pwr high)
* tail switch: w=2u min L, a fast regenerative start
XML0 ts ckb vdd vdd sg13_lv_pmos w=2u l=0.13u
* input pair: w=2u l=0.2u, small: it loads lp/ln (pole); W*L 0.4 um2 -> 3.5 mV sigma each, / gain
XML1 d1 lp ts ts sg13_lv_pmos w=2u l=0.2u
XML2 d2 ln ts ts sg13_lv_pmos w=2u l=0.2u
* cross-coupled PMOS and NMOS pairs (regeneration)
XML3 x1 x2 d1 vdd sg13_lv_pmos w=1u l=0.13u
XML4 x2 x1 d2 vdd sg13_lv_pmos w=1u l=0.13u
XML5 x1 x2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XML6 x2 x1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* precharge to vss while ckb is high
XMR1 x1 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMR2 x2 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMR3 d1 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMR4 d2 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
* op > on (aout > vth): ln lower than lp... (lp is the vth side) -> XML2 stronger -> x2 wins high
* --- buffers x1 -> x1b, x2 -> x2b: x1/x2 are precharged to vss every cycle, so each inverter's
* output is at vdd when a decision starts whatever HIT was: the latch outputs see the same load
* on every edge (the NOR SR latch they drove before loaded x1/x2 with a capacitance that followed
* the held state and gave a +-0.12 mV memory at AOUT, see the header); minimum size: light loads
XMI1P x1b x1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMI1N x1b x1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMI2P x2b x2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMI2N x2b x2 vss vss sg13_lv_nmos w=0.15u l=0.13u
* --- NAND SR latch, active-low inputs: set = x2b, reset = x1b or pwr low; both high = hold
* q = nand(x2b, qb)
XMQ1 q x2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMQ2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMQ3 q x2b q1 vss sg13_lv_nmos w=0.3u l=0.13u
XMQ4 q1 qb vss vss sg13_lv_nmos w=0.3u l=0.13u
* qb = nand(x1b, q, pwr): pwr low holds qb high, i.e. HIT = 0; 3-stack NMOS 0.45u (set path)
XMB1 qb x1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMB2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMB3 qb pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMB4 qb q b1 vss sg13_lv_nmos w=0.45u l=0.13u
XMB5 b1 x1b b2 vss sg13_lv_nmos w=0.45u l=0.13u
XMB6 b2 pwr vss vss sg13_lv_nmos w=0.45u l=0.13u
* output buffer: hit = not qb (drives the logic's bridge and wiring)
XMH1 hit qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMH2 hit qb vss vss sg13_lv_nmos w=0.3u l=0.13u
Cw_hit hit vss 5f ; wire load
Cw_ts ts vss 1f ; wire load
.ends disc
