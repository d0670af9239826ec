shifter_dc: operating point and gains of the level shifter
* ---------------------------------------------------------------------------
* shifter_dc.sp  Level-shifter window, headroom and gains
* ---------------------------------------------------------------------------
* A bias and a core (Rg code 0, awake, out of reset) set CSAOUT's level; the shifter sees that
* level through a source that also carries the AC test signal. Device probes need --schematic.
.include $ROOT/blocks/core.spice
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vz z 0 0
Xb iref vdd slp vbp vbls vbsf vbpre vbdac vdd 0 bias
Xc in cs0 z z z vbp z slp vdd 0 core
Ecs csx 0 cs0 0 1
Vac csaout csx DC 0 AC 1
Xs csaout aout vbls vbsf z slp vdd 0 shifter
Cmon aout 0 0.5p
* the discriminator's input pair as AOUT's load
XLA d1 aout vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 mm_ok=0
Vd1 d1 0 0.4
.control
set noaskquit
op
let csaout_v = v(csaout)
let ls_v = v(xs.ls)
let shift_v = v(xs.ls) - v(csaout)
let aout_v = v(aout)
let ls_room_v = v(vdd) - 0.15 - v(xs.ls)
let i_follower_ma = @n.xs.xm3.nsg13_lv_nmos[ids]*1e3
let h_source_v = v(vdd) - v(xs.ls) - @n.xs.xm1.nsg13_lv_pmos[vdss]
let h_follower_v = v(vdd) - v(aout) - @n.xs.xm2a.nsg13_lv_nmos[vdss]
let h_sink_v = v(aout) - @n.xs.xm3.nsg13_lv_nmos[vdss]
print csaout_v ls_v shift_v aout_v ls_room_v i_follower_ma h_source_v h_follower_v h_sink_v
ac lin 1 1k 1k
let gain_dc = mag(v(xs.ls))
let gain_aout_dc = mag(v(aout))
ac lin 1 50meg 50meg
let gain_hf = mag(v(xs.ls))
let cb_ratio = gain_hf/ac1.gain_dc
let gain_aout_hf = mag(v(aout))
print ac1.gain_dc gain_hf cb_ratio ac1.gain_aout_dc gain_aout_hf
.endc
.end
