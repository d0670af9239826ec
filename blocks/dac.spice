* ---------------------------------------------------------------------------
* dac.spice  Six-bit current trim DAC into the preamplifier loads
* ---------------------------------------------------------------------------
.subckt dac d0 d1 d2 d3 d4 d5 op on vbdac vdd vss
* Units are the vbdac line's unit (w=0.15u l=4u, strong inversion for current matching), each a
* separate instance so that its mismatch is drawn on its own. The PMOS steering switches are
* minimum length and widen with the bit, so that their VSG stays near Vth and the units keep
* 50 mV of headroom at ss_1p08_m20.

* bit 0, 1 unit
XMU00  s0  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
* complementary gate
XMI0P  d0b d0    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMI0N  d0b d0    vss vss sg13_lv_nmos w=0.15u l=0.13u
* steering
XMS0P  op  d0b   s0  vdd sg13_lv_pmos w=1u    l=0.13u
XMS0N  on  d0    s0  vdd sg13_lv_pmos w=1u    l=0.13u

* bit 1, 2 units
XMU01  s1  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU02  s1  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
* complementary gate
XMI1P  d1b d1    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMI1N  d1b d1    vss vss sg13_lv_nmos w=0.15u l=0.13u
* steering
XMS1P  op  d1b   s1  vdd sg13_lv_pmos w=1u    l=0.13u
XMS1N  on  d1    s1  vdd sg13_lv_pmos w=1u    l=0.13u

* bit 2, 4 units
XMU03  s2  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU04  s2  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU05  s2  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU06  s2  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
* complementary gate
XMI2P  d2b d2    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMI2N  d2b d2    vss vss sg13_lv_nmos w=0.15u l=0.13u
* steering
XMS2P  op  d2b   s2  vdd sg13_lv_pmos w=1u    l=0.13u
XMS2N  on  d2    s2  vdd sg13_lv_pmos w=1u    l=0.13u

* bit 3, 8 units
XMU07  s3  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU08  s3  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU09  s3  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU10  s3  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU11  s3  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU12  s3  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU13  s3  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU14  s3  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
* complementary gate
XMI3P  d3b d3    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMI3N  d3b d3    vss vss sg13_lv_nmos w=0.15u l=0.13u
* steering
XMS3P  op  d3b   s3  vdd sg13_lv_pmos w=2u    l=0.13u
XMS3N  on  d3    s3  vdd sg13_lv_pmos w=2u    l=0.13u

* bit 4, 16 units
XMU15  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU16  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU17  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU18  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU19  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU20  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU21  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU22  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU23  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU24  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU25  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU26  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU27  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU28  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU29  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU30  s4  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
* complementary gate
XMI4P  d4b d4    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMI4N  d4b d4    vss vss sg13_lv_nmos w=0.15u l=0.13u
* steering
XMS4P  op  d4b   s4  vdd sg13_lv_pmos w=4u    ng=2    l=0.13u
XMS4N  on  d4    s4  vdd sg13_lv_pmos w=4u    ng=2    l=0.13u

* bit 5, 32 units
XMU31  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU32  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU33  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU34  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU35  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU36  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU37  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU38  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU39  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU40  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU41  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU42  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU43  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU44  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU45  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU46  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU47  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU48  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU49  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU50  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU51  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU52  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU53  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU54  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU55  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU56  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU57  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU58  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU59  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU60  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU61  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
XMU62  s5  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
* complementary gate
XMI5P  d5b d5    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMI5N  d5b d5    vss vss sg13_lv_nmos w=0.15u l=0.13u
* steering
XMS5P  op  d5b   s5  vdd sg13_lv_pmos w=8u    ng=4    l=0.13u
XMS5N  on  d5    s5  vdd sg13_lv_pmos w=8u    ng=4    l=0.13u

* fixed unit into on, so that code 32 is balanced
XMU63  on  vbdac vdd vdd sg13_lv_pmos w=0.15u l=4u
Cw_op  op  vss           5f                                   ; wire load
Cw_on  on  vss           5f                                   ; wire load
.ends dac
