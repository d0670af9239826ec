* csa: first two stages of the charge amplifier, with the feedback network and the reset.
*
* Ports: in x2 csaout vbp rst slp vdd vss
*   in      amplifier input (the pixel, Cd to vss in the benches); DC = VGS of S1
*   x2      output of S2, gate of the third stage (blocks/stage3.spice)
*   csaout  output of the third stage; Cf, Rf and the reset close the loop from here to in
*   vbp     PMOS load line from blocks/bias.spice: unit sg13_lv_pmos w=4u l=0.5u carries 25 uA
*   rst     reset (logic's RST), slp sleep (not PWR): either closes the reset across Rf
*
* Signs: electrons leave IN, IN falls, x1 rises, x2 falls, CSAOUT rises (three inversions).
* Compensation: Miller Cc with series nulling Rz across S2 only (x1 to x2), dominant pole at x1,
* GBW = gm1*A3/(2 pi Cc) [R1, R2]. In sleep x1 is held at vss; the loads are off (vbp at vdd).
*
* Budgets (dcwindow bench, --schematic, at tt / ss_1p08_85): S1 1.51 / 1.47 mA (1.5 mA), gm1
* 20.0 / 18.5 mS (>= 15 mS: met), gm2 7.0 / 6.6 mS, so 1/gm2 = 152 ohm at ss_1p08_85 against Rz
* ~205 ohm (Rz >= 1/gm2: met; an rppd does not track gm2, so the zero moves into the left half
* plane at every corner instead). Reset >= 50 kOhm: met (50 kOhm + gate). Injection <= 0.2 fC:
* not measured by itself (the wake bench's baseline after RST falls shows its effect); S1 gain >= 5:
* not measured by itself (the loop gain and A3 are, stability bench). Least
* VDS - VDsat at ss_1p08_m20: S2 +110 mV.
.subckt csa in x2 csaout vbp rst slp vdd vss
* S1: 1.5 mA, moderate inversion for gm1 ~20 mS (>= 15 mS) at a VGS low enough that the shifted
* node stays <= VDD-0.15 V at ss_1p08_m20 [R4]; 32 fingers of 5 um, a dummy finger at each end.
* Eight separate devices of four fingers, not one: the kit draws L once per instance (2 nm), and
* at l=0.15u eight draws bring VGS1's spread from 2.2 mV (one device, l=0.13u) to 0.94 mV.
XM1A  x1 in vss vss sg13_lv_nmos w=20u l=0.15u ng=4
XM1B  x1 in vss vss sg13_lv_nmos w=20u l=0.15u ng=4
XM1C  x1 in vss vss sg13_lv_nmos w=20u l=0.15u ng=4
XM1D  x1 in vss vss sg13_lv_nmos w=20u l=0.15u ng=4
XM1E  x1 in vss vss sg13_lv_nmos w=20u l=0.15u ng=4
XM1F  x1 in vss vss sg13_lv_nmos w=20u l=0.15u ng=4
XM1G  x1 in vss vss sg13_lv_nmos w=20u l=0.15u ng=4
XM1H  x1 in vss vss sg13_lv_nmos w=20u l=0.15u ng=4
XMD1  vss vss vss vss sg13_lv_nmos w=5u l=0.15u ng=1
XMD2  vss vss vss vss sg13_lv_nmos w=5u l=0.15u ng=1
* S1 load: 60 units of the vbp line = 1.5 mA; l=0.5u keeps its gm (noise) below gm1.
XM2   x1 vbpf vdd vdd sg13_lv_pmos w=240u l=0.5u ng=60
* S2: 0.6 mA, gm2 ~10 mS puts the x2 pole far above the crossover with Cc splitting the poles.
XM3   x2 x1 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* S2 load: 24 units of the vbp line = 0.6 mA.
XM4   x2 vbpf vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24
* Load-line filter. The loads copy the bias reference chain x60 to x300, so the chain's noise
* would dominate the ENC (~1000 e-, noise bench at tt without the filter). 20 kOhm (rppd) with
* 3.3 pF (cap_cmim) plus the loads' gates (~1.7 pF): tau ~100 ns (noise bench at tt, one design
* state: 325 e- with 20 kOhm, 365 e- with 10 kOhm; CI run with the final blocks: 295 e- at tt). While RST (or SLP) is high, a transmission gate shorts the resistor, so
* the loads settle with the line during the reset. The time constant is kept short because any
* drift of S1's current after the reset moves IN's level, and Cd's charging current through Rf
* multiplies it at CSAOUT by Rf*Cd/tau (x25 at 5 pF): a 300 ns filter left the 5 pF wake-up
* 0.7 mV off after READY (docs/failures.md).
XRFL  vbp vbpf vss rppd w=0.5u l=39u b=0
* The 3.3 pF as four units of 23.45 um (46.9 um square in all; +0.2% from the doubled perimeter).
XCFL1 vbpf vdd cap_cmim w=23.45u l=23.45u
XCFL2 vbpf vdd cap_cmim w=23.45u l=23.45u
XCFL3 vbpf vdd cap_cmim w=23.45u l=23.45u
XCFL4 vbpf vdd cap_cmim w=23.45u l=23.45u
XMFN  vbp rsl vbpf vss sg13_lv_nmos w=2u l=0.13u ng=1
XMFP  vbp rslb vbpf vdd sg13_lv_pmos w=4u l=0.13u ng=1
* rsl = rst or slp (NOR + inverter, minimum devices), rslb its complement.
XNO1  rslb rst nor1 vdd sg13_lv_pmos w=1u l=0.13u
XNO2  nor1 slp vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO3  rslb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
XNO4  rslb slp vss vss sg13_lv_nmos w=0.5u l=0.13u
XIV1  rsl rslb vss vss sg13_lv_nmos w=0.5u l=0.13u
XIV2  rsl rslb vdd vdd sg13_lv_pmos w=1u l=0.13u
* Miller capacitor 4.0 pF (51.6 x 51.6 um of cap_cmim, 1.5 fF/um2): loop crossover ~130 MHz at 1 pF,
* code 0 (6 pF gave 88 MHz and a 3.4 ns rise at tt in the scratch rise bench) [R1]. Four units of
* 25.8 um, since a drawn unit is at most 30 um a side (+0.2% from the doubled perimeter).
XCC1  ccm x2 cap_cmim w=25.8u l=25.8u
XCC2  ccm x2 cap_cmim w=25.8u l=25.8u
XCC3  ccm x2 cap_cmim w=25.8u l=25.8u
XCC4  ccm x2 cap_cmim w=25.8u l=25.8u
* Nulling resistor: >= 1/gm2 at ss_1p08_85, so the Miller zero stays in the left half plane [R2].
XRZ   x1 ccm vss rppd w=2u l=1.2u b=0
* Feedback: Cf 200 fF (cap_cmim 11.5 x 11.5 um), Rf 500 kOhm (rhigh 1360 ohm/sq, 0.5 um wide).
XCF   csaout in cap_cmim w=11.5u l=11.5u
XRF   csaout in vss rhigh w=0.5u l=169u b=0
* Reset: rppd 50 kOhm in series with a transmission gate, on while RST or SLP is high: beta stays
* < 1, so the reset state is stable [R6]. Both ends sit at mid-rail (~0.5-0.6 V), where an NMOS alone
* is in weak inversion at ss_1p08_m20 (a 0.3 um switch measured 1.7 MOhm there, and the wake-up
* waited for RST_MAX): the gate's PMOS has its n-well tied to its rr end (no body effect; rr stays
* at or above IN while hits and wake-up drive CSAOUT up, so the well diode never conducts).
* Gate ~8.5 kOhm at ss_1p08_m20 (2 kOhm at tt); small, complementary devices keep the injection
* ~0.1 fC or less.
XRR   csaout rr vss rppd w=0.5u l=96u b=0
XMR1  rr rsl in vss sg13_lv_nmos w=2u l=0.13u ng=1
XMR2  rr rslb in rr sg13_lv_pmos w=4u l=0.13u ng=1
* Sleep: x1 to vss, so S2 is off and nothing floats.
XMS1  x1 slp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends csa
