* dac: 6-bit binary current DAC of nuthatch, sourcing into the preamp load taps of disc.
*
* Ports: d0 d1 d2 d3 d4 d5 op on vbdac vdd vss
*   d5..d0   code (digital 0/vdd); bit k = 1 sources 2^k units into op, 0 into on
*   op, on   the disc's load taps; one extra fixed unit into on balances code 32 (32 units each side)
*   vbdac    DAC unit line from blocks/bias.spice: unit sg13_lv_pmos w=0.15u l=4u at vdd, 0.3125 uA
*            (the bias diode is 32 units, 4 instances of m=8, carrying 10 uA)
* 64 unit PMOS current sources, all separate instances (independent mismatch): w=0.15u l=4u,
*   gm/Id ~5 (Vov ~0.35 V), W*L 0.6 um2 -> sigma(Vt) 2.8 mV -> sigma(I)/I ~1.5 %.
* A higher code acts like aout rising: the trip point falls by one LSB per code.
* LSB = 2 I_u RL2 / gain: I_u from IREF, RL2 an rppd tap, gain = 4 c RL/RG a ratio (constant-gm
* preamp, third cut), so the LSB follows the absolute rppd value: 292/237 ohm/sq measured at
* ss_1p08_85/ff_1p32_m20 (1.23x) against the window's 1.286x.
* Measured (benches in /work/scratch/periph3/benches: dc.sp/dc28.sp/dc36.sp at AOUT = VTH =
* 0.32/0.28/0.36 V; LSB = trip shift per code at aout between codes 24 and 40; range = trip
* of code 0 and code 63 against code 32; trips by DC sweeps of aout to lp = ln),
* tt / ss_1p08_m20 / ss_1p08_85 / ff_1p32_m20 / ff_1p32_85:
*   LSB (mV) at 0.32 V  0.3966 / 0.4265 / 0.4479 / 0.3483 / 0.3739
*            at 0.28 V  0.3963 / 0.4244 / 0.4466 / 0.3486 / 0.3749
*            at 0.36 V  0.3972 / 0.4293 / 0.4498 / 0.3484 / 0.3733
*                 (0.35-0.45: met at tt, both ss corners and ff_1p32_85; MISSED at ff_1p32_m20 by
*                 1.4-1.7 uV (0.348 mV); spread 1.29x against the window's 1.286x)
*   range (mV, 0.32 V) +12.7/-12.3, +13.7/-13.3, +14.4/-13.9, +11.2/-10.8, +12.0/-11.6
*                 (>= +-12.5: met at both ss corners; MISSED at tt by 0.2 mV on the minus side,
*                 and at ff_1p32_m20 and ff_1p32_85 (LSB < 0.39 there: the LSB window was kept)
*   code 32 balance: off32 <= 2 uV at every corner.
*   DNL (by hand): unit sigma(I)/I = gm/Id 5 x 2.84 mV = 1.4 %; mid-scale step sigma = sqrt(63) x
*   1.4 % = 0.11 LSB, 3 sigma 0.34 LSB (< 0.5: met, estimate).
*   1-code settling (tr.sp, code 32 -> 31 at a CLK falling edge, latch input at the next rising
*   edge, 4.9 ns later, against final): 2.1e-4 / 4.2e-4 / 4.2e-4 / 0.95e-4 / 0.97e-4 LSB
*   (within 5 ns: met); step at the latch input 2.60 / 2.83 / 2.81 / 2.35 / 2.34 mV.
*   unit headroom at ss_1p08_m20: VSD - VDsat 0.19 V (bit 5), 0.23 V (bit 0).
.subckt dac d0 d1 d2 d3 d4 d5 op on vbdac vdd vss
* bit 0: 1 unit(s) into node s0; inverter for the complementary switch gate
XMU00 s0 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMI0P d0b d0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMI0N d0b d0 vss vss sg13_lv_nmos w=0.15u l=0.13u
* steering switches: PMOS, gate low = on; min L, width grows with the bit so that the
* switch's VSG stays near Vth and the units keep VSD >= VDsat + 50 mV at ss_1p08_m20
XMS0P op d0b s0 vdd sg13_lv_pmos w=1u l=0.13u
XMS0N on d0 s0 vdd sg13_lv_pmos w=1u l=0.13u
* bit 1: 2 unit(s) into node s1; inverter for the complementary switch gate
XMU01 s1 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU02 s1 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMI1P d1b d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMI1N d1b d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
* steering switches: PMOS, gate low = on; min L, width grows with the bit so that the
* switch's VSG stays near Vth and the units keep VSD >= VDsat + 50 mV at ss_1p08_m20
XMS1P op d1b s1 vdd sg13_lv_pmos w=1u l=0.13u
XMS1N on d1 s1 vdd sg13_lv_pmos w=1u l=0.13u
* bit 2: 4 unit(s) into node s2; inverter for the complementary switch gate
XMU03 s2 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU04 s2 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU05 s2 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU06 s2 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMI2P d2b d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMI2N d2b d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
* steering switches: PMOS, gate low = on; min L, width grows with the bit so that the
* switch's VSG stays near Vth and the units keep VSD >= VDsat + 50 mV at ss_1p08_m20
XMS2P op d2b s2 vdd sg13_lv_pmos w=1u l=0.13u
XMS2N on d2 s2 vdd sg13_lv_pmos w=1u l=0.13u
* bit 3: 8 unit(s) into node s3; inverter for the complementary switch gate
XMU07 s3 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU08 s3 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU09 s3 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU10 s3 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU11 s3 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU12 s3 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU13 s3 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU14 s3 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMI3P d3b d3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMI3N d3b d3 vss vss sg13_lv_nmos w=0.15u l=0.13u
* steering switches: PMOS, gate low = on; min L, width grows with the bit so that the
* switch's VSG stays near Vth and the units keep VSD >= VDsat + 50 mV at ss_1p08_m20
XMS3P op d3b s3 vdd sg13_lv_pmos w=2u l=0.13u
XMS3N on d3 s3 vdd sg13_lv_pmos w=2u l=0.13u
* bit 4: 16 unit(s) into node s4; inverter for the complementary switch gate
XMU15 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU16 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU17 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU18 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU19 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU20 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU21 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU22 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU23 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU24 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU25 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU26 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU27 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU28 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU29 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU30 s4 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMI4P d4b d4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMI4N d4b d4 vss vss sg13_lv_nmos w=0.15u l=0.13u
* steering switches: PMOS, gate low = on; min L, width grows with the bit so that the
* switch's VSG stays near Vth and the units keep VSD >= VDsat + 50 mV at ss_1p08_m20
XMS4P op d4b s4 vdd sg13_lv_pmos w=4u ng=2 l=0.13u
XMS4N on d4 s4 vdd sg13_lv_pmos w=4u ng=2 l=0.13u
* bit 5: 32 unit(s) into node s5; inverter for the complementary switch gate
XMU31 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU32 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU33 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU34 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU35 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU36 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU37 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU38 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU39 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU40 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU41 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU42 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU43 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU44 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU45 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU46 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU47 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU48 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU49 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU50 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU51 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU52 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU53 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU54 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU55 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU56 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU57 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU58 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU59 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU60 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU61 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU62 s5 vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMI5P d5b d5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMI5N d5b d5 vss vss sg13_lv_nmos w=0.15u l=0.13u
* steering switches: PMOS, gate low = on; min L, width grows with the bit so that the
* switch's VSG stays near Vth and the units keep VSD >= VDsat + 50 mV at ss_1p08_m20
XMS5P op d5b s5 vdd sg13_lv_pmos w=8u ng=4 l=0.13u
XMS5N on d5 s5 vdd sg13_lv_pmos w=8u ng=4 l=0.13u
* extra fixed unit into on: code 32 is balanced
XMU63 on vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
Cw_op op vss 5f ; wire load
Cw_on on vss 5f ; wire load
.ends dac
