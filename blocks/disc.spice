* ---------------------------------------------------------------------------
* disc.spice  Clocked discriminator with trimmed preamplifier
* ---------------------------------------------------------------------------
.subckt disc aout vth clk pwr op on hit vbpre vdd vss
* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------
XMT     tl  vbpre vdd vdd sg13_lv_pmos w=96u   l=0.5u   ng=24 ; 8 vbpre units, the line's finger

* Each pair device is 4 vbpre units at the unit's current density, so its gm tracks 1/RG and the
* gain is a resistor ratio. The n-well is on vdd: the body effect raises VSG and keeps the pair
* out of triode at ff_1p32_85 with AOUT at 0.28 V.
XMA     lp  vth   tl  vdd sg13_lv_pmos w=48u   l=0.5u   ng=12 ; vth side
XMB     ln  aout  tl  vdd sg13_lv_pmos w=48u   l=0.5u   ng=12 ; aout side

* Bleed: one vbpre unit's current is taken out of each drain, so lp and ln sit ~0.1 V lower at
* the same gain, for the pair's headroom at the fast hot corner.
XMQP    bq  vbpre vdd vdd sg13_lv_pmos w=4u    l=0.5u         ; 1/3 vbpre unit
XMQD    bq  bq    vss vss sg13_lv_nmos w=1u    l=1u
XMQA    lp  bq    vss vss sg13_lv_nmos w=3u    l=1u           ; 3x diode, small W for the lp pole
XMQB    ln  bq    vss vss sg13_lv_nmos w=3u    l=1u

* Loads: RL1 + RL2 set the gain and the pole at lp/ln. The DAC taps op/on sit at RL2, which
* sets the LSB (2 I_u RL2 / gain). Both lengths are centred for the LSB window at the
* slow hot corner, where gain and pole are lowest.
XRL1P   lp  op    vss     rppd         w=1u    l=33.65u b=0
XRL2P   op  vss   vss     rppd         w=1u    l=18.02u b=0
XRL1N   ln  on    vss     rppd         w=1u    l=33.65u b=0
XRL2N   on  vss   vss     rppd         w=1u    l=18.02u b=0
Cw_lp   lp  vss           5f                                  ; wire load
Cw_ln   ln  vss           5f                                  ; wire load

* ---------------------------------------------------------------------------
* Clock gating
* ---------------------------------------------------------------------------
* ckb = nand(clk, pwr), with the pwr device at the bottom so that a running CLK moves nothing
XMC1    ckb clk   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XMC2    ckb pwr   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XMC3    ckb clk   cn  vss sg13_lv_nmos w=0.6u  l=0.13u
XMC4    cn  pwr   vss vss sg13_lv_nmos w=0.6u  l=0.13u

* ---------------------------------------------------------------------------
* StrongARM latch, evaluating while ckb is low
* ---------------------------------------------------------------------------
* tail switch
XML0    ts  ckb   vdd vdd sg13_lv_pmos w=2u    l=0.13u

* input pair: kept small because its gate area loads lp and ln, the preamplifier's pole
XML1    d1  lp    ts  ts  sg13_lv_pmos w=2u    l=0.2u
XML2    d2  ln    ts  ts  sg13_lv_pmos w=2u    l=0.2u

* regeneration: aout above vth leaves ln below lp, so x2 wins high
XML3    x1  x2    d1  vdd sg13_lv_pmos w=1u    l=0.13u
XML4    x2  x1    d2  vdd sg13_lv_pmos w=1u    l=0.13u
XML5    x1  x2    vss vss sg13_lv_nmos w=0.5u  l=0.13u
XML6    x2  x1    vss vss sg13_lv_nmos w=0.5u  l=0.13u

* precharge to vss
XMR1    x1  ckb   vss vss sg13_lv_nmos w=0.5u  l=0.13u
XMR2    x2  ckb   vss vss sg13_lv_nmos w=0.5u  l=0.13u
XMR3    d1  ckb   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMR4    d2  ckb   vss vss sg13_lv_nmos w=0.3u  l=0.13u

* ---------------------------------------------------------------------------
* Output buffers and SR latch
* ---------------------------------------------------------------------------
* Each of x1, x2 drives one minimum inverter. Because x1 and x2 are precharged every cycle, the
* inverters start every decision at vdd whatever HIT holds, so the latch outputs see the same
* load on each edge and the held state leaves no decision memory.
XMI1P   x1b x1    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMI1N   x1b x1    vss vss sg13_lv_nmos w=0.15u l=0.13u
XMI2P   x2b x2    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMI2N   x2b x2    vss vss sg13_lv_nmos w=0.15u l=0.13u

* NAND SR latch: set by x2b low, reset by x1b low or pwr low
XMQ1    q   x2b   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMQ2    q   qb    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMQ3    q   x2b   q1  vss sg13_lv_nmos w=0.3u  l=0.13u
XMQ4    q1  qb    vss vss sg13_lv_nmos w=0.3u  l=0.13u

* qb side: pwr low holds HIT at 0; the 3-stack NMOS is 0.45u for the set path
XMB1    qb  x1b   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMB2    qb  q     vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMB3    qb  pwr   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMB4    qb  q     b1  vss sg13_lv_nmos w=0.45u l=0.13u
XMB5    b1  x1b   b2  vss sg13_lv_nmos w=0.45u l=0.13u
XMB6    b2  pwr   vss vss sg13_lv_nmos w=0.45u l=0.13u

* output buffer
XMH1    hit qb    vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XMH2    hit qb    vss vss sg13_lv_nmos w=0.3u  l=0.13u

Cw_hit  hit vss           5f                                  ; wire load
Cw_ts   ts  vss           1f                                  ; wire load
.ends disc
