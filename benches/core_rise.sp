core_rise: CSAOUT 10-90% rise of the drawn core alone, 1 pF, code 0 (figure core_rise.tr_csaout_ns)
* ---------------------------------------------------------------------------
* core_rise.sp  Rise bench of the core on its own
* ---------------------------------------------------------------------------
* vbp from one unit of the load line; CSAOUT loaded as the shifter loads it.
Vdd vdd 0 {vdd}
Vrst rst 0 0
Vslp slp 0 0
Vr0 rg0 0 0
Vr1 rg1 0 0
Vr2 rg2 0 0
Ibp vbp 0 25u
XMB vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
Cd in 0 1p
Iin in 0 PULSE(0 24.03u 20n 10p 10p 90p 1)
X1 in csaout rg0 rg1 rg2 vbp rst slp vdd 0 core
* shifter's input: level-shift current and load
Ils vdd csaout 70u
Cls csaout 0 0.2p
.control
save v(csaout)
tran 10p 100n
meas tran c0 find v(csaout) at=19.9n
meas tran cp max v(csaout) from=20n to=100n
let l10 = c0 + 0.1*(cp - c0)
meas tran t10 when v(csaout)=$&l10 rise=1 from=20n
let l90 = c0 + 0.9*(cp - c0)
meas tran t90 when v(csaout)=$&l90 rise=1 from=20n
let tr_csaout_ns = (t90 - t10)*1e9
let baseline_csaout_v = c0
let gain_csaout_uv_per_e = (cp - c0)*1e6/15000
print tr_csaout_ns baseline_csaout_v gain_csaout_uv_per_e
.endc
.end
