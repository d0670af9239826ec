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
* The follower's gate ls takes its DC level from lsd through RB and its signal from CSAOUT
* through Cb, so the shift source's, R1's and vbls's noise reach ls through a low-pass at
* ~30 kHz (RB ~1 MOhm). The gate is a high-impedance node: nothing but the follower and Cb may
* touch it.
XRB   lsd    ls     vss         rhigh        w=0.5u  l=360u b=0
* Cb 5.3 pF: the high-frequency gain within 3 % of the DC gain [R8], which the shift source's
* headroom lowers at ss_1p08_m20, beside the eight follower gates; Cb recharges through R1
* (~30 ns) within the hold
XCB   ls     csaout             cap_cmim     w=59.5u l=59.5u
* Restore bypass: while the hold is on, ls follows lsd at once, so Cb charges through R1 and not
* through RB. Half-size dummies on ls take back the switches' channel charge at release.
XMBN  lsd    hold   ls     vss  sg13_lv_nmos w=1u    l=0.13u
XMBP  lsd    holdb  ls     vdd  sg13_lv_pmos w=4u    l=0.13u
XMBND ls     holdb  ls     vss  sg13_lv_nmos w=0.5u  l=0.13u
XMBPD ls     hold   ls     vdd  sg13_lv_pmos w=2u    l=0.13u

* ---------------------------------------------------------------------------
* Follower
* ---------------------------------------------------------------------------
* 0.65 mA in eight separate instances of l=0.5u, which average the kit's per-instance L draw.
* The follower's and the sink's channel noise make most of the shifter's own share of ENC, and
* both fall as the follower's gm rises [R11]: twice the current, and the short L for gm/I.
XM2A  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=0.5u ng=3
XM2B  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=0.5u ng=3
XM2C  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=0.5u ng=3
XM2D  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=0.5u ng=3
XM2E  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=0.5u ng=3
XM2F  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=0.5u ng=3
XM2G  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=0.5u ng=3
XM2H  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=0.5u ng=3

* ---------------------------------------------------------------------------
* Sink
* ---------------------------------------------------------------------------
* reference: ten vbsf fingers (2.5u/1u, 2 uA each) into a local long NMOS diode
XM4   nd     vbsf   vdd    vdd  sg13_lv_pmos w=25u   l=1u   ng=10
XM5   nd     nd     vss    vss  sg13_lv_nmos w=15u   l=4u   ng=3
* sink line filter: ~110 kOhm into the sink's own gate (~14 pF); bypassed while RST or SLP is high
XRF   nd     ndf    vss         rhigh        w=0.5u  l=36u  b=0
XMFN  nd     hold   ndf    vss  sg13_lv_nmos w=4u    l=0.13u
XMFP  nd     holdb  ndf    vdd  sg13_lv_pmos w=2u    l=0.13u
XMFND ndf    holdb  ndf    vss  sg13_lv_nmos w=2u    l=0.13u
XMFPD ndf    hold   ndf    vdd  sg13_lv_pmos w=1u    l=0.13u
* sink: 33 x XM5, 0.65 mA
XM3   aout   ndf    vss    vss  sg13_lv_nmos w=500u  l=4u   ng=100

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
* Hold: the bypasses stay on ~250 ns after RST falls. At 5 pF the reset brings CSAOUT back from
* near VDD only shortly before its release, when Cb has lost most of the shift, and Cb must be
* recharged through R1 before ls is left on RB. dh is pulled up at once and falls through RD.
XHP   dh     rslb   vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XHN   dh     rslb   hr     vss  sg13_lv_nmos w=0.5u  l=0.13u
XRD   hr     vss    vss         rhigh        w=0.5u  l=220u b=0
XCD   dh     vss                cap_cmim     w=13.4u l=13.4u
* long inverter: dh falls slowly
XHI1  holdb  dh     vss    vss  sg13_lv_nmos w=0.5u  l=1u
XHI2  holdb  dh     vdd    vdd  sg13_lv_pmos w=1u    l=1u
XHI3  hold   holdb  vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XHI4  hold   holdb  vdd    vdd  sg13_lv_pmos w=1u    l=0.13u

* wire load
CW1   ls     vss    10f
CW2   aout   vss    30f
CW3   lsd    vss    10f
.ends shifter
