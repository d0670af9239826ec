* bias: reference mirrors (self-biased cascodes), constant-gm preamp line and power-down switches
* of nuthatch, third cut (51 instances, was 132: copies and diodes are a few instances with m).
*
* Ports: iref en slp vbp vbls vbsf vbpre vbdac vdd vss   (no extra cascode lines: every line is a
*   diode of the user's unit, so users copy the unit with its source on the rail)
*   iref   IREF 10 uA sunk by the bench out of this node (self-biased cascoded PMOS diode from vdd);
*          pulled to vdd in sleep
*   en     the logic's PWR (0/vdd); slp = not en, full swing, for the other blocks' sleep switches
* Lines (the gate of a diode-connected unit inside this block carrying the unit current):
*   vbp    PMOS sg13_lv_pmos w=4u l=0.5u, source vdd, 25 uA (users: 60 + 24 units)
*   vbls   PMOS sg13_lv_pmos w=10u l=2u, source vdd, 5 uA; the diode is 14 units (4 instances,
*          m = 4/4/3/3) carrying 70 uA (the shifter copies it 1:1 with 14 units)
*   vbsf   NMOS sg13_lv_nmos w=4u l=0.5u, source vss, 25 uA (user: 12 units)
*   vbpre  PMOS sg13_lv_pmos w=12u l=0.5u ng=3, source vdd (NEW unit, was w=12u l=0.3u): constant-gm
*          line, beta multiplier K = 2, RG = 5.0 kOhm rppd (w=1u l=19u); 8.97 uA at tt, 6.9-11.8 uA
*          over corners (constant gm ~0.65/RG, not constant current). The preamp's tail is
*          8 units, each pair device 4 units, its bleed reference 1/3 unit (blocks/disc.spice).
*   vbdac  PMOS sg13_lv_pmos w=0.15u l=4u, source vdd, 0.3125 uA (IREF/32): the DAC unit; the diode
*          is 32 units as 4 instances of m=8 (4 mismatch draws) carrying 10 uA
* Mirrors: IREF enters a self-biased PMOS cascode (RP 20k); PMOS copies (main w=4u l=1u + cascode
*   w=2u l=0.5u per 5 uA) feed vbsf and, with 4 units (20 uA), an NMOS self-biased cascode (RN
*   10k); NMOS copies (main w=2u l=1u + cascode w=2u l=0.5u per 5 uA) feed vbp, vbls, vbdac.
*   Copies see the reference's VDS whatever their drain, so the ratio holds over corners. Some
*   matched mains sit at the edge of saturation by PSP's vdss (VDS - VDsat -0.05..+0.06 V at
*   ss_1p08_m20): harmless for accuracy, as reference and copies see the same VDS.
* Constant gm: both PMOS (XMG1, XMG2 at K = 2, bodies on their sources) and both NMOS of the loop
*   are cascoded by self-biased cascodes, so the two sides see equal VDS at 1.08 and 1.32 V; the
*   second cut's plain K = 4 loop drifted +-10 % with supply (DIBL/CLM), which set most of its
*   1.43x LSB spread. gm(unit)*RG tracks 1/R within -3.2..+1.6 % over the corners (K = 2 keeps the
*   weak/strong-inversion constant within ln2 .. 0.586).
* Sleep (en = 0): iref, the PMOS lines and vbpre to vdd, NMOS gates, nb and vbsf to vss, start-up
*   gated off: no gate floats (pc follows iref through RP, nt follows ng, pt follows vbpre, nt2 nb).
* Measured (benches in /work/scratch/periph3/benches: dc.sp (AOUT = VTH = 0.32 V), dc28.sp (0.28 V),
* dc36.sp (0.36 V), tr.sp; run at the five corners by run_bench.tcl with
* [spice] options = "method=gear reltol=1e-3"), tt / ss_1p08_m20 / ss_1p08_85 / ff_1p32_m20 / ff_1p32_85:
*   unit currents (dc.sp; target vbp 25, vbls 5, vbsf 25, vbdac 0.3125 uA; the vbls figures were
*   read with a w=5u l=4u probe, before the vbls unit became w=10u l=2u, so they are not re-measured):
*     vbp   25.20 / 24.91 / 24.96 / 25.40 / 25.69  (within +2.8 %: met)
*     vbls  5.038 / 4.981 / 4.987 / 5.079 / 5.134  (within +2.7 %: met)
*     vbsf  25.09 / 25.01 / 25.04 / 25.15 / 25.24  (within +1.0 %: met)
*     vbdac 0.3141 / 0.3102 / 0.3065 / 0.3172 / 0.3201 (within +-2.4 %: met)
*     vbpre 8.97 / 6.91 / 8.85 / 9.22 / 11.75 (constant-gm: tracks gm = c/RG, by design)
*   bias supply current (dc.sp, IREF included): 182.3 uA tt (budget ~0.2 mA: met); 175-192 uA.
*   wake (tr.sp: CLK 100 MHz running, IREF follows EN, en at 100 ns, user gate loads as capacitors;
*   all five corners run to the end): unit current 100 ns after en against final, %:
*     vbp   -0.37 / -0.48 / -0.95 / -0.12 / -0.29
*     vbls  -0.55 / -0.53 / -1.28 / -0.22 / -0.58
*     vbsf   0.00 /  0.00 /  0.00 /  0.00 /  0.00
*     vbpre +0.52 / +1.16 / -1.35 / +0.64 / -0.02  (constant-gm start-up shown at every corner)
*     vbdac -0.15 / -0.12 / -0.36 / -0.06 / -0.24
*     (1 % at 100 ns: met at tt, ff_1p32_m20, ff_1p32_85; MISSED at ss_1p08_85 by vbls -1.28 %
*     and vbpre -1.35 %, at ss_1p08_m20 by vbpre +1.16 %; every line is within 0.5 % at 150 ns
*     after en at every corner, inside the architecture's 200 ns wake row)
*   sleep current of bias+disc+dac (CLK running, IREF off, tr.sp): 24.8 / 15.4 / 32.6 / 27.5 /
*     252 nA (a few hundred nA at ff_1p32_85: met)
* Mismatch (tt, 24 seeded samples, bench /work/scratch/bias6/benches/ln0.sp: bias alone, IREF
*   ideal, each line read by a mismatch-free (mm_ok=0) copy of the user's unit, drain at the line;
*   signoff/mm0.toml rows with statistic = "sigma"), sigma / mean:
*     vbls 2.4 % (0.123 uA), vbp 2.7 %, vbsf 4.3 %, vbdac 4.3 %, vbpre unit gm 4.8 %,
*     LSB proxy (vbdac unit current / vbpre unit gm) 7 %
*   OPEN: targets vbls <= 0.4 %, vbp and vbsf <= 1 %, LSB <= 3 %. This circuit misses all of them.
*   A reworked block (/work/scratch/bias6/lib/bias.spice: IREF's own composite diode defines vbls
*   through a loop, no mirror stage) reads vbls 0.18 %, vbp 1.2 %, vbsf 2.7 %, vbdac 1.1 %, LSB 3.2 %
*   on the same bench, but its wake is not stable yet (-75 % at 100 ns), so it is not installed here.
.subckt bias iref en slp vbp vbls vbsf vbpre vbdac vdd vss
* slp = not en (full swing; drives the other blocks' sleep switches)
XMIP slp en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; min L: a logic inverter
XMIN slp en vss vss sg13_lv_nmos w=0.3u l=0.13u ; min L: a logic inverter
* --- IREF input: self-biased PMOS cascode, vdd - main(g=pc) - cascode(g=iref) - pc - RP - iref.
* Main VSD ~ IREF*RP; every copy has the same two gates, so its main sees the reference's VSD
* whatever its drain does and the copy ratio holds at every corner.
XRP pc iref vss rppd w=1u l=76.9u b=0 ; 20 kOhm: main VSD ~0.2 V at 10 uA
XMPR apr pc vdd vdd sg13_lv_pmos w=4u l=1u m=2 ; reference main, 2 units of 5 uA: l=1u for matching, W/L 4 for VDsat < 0.15 V
XMPCR pc iref apr vdd sg13_lv_pmos w=2u l=0.5u m=2 ; its cascode, W/L 4: low VSG keeps the compliance
XMPN apn pc vdd vdd sg13_lv_pmos w=4u l=1u m=4 ; 4 units (20 uA) into the NMOS reference: 4x the old current wakes ng in ~20 ns
XMPCN nt iref apn vdd sg13_lv_pmos w=2u l=0.5u m=4 ; its cascode
XMPF apf pc vdd vdd sg13_lv_pmos w=4u l=1u m=5 ; 5 units (25 uA) into the vbsf diode
XMPCF vbsf iref apf vdd sg13_lv_pmos w=2u l=0.5u m=5 ; its cascode
XMSF vbsf vbsf vss vss sg13_lv_nmos w=4u l=0.5u ; the vbsf unit (w=4u l=0.5u, 25 uA): users copy it
* --- NMOS reference: self-biased NMOS cascode, nt - RN - ng - cascode(g=nt) - main(g=ng) - vss
XRN nt ng vss rppd w=1u l=38.5u b=0 ; 10 kOhm: main VDS ~0.2 V at 20 uA
XMNR anr ng vss vss sg13_lv_nmos w=2u l=1u m=4 ; reference main, 4 units of 5 uA: l=1u for matching, W/L 2 for VDsat ~0.1 V
XMNCR ng nt anr vss sg13_lv_nmos w=2u l=0.5u m=4 ; its cascode
XMNP anp ng vss vss sg13_lv_nmos w=2u l=1u m=5 ; 5 units (25 uA) out of the vbp diode
XMNCP vbp nt anp vss sg13_lv_nmos w=2u l=0.5u m=5 ; its cascode (one shared instance)
XMBP vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ; the vbp unit (w=4u l=0.5u, 25 uA): users copy it
XMNL anl ng vss vss sg13_lv_nmos w=2u l=1u m=14 ; 14 units (70 uA) out of the vbls diode
XMNCL vbls nt anl vss sg13_lv_nmos w=2u l=0.5u m=14 ; its cascode (one shared instance)
* vbls diode: 14 units w=10u l=2u (5 uA each) as 4 separate instances (4 mismatch draws averaged)
XMBL0 vbls vbls vdd vdd sg13_lv_pmos w=10u l=2u m=4 ; vbls units 1-4: W/L 5: the shifter's copy keeps VDsat + 50 mV at ss_1p08_m20
XMBL1 vbls vbls vdd vdd sg13_lv_pmos w=10u l=2u m=4 ; vbls units 5-8
XMBL2 vbls vbls vdd vdd sg13_lv_pmos w=10u l=2u m=3 ; vbls units 9-11
XMBL3 vbls vbls vdd vdd sg13_lv_pmos w=10u l=2u m=3 ; vbls units 12-14
XMND and ng vss vss sg13_lv_nmos w=2u l=1u m=2 ; 2 units (10 uA = IREF) out of the vbdac diode
XMNCD vbdac nt and vss sg13_lv_nmos w=2u l=0.5u m=2 ; its cascode
* vbdac diode: 32 DAC units w=0.15u l=4u (0.3125 uA each) as 4 separate instances of 8
XMBD0 vbdac vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u m=8 ; DAC units 1-8
XMBD1 vbdac vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u m=8 ; DAC units 9-16
XMBD2 vbdac vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u m=8 ; DAC units 17-24
XMBD3 vbdac vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u m=8 ; DAC units 25-32
* --- constant-gm line vbpre: beta multiplier K = 2 with both PMOS and both NMOS cascoded by
* self-biased cascodes, so the two sides see the same VDS at every supply (the second cut's
* uncascoded K = 4 loop let DIBL/CLM at 1.08 vs 1.32 V move gm by +-10 %). gm(unit) = c/RG with
* c = ln2 (weak) .. 2(1-1/sqrt2) (strong): a small K keeps c nearly independent of inversion level.
XMG1 apg vbpre vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 ; the vbpre unit (~9 uA tt, gm/Id ~16): the preamp copies it (pair 4, tail 8 units)
XMG1C vbpre pt apg apg sg13_lv_pmos w=12u l=0.5u ng=3 ; its cascode, body on its source like every device of the loop
XRPG vbpre pt vss rppd w=1u l=60u b=0 ; 16 kOhm: unit VSD ~0.15 V, near the preamp tail's VSD
XMG2 ag2 vbpre sr sr sg13_lv_pmos w=24u l=0.5u ng=6 ; K = 2 units, body on source (no body effect against XMG1)
XMG2C nt2 pt ag2 ag2 sg13_lv_pmos w=24u l=0.5u ng=6 ; its cascode: XMG2's VSD = XMG1's minus I*RG
XRG vdd sr vss rppd w=1u l=19u b=0 ; RG ~5 kOhm: gm(unit) ~0.65/RG, so gain = RL/RG ratio and the LSB follows rppd only
XRN2 nt2 nb vss rppd w=1u l=64u b=0 ; 17 kOhm: NMOS self-biased cascode, mains at equal VDS
XMG3C nb nt2 an3 vss sg13_lv_nmos w=2u l=1u ; NMOS cascode (diode side)
XMG3 an3 nb vss vss sg13_lv_nmos w=2u l=4u ; 1:1 NMOS mirror, long L against residual VDS error
XMG4C pt nt2 an4 vss sg13_lv_nmos w=2u l=1u ; NMOS cascode (unit side)
XMG4 an4 nb vss vss sg13_lv_nmos w=2u l=4u ; 1:1 NMOS mirror
* start-up: awake with nb low, su is high and XMKS pulls pt (and vbpre through RPG) down; off
* once nb ~ VGS. su is held low in sleep.
XMK2 su slp vdd vdd sg13_lv_pmos w=0.3u l=2u ; pull-up of su, ~1 uA, off in sleep
XMK3 su nb vss vss sg13_lv_nmos w=1u l=0.5u ; turns the kick off once the loop runs
XMK4 su slp vss vss sg13_lv_nmos w=0.3u l=0.13u ; holds su low in sleep
XMKS pt su vss vss sg13_lv_nmos w=0.3u l=1u ; the kick
* --- sleep switches: PMOS (gate en) to vdd, NMOS (gate slp) to vss: every gate on a rail. pc
* follows iref through RP, nt follows ng through RN, pt follows vbpre through RPG, nt2 follows nb.
XMSP_iref iref en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; small: leakage only
XMSP_vbp vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMSP_vbls vbls en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMSP_vbdac vbdac en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMSP_vbpre vbpre en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMSN_vbsf vbsf slp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMSN_ng ng slp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMSN_nb nb slp vss vss sg13_lv_nmos w=0.5u l=0.13u
* wire load: lines run across the periphery
Cw_vbp vbp vss 20f ; wire load
Cw_vbls vbls vss 20f ; wire load
Cw_vbsf vbsf vss 20f ; wire load
Cw_vbpre vbpre vss 20f ; wire load
Cw_vbdac vbdac vss 20f ; wire load
.ends bias
