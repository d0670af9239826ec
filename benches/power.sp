power: active power at typical and the channel's power-down supply current (power.active_mw, power.channel_sleep_ua)
* ---------------------------------------------------------------------------
* power.sp  Sleep current and active power of the channel
* ---------------------------------------------------------------------------
* The logic runs under d_cosim here; benches/power_logic.tcl adds its cells' sleep current on
* transistors (power.sleep_ua), and its active power is the flow's.
.include $ROOT/blocks/core.spice
.include $ROOT/blocks/channel.spice
.include $ROOT/benches/logic.inc
.include $ROOT/benches/drivers.inc
Vdd vdd 0 {vdd}
Ven en 0 PWL(0 0 300n 0 300.1n {vdd})
* calibration bypassed (code 32): the DAC steers a fixed current, so the code moves no supply
* current, and READY comes 0.6 us sooner
Vcal cal_en 0 0
Biref iref 0 I = 10u * v(en) / {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 5n 80p 80p 4.92n 10n)
Vr0 rg0_src 0 0
Vr1 rg1_src 0 0
Vr2 rg2_src 0 0
Cd in 0 1p
X1 in aout hit vth clk pwr rst rg0 rg1 rg2 iref d0 d1 d2 d3 d4 d5 vdd 0 channel
Cmon aout 0 0.5p
* the logic's clock gate on the channel's supply, raw EN as its enable. Its load is the whole
* tree's (75 flops at 2.8 fF a clock pin, and the wiring); after READY the second gate cuts most
* of it, so the active figure is on the safe side.
Xcg gclk clk en vdd 0 sg13g2_lgcp_1
Cgclk gclk 0 0.3p
* replica front: own supply and IREF, always on (R9)
Vddr vddr 0 {vdd}
Irefr irefr 0 10u
Xrb irefr vddr slpr vbpr vblsr vbsfr vbprer vbdacr vddr 0 bias
Xrc inr csaoutr rg0 rg1 rg2 vbpr 0 slpr vddr 0 core
Xrs csaoutr aoutr vblsr vbsfr 0 slpr vddr 0 shifter
Cdr inr 0 1p
Cmr aoutr 0 0.5p
Rlp aoutr vlp 1Meg
Clp vlp 0 1p
* dVth follows READY's edge (a smooth function of v(ready): no step for the solver)
Bvth vth_src 0 V = v(vlp) + 1.6m * v(ready) / {vdd}
.control
set noaskquit
save i(Vdd) v(ready) v(vdd)
tran 10n 1.65u 0 0.5n
meas tran isleep avg i(Vdd) from=50n to=250n
let channel_sleep_ua = -isleep*1e6
meas tran tready when v(ready)=0.6 rise=1
let tend = tready + 200e-9
meas tran iact avg i(Vdd) from=$&tready to=$&tend
meas tran vddv find v(vdd) at=100n
print channel_sleep_ua
let active_mw = -iact*1e3*vddv
print active_mw
.endc
.end
