rise: 10-90% rise time at AOUT for 15k electrons (figures rise.tr_1p_ns, rise.tr_5p_ns)
* ---------------------------------------------------------------------------
* rise.sp  Rise time at AOUT, 1 pF and 5 pF
* ---------------------------------------------------------------------------
* Two runs in one deck, each measure under its own name: a measure that finds nothing
* leaves its figure undefined, never an older value.
.include $ROOT/blocks/core.spice
.include $ROOT/blocks/channel.spice
.param cd=1p b0=0 b1=0 b2=0
Vdd vdd 0 {vdd}
Iref iref 0 10u
.include $ROOT/benches/drivers.inc
Vpwr  pwr_src 0 {vdd}
Vrst  rst_src 0 0
Vclk  clk_src 0 0
Vth   vth_src 0 0.3
Vr0   rg0_src 0 {b0*vdd}
Vr1   rg1_src 0 {b1*vdd}
Vr2   rg2_src 0 {b2*vdd}
Vd0   d0_src 0 0
Vd1   d1_src 0 0
Vd2   d2_src 0 0
Vd3   d3_src 0 0
Vd4   d4_src 0 0
Vd5   d5_src 0 {vdd}
Cd in 0 {cd}
Iin in 0 PULSE(0 24.03u 20n 10p 10p 90p 1)
X1 in aout hit vth clk pwr rst rg0 rg1 rg2 iref d0 d1 d2 d3 d4 d5 vdd 0 channel
* monitor load on AOUT
Cmon aout 0 0.5p
.control
save v(aout) v(x1.csaout)
tran 10p 100n 0 50p
meas tran a0_1 find v(aout) at=19.9n
meas tran ap_1 max v(aout) from=20n to=100n
let l_t10_1 = a0_1 + 0.1*(ap_1 - a0_1)
meas tran t10_1 when v(aout)=$&l_t10_1 rise=1 from=20n
let l_t90_1 = a0_1 + 0.9*(ap_1 - a0_1)
meas tran t90_1 when v(aout)=$&l_t90_1 rise=1 from=20n
meas tran c0_1 find v(x1.csaout) at=19.9n
meas tran cp_1 max v(x1.csaout) from=20n to=100n
let l_u10_1 = c0_1 + 0.1*(cp_1 - c0_1)
meas tran u10_1 when v(x1.csaout)=$&l_u10_1 rise=1 from=20n
let l_u90_1 = c0_1 + 0.9*(cp_1 - c0_1)
meas tran u90_1 when v(x1.csaout)=$&l_u90_1 rise=1 from=20n
let tr_1p_ns = (t90_1 - t10_1)*1e9
let tr_csaout_1p_ns = (u90_1 - u10_1)*1e9
let gq_1p_mv_per_ke = (ap_1 - a0_1)*1e3/15
let baseline_aout_v = a0_1
print tr_1p_ns tr_csaout_1p_ns gq_1p_mv_per_ke baseline_aout_v
* AOUT waveform for the plots (scripts/plot.tcl), in the run folder
set wr_singlescale
set wr_vecnames
wrdata rise_1p.dat v(aout)
alterparam cd = 5p
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
reset
save v(aout) v(x1.csaout)
tran 10p 150n 0 50p
meas tran a0_5 find v(aout) at=19.9n
meas tran ap_5 max v(aout) from=20n to=150n
let l_t10_5 = a0_5 + 0.1*(ap_5 - a0_5)
meas tran t10_5 when v(aout)=$&l_t10_5 rise=1 from=20n
let l_t90_5 = a0_5 + 0.9*(ap_5 - a0_5)
meas tran t90_5 when v(aout)=$&l_t90_5 rise=1 from=20n
meas tran c0_5 find v(x1.csaout) at=19.9n
meas tran cp_5 max v(x1.csaout) from=20n to=150n
let l_u10_5 = c0_5 + 0.1*(cp_5 - c0_5)
meas tran u10_5 when v(x1.csaout)=$&l_u10_5 rise=1 from=20n
let l_u90_5 = c0_5 + 0.9*(cp_5 - c0_5)
meas tran u90_5 when v(x1.csaout)=$&l_u90_5 rise=1 from=20n
let tr_5p_ns = (t90_5 - t10_5)*1e9
let tr_csaout_5p_ns = (u90_5 - u10_5)*1e9
let gq_5p_mv_per_ke = (ap_5 - a0_5)*1e3/15
print tr_5p_ns tr_csaout_5p_ns gq_5p_mv_per_ke
wrdata rise_5p.dat v(aout)
.endc
.end
