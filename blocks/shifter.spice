* ---------------------------------------------------------------------------
* shifter.spice  Level shift and source follower into AOUT
* ---------------------------------------------------------------------------
.subckt shifter csaout aout vbls vbsf rst slp vdd vss

* ---------------------------------------------------------------------------
* DC shift
* ---------------------------------------------------------------------------
* 25 fingers at the IREF device's W/L (2 uA each), 50 uA into R1: lsd = CSAOUT + I*R1, which
* tracks the rppd sheet [S4]. L is 2 um, not the IREF device's 4 um, to keep VSD - VDsat >= 50 mV
* at ss_1p08_m20.
XM1   lsd    vbls   vdd    vdd  sg13_lv_pmos w=125u  l=2u   ng=25
* 5 um wide rppd against its mismatch
XR1   lsd    csaout vss         rppd         w=5u    l=108u b=0

* ---------------------------------------------------------------------------
* Restore resistor and Cb
* ---------------------------------------------------------------------------
* The follower's gate ls takes its DC level from lsd through 1 MOhm and its signal from CSAOUT
* through Cb, so the shift source's and R1's noise, and vbls's, reach ls through a low-pass at
* ~20 kHz. The gate is a high-impedance node: nothing but the follower and Cb may touch it.
XRB   lsd    ls     vss         rhigh        w=0.5u  l=72u  b=0
* Cb 4.4 pF: Cb/(Cb + C_ls) near 1 [R8], and Cb charges through R1 within the reset
XCB   ls     csaout             cap_cmim     w=54u   l=54u
* Restore bypass: while RST or SLP is high, ls follows lsd at once, so Cb charges through R1
* and not through RB. Half-size dummies on ls take back the switches' channel charge at release.
XMBN  lsd    rsl    ls     vss  sg13_lv_nmos w=1u    l=0.13u
XMBP  lsd    rslb   ls     vdd  sg13_lv_pmos w=4u    l=0.13u
XMBND ls     rslb   ls     vss  sg13_lv_nmos w=0.5u  l=0.13u
XMBPD ls     rsl    ls     vdd  sg13_lv_pmos w=2u    l=0.13u

* ---------------------------------------------------------------------------
* Follower
* ---------------------------------------------------------------------------
* Four separate instances of l=1u average the kit's per-instance L draw.
XM2A  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=1u   ng=3
XM2B  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=1u   ng=3
XM2C  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=1u   ng=3
XM2D  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=1u   ng=3

* ---------------------------------------------------------------------------
* Sink
* ---------------------------------------------------------------------------
* reference: ten vbsf fingers (2.5u/1u, 2 uA each) into a local long NMOS diode
XM4   nd     vbsf   vdd    vdd  sg13_lv_pmos w=25u   l=1u   ng=10
XM5   nd     nd     vss    vss  sg13_lv_nmos w=15u   l=4u   ng=3
* sink line filter: 1 MOhm into the sink's own gate capacitance; bypassed while RST or SLP is high
XRF   nd     ndf    vss         rhigh        w=0.5u  l=36u  b=0
XMFN  nd     rsl    ndf    vss  sg13_lv_nmos w=4u    l=0.13u
XMFP  nd     rslb   ndf    vdd  sg13_lv_pmos w=2u    l=0.13u
XMFND ndf    rslb   ndf    vss  sg13_lv_nmos w=2u    l=0.13u
XMFPD ndf    rsl    ndf    vdd  sg13_lv_pmos w=1u    l=0.13u
* sink
XM3   aout   ndf    vss    vss  sg13_lv_nmos w=250u  l=4u   ng=50

* ---------------------------------------------------------------------------
* Bypass control
* ---------------------------------------------------------------------------
* rslb = NOR(rst, slp), rsl = not rslb
XNO1  rslb   rst    nor1   vdd  sg13_lv_pmos w=1u    l=0.13u
XNO2  nor1   slp    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XNO3  rslb   rst    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XNO4  rslb   slp    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XIV1  rsl    rslb   vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XIV2  rsl    rslb   vdd    vdd  sg13_lv_pmos w=1u    l=0.13u

* wire load
CW1   ls     vss    10f
CW2   aout   vss    30f
CW3   lsd    vss    10f
.ends shifter
