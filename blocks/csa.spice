* ---------------------------------------------------------------------------
* csa.spice  First two stages, feedback and reset of the amplifier
* ---------------------------------------------------------------------------
.subckt csa in x2 csaout vbp rst slp vdd vss

* ---------------------------------------------------------------------------
* Input stage S1
* ---------------------------------------------------------------------------
* 1.5 mA in moderate inversion: gm1 ~20 mS at a VGS low enough for the DC window [R4].
* Eight separate devices of four fingers, not one: the kit draws L once per instance (2 nm), and
* at l=0.15u eight draws bring VGS1's spread from 2.2 mV (one device, l=0.13u) to 0.94 mV
* (offset bench, core sampled, tt, 24 samples).
XM1A  x1    in    vss   vss  sg13_lv_nmos w=20u  l=0.15u ng=4
XM1B  x1    in    vss   vss  sg13_lv_nmos w=20u  l=0.15u ng=4
XM1C  x1    in    vss   vss  sg13_lv_nmos w=20u  l=0.15u ng=4
XM1D  x1    in    vss   vss  sg13_lv_nmos w=20u  l=0.15u ng=4
XM1E  x1    in    vss   vss  sg13_lv_nmos w=20u  l=0.15u ng=4
XM1F  x1    in    vss   vss  sg13_lv_nmos w=20u  l=0.15u ng=4
XM1G  x1    in    vss   vss  sg13_lv_nmos w=20u  l=0.15u ng=4
XM1H  x1    in    vss   vss  sg13_lv_nmos w=20u  l=0.15u ng=4
* end dummies
XMD1  vss   vss   vss   vss  sg13_lv_nmos w=5u   l=0.15u ng=1
XMD2  vss   vss   vss   vss  sg13_lv_nmos w=5u   l=0.15u ng=1
* load: 60 units of the vbp line; l=0.5u keeps its gm, and noise, below gm1
XM2   x1    vbpf  vdd   vdd  sg13_lv_pmos w=240u l=0.5u  ng=60

* ---------------------------------------------------------------------------
* Second stage S2
* ---------------------------------------------------------------------------
* 0.6 mA: the x2 pole sits far above the crossover once Cc splits the poles
XM3   x2    x1    vss   vss  sg13_lv_nmos w=40u  l=0.13u ng=8
* load: 24 units of the vbp line
XM4   x2    vbpf  vdd   vdd  sg13_lv_pmos w=96u  l=0.5u  ng=24

* ---------------------------------------------------------------------------
* Load-line filter
* ---------------------------------------------------------------------------
* The loads copy the bias line 84 times, so its noise would dominate the ENC [N1]. rhigh keeps
* the resistor's own noise current low, and the line's corner sits far below the weighting's
* band. While RST or SLP is high a transmission gate shorts the resistor, so the loads settle
* with the line. The filter holds the line's value at the reset's release, so the line must
* have settled by then: S1's current, and at 5 pF the baseline through Rf, follow any residue.
XRFL  vbp   vbpf  vss        rhigh        w=0.5u   l=54u   b=0
* eight units of 23.45 um: a drawn unit is at most 30 um a side
XCFL1 vbpf  vdd              cap_cmim     w=23.45u l=23.45u
XCFL2 vbpf  vdd              cap_cmim     w=23.45u l=23.45u
XCFL3 vbpf  vdd              cap_cmim     w=23.45u l=23.45u
XCFL4 vbpf  vdd              cap_cmim     w=23.45u l=23.45u
XCFL5 vbpf  vdd              cap_cmim     w=23.45u l=23.45u
XCFL6 vbpf  vdd              cap_cmim     w=23.45u l=23.45u
XCFL7 vbpf  vdd              cap_cmim     w=23.45u l=23.45u
XCFL8 vbpf  vdd              cap_cmim     w=23.45u l=23.45u
* bypass gate
XMFN  vbp   rsl   vbpf  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMFP  vbp   rslb  vbpf  vdd  sg13_lv_pmos w=4u   l=0.13u ng=1
* half-size dummies on vbpf take back the gate's channel charge at release
XMFND vbpf  rslb  vbpf  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XMFPD vbpf  rsl   vbpf  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
* rsl = rst or slp
XNO1  rslb  rst   nor1  vdd  sg13_lv_pmos w=1u   l=0.13u
XNO2  nor1  slp   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
XNO3  rslb  rst   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XNO4  rslb  slp   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XIV1  rsl   rslb  vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XIV2  rsl   rslb  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u

* ---------------------------------------------------------------------------
* Compensation
* ---------------------------------------------------------------------------
* Miller Cc 4.0 pF across S2 only: crossover ~130 MHz at 1 pF, code 0 [R1]; four 25.8 um units
XCC1  ccm   x2               cap_cmim     w=25.8u  l=25.8u
XCC2  ccm   x2               cap_cmim     w=25.8u  l=25.8u
XCC3  ccm   x2               cap_cmim     w=25.8u  l=25.8u
XCC4  ccm   x2               cap_cmim     w=25.8u  l=25.8u
* nulling Rz >= 1/gm2 at ss_1p08_85: the Miller zero stays in the left half plane [R2]
XRZ   x1    ccm   vss        rppd         w=2u     l=1.2u  b=0

* ---------------------------------------------------------------------------
* Feedback and reset
* ---------------------------------------------------------------------------
* Cf 200 fF
XCF   csaout in              cap_cmim     w=11.5u  l=11.5u
* Rf 500 kOhm
XRF   csaout in   vss        rhigh        w=0.5u   l=169u  b=0
* Reset: 50 kOhm in series with a transmission gate, so beta stays below 1 and the reset state is
* stable [R6]. Both ends sit at ~0.5-0.6 V, where an NMOS alone is in weak inversion at
* ss_1p08_m20; the PMOS has its n-well on rr, which stays at or above IN, so the well diode never
* conducts.
XRR   csaout rr   vss        rppd         w=0.5u   l=96u   b=0
XMR1  rr    rsl   in    vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMR2  rr    rslb  in    rr   sg13_lv_pmos w=4u   l=0.13u ng=1

* ---------------------------------------------------------------------------
* Sleep
* ---------------------------------------------------------------------------
* x1 to vss, so S2 is off and nothing floats
XMS1  x1    slp   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1
.ends csa
