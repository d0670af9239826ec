* ---------------------------------------------------------------------------
* shifter.spice  Level shift and source follower into AOUT
* ---------------------------------------------------------------------------
.subckt shifter csaout aout vbls vbsf vdd vss

* shift source
* 25 fingers at the IREF device's W/L (2 uA each), 50 uA. L is 2 um, not the IREF device's
* 4 um, to keep VSD - VDsat >= 50 mV at ss_1p08_m20.
XM1   ls     vbls   vdd    vdd  sg13_lv_pmos w=125u  l=2u   ng=25

* shift resistor and bypass
* 5 um wide rppd against its mismatch (1.5 %/sqrt(W L)); Cb 7.4 pF keeps Cb/(Cb + C_ls) near 1.
XR1   ls     csaout vss         rppd         w=5u    l=108u b=0
XCB   ls     csaout             cap_cmim     w=70u   l=70u

* follower
* Four separate instances of l=1u average the kit's per-instance L draw.
XM2A  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=1u   ng=3
XM2B  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=1u   ng=3
XM2C  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=1u   ng=3
XM2D  vdd    ls     aout   vss  sg13_lv_nmos w=15u   l=1u   ng=3

* sink reference
* Ten vbsf fingers (2.5u/1u, 2 uA each) into a local long NMOS diode.
XM4   nd     vbsf   vdd    vdd  sg13_lv_pmos w=25u   l=1u   ng=10
XM5   nd     nd     vss    vss  sg13_lv_nmos w=15u   l=4u   ng=3

* sink
XM3   aout   nd     vss    vss  sg13_lv_nmos w=250u  l=4u   ng=50

* wire load
CW1   ls     vss    10f
CW2   aout   vss    30f
.ends shifter
