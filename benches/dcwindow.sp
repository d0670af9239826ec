dcwindow: operating point of the signal path at one corner
* ---------------------------------------------------------------------------
* dcwindow.sp  Levels and headroom of the signal path
* ---------------------------------------------------------------------------
* Device probes need the schematic's names: run with --schematic.
.include $ROOT/blocks/channel.spice
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vpwr pwr 0 {vdd}
Vz z 0 0
Vd5 d5 0 {vdd}
Cd in 0 1p
* channel awake, static, code 0, DAC at 32, VTH at AOUT
X1 in aout hit vth z pwr z z z z iref z z z z z d5 vdd 0 channel
Evth vth 0 aout 0 1
.control
op
let csaout = v(x1.csaout)
let shifted = v(x1.xshf.ls)
let aout_v = v(aout)
let rg_drop = v(vdd) - v(x1.xcore.xs3.s3)
print csaout shifted aout_v rg_drop
* stage currents and gm
let i_s1_ma = 8*@n.x1.xcore.xcsa.xm1a.nsg13_lv_nmos[ids]*1e3
let gm1_ms = 8*@n.x1.xcore.xcsa.xm1a.nsg13_lv_nmos[gm]*1e3
let gm2_ms = @n.x1.xcore.xcsa.xm3.nsg13_lv_nmos[gm]*1e3
let i_s3_ma = abs(@n.x1.xcore.xs3.xm1.nsg13_lv_pmos[ids])*1e3
print i_s1_ma gm1_ms gm2_ms i_s3_ma
let h_s1 = v(x1.xcore.xcsa.x1) - 0 - @n.x1.xcore.xcsa.xm1a.nsg13_lv_nmos[vdss]
let h_s1load = v(vdd) - v(x1.xcore.xcsa.x1) - @n.x1.xcore.xcsa.xm2.nsg13_lv_pmos[vdss]
let h_s2 = v(x1.xcore.x2) - 0 - @n.x1.xcore.xcsa.xm3.nsg13_lv_nmos[vdss]
let h_s2load = v(vdd) - v(x1.xcore.x2) - @n.x1.xcore.xcsa.xm4.nsg13_lv_pmos[vdss]
let h_s3 = v(x1.xcore.xs3.s3) - v(x1.csaout) - @n.x1.xcore.xs3.xm1.nsg13_lv_pmos[vdss]
let h_shsrc = v(vdd) - v(x1.xshf.ls) - @n.x1.xshf.xm1.nsg13_lv_pmos[vdss]
let h_foll = v(vdd) - v(aout) - @n.x1.xshf.xm2a.nsg13_lv_nmos[vdss]
let h_fsink = v(aout) - 0 - @n.x1.xshf.xm3.nsg13_lv_nmos[vdss]
let h_pretail = v(vdd) - v(x1.xdisc.tl) - @n.x1.xdisc.xmt.nsg13_lv_pmos[vdss]
let h_prea = v(x1.xdisc.tl) - v(x1.xdisc.lp) - @n.x1.xdisc.xma.nsg13_lv_pmos[vdss]
let h_preb = v(x1.xdisc.tl) - v(x1.xdisc.ln) - @n.x1.xdisc.xmb.nsg13_lv_pmos[vdss]
print h_s1 h_s1load h_s2 h_s2load h_s3 h_shsrc h_foll h_fsink h_pretail h_prea h_preb
let m = h_s1
let m = (m + h_s1load - abs(m - h_s1load))/2
let m = (m + h_s2 - abs(m - h_s2))/2
let m = (m + h_s2load - abs(m - h_s2load))/2
let m = (m + h_s3 - abs(m - h_s3))/2
let m = (m + h_shsrc - abs(m - h_shsrc))/2
let m = (m + h_foll - abs(m - h_foll))/2
let m = (m + h_fsink - abs(m - h_fsink))/2
let m = (m + h_pretail - abs(m - h_pretail))/2
let m = (m + h_prea - abs(m - h_prea))/2
let m = (m + h_preb - abs(m - h_preb))/2
let dcwin_min_headroom_v = m
print dcwin_min_headroom_v
.endc
.end
