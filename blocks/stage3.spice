* ---------------------------------------------------------------------------
* stage3.spice  Third stage with the switched Rg ladder
* ---------------------------------------------------------------------------
* Rg = 1 / (1/R0 + code/Ru): R0 always on, seven equal units Ru each behind its own PMOS switch
* at the vdd end, which keeps the switches' capacitance off S3's source; bit k enables 2^k units.
.subckt stage3 x2 csaout rg0 rg1 rg2 slp vdd vss

* ---------------------------------------------------------------------------
* S3 and its load
* ---------------------------------------------------------------------------
* wide, so that gm3 >> 1/Rg and A3 ~ R_L3 / Rg
XM1   csaout x2   s3    vdd  sg13_lv_pmos w=120u l=0.13u ng=24
* R_L3 ~0.65 kOhm: a low resistance for the CSAOUT pole, I3 = V(CSAOUT) / R_L3 [R1]
XRL   csaout vss  vss        rppd         w=4u   l=9.6u  b=0

* ---------------------------------------------------------------------------
* Rg ladder
* ---------------------------------------------------------------------------
* R0: code 0 alone, DC drop <= 150 mV
XR0   vdd   s3    vss        rppd         w=4u   l=2.4u  b=0
* units Ru ~410 ohm
XRU1  u1    s3    vss        rppd         w=4u   l=6u    b=0
XRU2  u2    s3    vss        rppd         w=4u   l=6u    b=0
XRU3  u3    s3    vss        rppd         w=4u   l=6u    b=0
XRU4  u4    s3    vss        rppd         w=4u   l=6u    b=0
XRU5  u5    s3    vss        rppd         w=4u   l=6u    b=0
XRU6  u6    s3    vss        rppd         w=4u   l=6u    b=0
XRU7  u7    s3    vss        rppd         w=4u   l=6u    b=0
* switches: 80 um at minimum L, on-resistance <= 10 % of Ru at every corner
XSU1  u1    g0    vdd   vdd  sg13_lv_pmos w=80u  l=0.13u ng=16
XSU2  u2    g1    vdd   vdd  sg13_lv_pmos w=80u  l=0.13u ng=16
XSU3  u3    g1    vdd   vdd  sg13_lv_pmos w=80u  l=0.13u ng=16
XSU4  u4    g2    vdd   vdd  sg13_lv_pmos w=80u  l=0.13u ng=16
XSU5  u5    g2    vdd   vdd  sg13_lv_pmos w=80u  l=0.13u ng=16
XSU6  u6    g2    vdd   vdd  sg13_lv_pmos w=80u  l=0.13u ng=16
XSU7  u7    g2    vdd   vdd  sg13_lv_pmos w=80u  l=0.13u ng=16
* code inverters
XI0N  g0    rg0   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XI0P  g0    rg0   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
XI1N  g1    rg1   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XI1P  g1    rg1   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
XI2N  g2    rg2   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XI2P  g2    rg2   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u

* ---------------------------------------------------------------------------
* Sleep
* ---------------------------------------------------------------------------
* x2 to vdd, S3 off
XISN  slpb  slp   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XISP  slpb  slp   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
XMS   x2    slpb  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u
.ends stage3
