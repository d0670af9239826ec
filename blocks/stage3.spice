* stage3: third gain stage of the charge amplifier, a PMOS common-source stage whose source
* degeneration Rg is a 3-bit switched rppd ladder (the design's gain switch).
*
* Ports: x2 csaout rg0 rg1 rg2 slp vdd vss
*   x2      gate of S3 (output of S2)       csaout  output, rppd load R_L3 to vss [R1]
*   rg2:0   Rg code, digital 0/vdd; code 0 = largest Rg (lowest gain, 1 pF), code 7 = smallest
*   slp     sleep: x2 is pulled to vdd, S3 off
*
* Rg = 1 / (1/R0 + code/Ru): a base resistor R0 always on and 7 equal units Ru, each behind its
* own PMOS switch at the vdd end (the switch's capacitance is kept off S3's source); bit k enables
* 2^k units. Units are identical for a common-centroid array.
*
* Budgets: A3 1.77 at code 0 and 3.17 at code 7 at tt (1.68-1.80 and 2.86-3.31 over the corners,
* stability bench; the plan's ~2 and ~5: code 7 gives 1.8x code 0's gain, enough for a 4.6 ns rise
* at 5 pF, rise bench); I3 0.73 mA at tt (dcwindow bench; ~0.8 mA planned); Rg drop 0.127 V at tt,
* 0.146 V at ss_1p08_m20 (<= 150 mV: met); switch on-resistance 8.0% of a unit at ss_1p08_85
* (<= 10%: met, scratch on-resistance bench).
.subckt stage3 x2 csaout rg0 rg1 rg2 slp vdd vss
* S3: ~0.85 mA (set by CSAOUT/R_L3); wide for gm3 >> 1/Rg, so A3 ~ R_L3/(Rg + 1/gm3).
XM1   csaout x2 s3 vdd sg13_lv_pmos w=120u l=0.13u ng=24
* R_L3 ~0.65 kOhm: CSAOUT pole >= 700 MHz; sets I3 = V(CSAOUT)/R_L3 [R1].
XRL   csaout vss vss rppd w=4u l=9.6u b=0
* R0: code 0 alone, DC drop <= 150 mV at 0.85 mA.
XR0   vdd s3 vss rppd w=4u l=2.4u b=0
* Ladder units Ru (~410 ohm) with their switches: 80 um PMOS at minimum L, on-resistance <= 10%
* of Ru at every corner (a 40 um switch gave 12.5% at tt and 16% at ss_1p08_85, scratch op bench).
XRU1  u1 s3 vss rppd w=4u l=6u b=0
XRU2  u2 s3 vss rppd w=4u l=6u b=0
XRU3  u3 s3 vss rppd w=4u l=6u b=0
XRU4  u4 s3 vss rppd w=4u l=6u b=0
XRU5  u5 s3 vss rppd w=4u l=6u b=0
XRU6  u6 s3 vss rppd w=4u l=6u b=0
XRU7  u7 s3 vss rppd w=4u l=6u b=0
XSU1  u1 g0 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
XSU2  u2 g1 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
XSU3  u3 g1 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
XSU4  u4 g2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
XSU5  u5 g2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
XSU6  u6 g2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
XSU7  u7 g2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
* Code inverters: a switch conducts when its bit is 1 (gate low). Minimum inverters.
XI0N  g0 rg0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI0P  g0 rg0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI1N  g1 rg1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1P  g1 rg1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N  g2 rg2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI2P  g2 rg2 vdd vdd sg13_lv_pmos w=1u l=0.13u
* Sleep: x2 to vdd through a PMOS whose gate is not(slp).
XISN  slpb slp vss vss sg13_lv_nmos w=0.5u l=0.13u
XISP  slpb slp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMS   x2 slpb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends stage3
