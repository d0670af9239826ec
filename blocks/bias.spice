* ---------------------------------------------------------------------------
* bias.spice  Reference mirrors and power-down of the channel
* ---------------------------------------------------------------------------
.subckt bias iref en slp vbp vbls vbsf vbpre vbdac vdd vss

* sleep level
XMIP  slp    en     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMIN  slp    en     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

* IREF device
* Five fingers of the vbls unit (10u/4u, 2 uA each): the shift source copies this device with
* no mirror stage between, so its current error is the Pelgrom error of two long devices.
XMP0  iref   ga     vdd    vdd  sg13_lv_pmos w=50u   l=4u   ng=5
* The gate is driven by a PMOS follower from the drain, because IREF alone charged the line's
* gates (several pF) too slowly to settle within the reset. XMPG carries the follower's 10 uA.
XMPG  ga     ga     vdd    vdd  sg13_lv_pmos w=12.5u l=1u   ng=5
XMF   vss    iref   ga     ga   sg13_lv_pmos w=20u   l=0.5u ng=4
XCD   dz     vdd           cap_cmim     w=18u   l=18u
XRZ   iref   dz     vss         rppd         w=1u    l=77u  b=0
XRLS  ga     vbls   vss         rppd         w=1u    l=11u  b=0
XRSF  ga     vbsf   vss         rppd         w=1u    l=15u  b=0

* NMOS reference, two IREF
XMP1  ng     ga     vdd    vdd  sg13_lv_pmos w=50u   l=2u   ng=10
XMN0  ng     ng     vss    vss  sg13_lv_nmos w=12u   l=6u   ng=4

* vbp diode, five separate units
XMN1  vbpd   ng     vss    vss  sg13_lv_nmos w=75u   l=6u   ng=25
* Series switch: the 75 um copy alone leaked a large part of the sleep budget at ff_1p32_85.
XMW1  vbp    en     vbpd   vss  sg13_lv_nmos w=10u   l=0.13u
XMB1  vbp    vbp    vdd    vdd  sg13_lv_pmos w=4u    l=0.5u
XMB2  vbp    vbp    vdd    vdd  sg13_lv_pmos w=4u    l=0.5u
XMB3  vbp    vbp    vdd    vdd  sg13_lv_pmos w=4u    l=0.5u
XMB4  vbp    vbp    vdd    vdd  sg13_lv_pmos w=4u    l=0.5u
XMB5  vbp    vbp    vdd    vdd  sg13_lv_pmos w=4u    l=0.5u

* vbdac diode, 32 separate DAC units
XMN2  vbdacd ng     vss    vss  sg13_lv_nmos w=6u    l=6u   ng=2
XMW2  vbdac  en     vbdacd vss  sg13_lv_nmos w=1u    l=0.13u
XMD01 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD02 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD03 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD04 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD05 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD06 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD07 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD08 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD09 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD10 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD11 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD12 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD13 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD14 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD15 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD16 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD17 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD18 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD19 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD20 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD21 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD22 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD23 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD24 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD25 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD26 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD27 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD28 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD29 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD30 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD31 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u
XMD32 vbdac  vbdac  vdd    vdd  sg13_lv_pmos w=0.15u l=4u

* IREF kick
* Pulls IREF's drain down until the NMOS reference conducts, then turns itself off.
XMK1  ka     slp    vdd    vdd  sg13_lv_pmos w=0.15u l=10u
XMK2  ka     ng     vss    vss  sg13_lv_nmos w=1u    l=0.5u
XMK3  ka     slp    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMK4  iref   ka     vss    vss  sg13_lv_nmos w=0.3u  l=1u

* constant-gm loop
* Runs at half the unit current with long devices against mismatch (K = 2, RG 10 kOhm).
XMG1  gc     gc     vdd    vdd  sg13_lv_pmos w=24u   l=2u   ng=6
XMG2  g2     gc     sr     sr   sg13_lv_pmos w=48u   l=2u   ng=12
XRG   vdd    sr     vss         rppd         w=2u    l=76u  b=0
XMG3  g2     g2     vss    vss  sg13_lv_nmos w=2u    l=6u
XMG4  gc     g2     vss    vss  sg13_lv_nmos w=2u    l=6u
XMG5  vbpre  g2     vss    vss  sg13_lv_nmos w=4u    l=6u   ng=2
XMG6  vbpre  vbpre  vdd    vdd  sg13_lv_pmos w=12u   l=0.5u ng=3

* loop start-up
* Pulls gc down while the loop sits at zero current, off once g2 conducts.
XMK5  kb     slp    vdd    vdd  sg13_lv_pmos w=0.15u l=10u
XMK6  kb     g2     vss    vss  sg13_lv_nmos w=1u    l=0.5u
XMK7  kb     slp    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMK8  gc     kb     vss    vss  sg13_lv_nmos w=0.3u  l=1u

* sleep switches
XMS1  iref   en     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMS8  ga     en     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMS2  vbp    en     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMS3  vbdac  en     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMS4  vbpre  en     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMS5  gc     en     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMS6  ng     slp    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XMS7  g2     slp    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

* wire load
Cw1   vbp    vss    20f
Cw2   vbls   vss    20f
Cw3   vbsf   vss    20f
Cw4   vbpre  vss    20f
Cw5   vbdac  vss    20f
.ends bias
