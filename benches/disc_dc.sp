disc_dc: preamplifier gain, pole, headroom, LSB and range of disc and dac
* ---------------------------------------------------------------------------
* disc_dc.sp  Static figures of disc and dac
* ---------------------------------------------------------------------------

Vdd      vdd   0 {vdd}
Iref     iref  0 10u
Xbias    iref vdd slp vbp vbls vbsf vbpre vbdac vdd 0 bias

* AOUT and VTH at the common level, AOUT with the AC drive
.param level = 0.30
Va       aout  0 DC {level} AC 1
Vl       vl    0 DC {level}
Vt       vth   vl DC 0

* latch idle (CLK low), code 32
Vck      clk   0 0
Vc0      d0    0 0
Vc1      d1    0 0
Vc2      d2    0 0
Vc3      d3    0 0
Vc4      d4    0 0
Vc5      d5    0 {vdd}
Xdisc    aout vth clk vdd op on hit vbpre vdd 0 disc
Xdac     d0 d1 d2 d3 d4 d5 op on vbdac vdd 0 dac

.control
set noaskquit
save all

* gain and pole of the preamplifier, AOUT to ln - lp
op
ac dec 20 1e3 3e9
let g = abs(v(xdisc.ln) - v(xdisc.lp))
let gain = g[0]
let g3 = gain/sqrt(2)
meas ac pole_hz when g=g3
let pole_mhz = pole_hz/1e6
print gain pole_mhz
setplot op1

* headroom VDS - VDsat of tail, pair and bleed sinks
let hr_tail = abs(v(xdisc.tl) - v(vdd)) - abs(@n.xdisc.xmt.nsg13_lv_pmos[vdss])
let hr_pair = abs(v(xdisc.lp) - v(xdisc.tl)) - abs(@n.xdisc.xma.nsg13_lv_pmos[vdss])
let hr_bleed = v(xdisc.lp) - @n.xdisc.xmqa.nsg13_lv_nmos[vdss]
print hr_tail hr_pair hr_bleed

* balance (lp = ln) against VTH - AOUT at codes 0, 24, 32, 40 and 63
dc Vt -0.04 0.04 0.0002
let dd = v(xdisc.lp) - v(xdisc.ln)
meas dc b32 when dd=0
set b32v = "$&b32"
alter Vc5 dc = 0
alter Vc3 dc = {vdd}
alter Vc4 dc = {vdd}
dc Vt -0.04 0.04 0.0002
let dd = v(xdisc.lp) - v(xdisc.ln)
meas dc b24 when dd=0
set b24v = "$&b24"
alter Vc3 dc = 0
alter Vc4 dc = 0
alter Vc5 dc = {vdd}
alter Vc3 dc = {vdd}
dc Vt -0.04 0.04 0.0002
let dd = v(xdisc.lp) - v(xdisc.ln)
meas dc b40 when dd=0
set b40v = "$&b40"
alter Vc3 dc = 0
alter Vc5 dc = 0
dc Vt -0.04 0.04 0.0002
let dd = v(xdisc.lp) - v(xdisc.ln)
meas dc b0 when dd=0
set b0v = "$&b0"
alter Vc0 dc = {vdd}
alter Vc1 dc = {vdd}
alter Vc2 dc = {vdd}
alter Vc3 dc = {vdd}
alter Vc4 dc = {vdd}
alter Vc5 dc = {vdd}
dc Vt -0.04 0.04 0.0002
let dd = v(xdisc.lp) - v(xdisc.ln)
meas dc b63 when dd=0
set b63v = "$&b63"
let lsb_mv = ($b40v - $b24v)/16*1e3
let range_lo_mv = ($b32v - $b0v)*1e3
let range_hi_mv = ($b63v - $b32v)*1e3
let bal32_uv = $b32v*1e6
print lsb_mv range_lo_mv range_hi_mv bal32_uv
.endc
.end
