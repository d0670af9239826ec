* ---------------------------------------------------------------------------
* logic_switch.spice  Supply switch of the logic's sequencer
* ---------------------------------------------------------------------------
.subckt logic_switch en vddl vdd vss

* ---------------------------------------------------------------------------
* Header
* ---------------------------------------------------------------------------
* thick oxide: off current at ff_1p32_85
* W: rail droop at ss_1p08_m20 (doc/logic_rail.md)
XH    vddl   g      vdd    vdd  sg13_hv_pmos w=2880u l=0.45u ng=288

* ---------------------------------------------------------------------------
* Gate driver
* ---------------------------------------------------------------------------
* NMOS: turn-on, and with it the in-rush
XDN   g      en     vss    vss  sg13_lv_nmos w=2u    l=0.13u
* PMOS: holds the header off
XDP   g      en     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u

.ends logic_switch
