* ---------------------------------------------------------------------------
* logic_switch.spice  Supply switch of the calibration logic's sequencer
* ---------------------------------------------------------------------------
.subckt logic_switch en vddl vdd vss

* ---------------------------------------------------------------------------
* Header
* ---------------------------------------------------------------------------
* Thick-oxide PMOS: 9 pA/um off at ff_1p32_85 against 3.3 nA/um for the thin-oxide one at
* l=0.13u, which would leak as much as the sequencer it cuts. W sets the drop at the
* sequencer's current at ss_1p08_m20.
XH    vddl   g      vdd    vdd  sg13_hv_pmos w=2880u l=0.45u ng=288

* ---------------------------------------------------------------------------
* Gate driver
* ---------------------------------------------------------------------------
* The NMOS sets the header's turn-on, and with it the rail's in-rush; the PMOS only holds the
* header off in sleep.
XDN   g      en     vss    vss  sg13_lv_nmos w=2u    l=0.13u
XDP   g      en     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u

.ends logic_switch
