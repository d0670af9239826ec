* noise_channel.spice  Small channel netlist for the noise grouping tests
.subckt csa in x2 csaout vbp vdd vss
XM1A  x1    in    vss   vss  sg13_lv_nmos w=20u l=0.15u ng=4
XM1B  x1    in    vss   vss  sg13_lv_nmos w=20u l=0.15u ng=4
XMD1  vss   vss   vss   vss  sg13_lv_nmos w=5u  l=0.15u ng=1
XM2   x1    vbpf  vdd   vdd  sg13_lv_pmos w=240u l=0.5u ng=60
XM3   x2    x1    vss   vss  sg13_lv_nmos w=40u l=0.13u ng=8
XM4   x2    vbpf  vdd   vdd  sg13_lv_pmos w=96u l=0.5u ng=24
XRFL  vbp   vbpf  vss        rhigh        w=0.5u l=72u b=0
XCFL  vbpf  vdd              cap_cmim     w=20u l=20u
XMFN  vbp   vdd   vbpf  vss  sg13_lv_nmos w=2u l=0.13u
XMFD  vbpf  vss   vbpf  vss  sg13_lv_nmos w=1u l=0.13u
XRF1  csaout rfm  vss        rhigh        w=0.5u l=84u b=0
XRF2  rfm   in    vss        rhigh        w=0.5u l=85u b=0
XCF   csaout in              cap_cmim     w=11.5u l=11.5u
XRR1  csaout rrm  vss        rppd         w=0.5u l=48u b=0
XRR2  rrm   rr    vss        rppd         w=0.5u l=48u b=0
XMR1  rr    vdd   in    vss  sg13_lv_nmos w=2u l=0.13u
.ends csa
.subckt core in csaout vbp vdd vss
Xcsa in x2 csaout vbp vdd vss csa
XM5   csaout x2   vdd   vdd  sg13_lv_pmos w=120u l=0.13u ng=24
.ends core
.subckt shifter csaout aout vdd vss
XM1   ls    vdd   vdd   vdd  sg13_lv_pmos w=125u l=2u ng=25
XM2   vdd   ls    aout  vss  sg13_lv_nmos w=15u l=1u ng=3
.ends shifter
.subckt bias vbp vdd vss
XMP0  vbp   vbp   vdd   vdd  sg13_lv_pmos w=4u l=0.5u
.ends bias
.subckt channel in aout vdd vss
Xbias vbp vdd vss bias
Xcore in csaout vbp vdd vss core
Xshf  csaout aout vdd vss shifter
.ends channel
X1    in aout vdd 0 channel
Xdrv  clk clk_src vdd 0 buffer
.subckt buffer x a vdd vss
XN0   x a vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends buffer
Cd    in 0 1p
