disc_timing: decision delay, supply and sleep currents of disc and dac
* ---------------------------------------------------------------------------
* disc_timing.sp  Clocked decisions of disc and dac
* ---------------------------------------------------------------------------

* supplies: bias on its own, so that vddc carries disc and dac alone
Vddb     vddb  0 {vdd}
Vddc     vddc  0 {vdd}
Vdrv     vdrv  0 {vdd}

* wake at 20 ns, sleep again at 300 ns
Vpwr     pwr0  0 PWL(0 0 20n 0 20.1n {vdd} 300n {vdd} 300.1n 0)
Xdrvpwr  pwr   pwr0 vdrv 0 sg13g2_buf_2
Biref    iref  0 I = 10u * v(pwr) / {vdd}
Xbias    iref pwr slp vbp vbls vbsf vbpre vbdac vddb 0 bias

* CLK 100 MHz from a kit buffer
Vck      ck0   0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Xdrvclk  clk   ck0 vdrv 0 sg13g2_buf_4
Cwclk    clk   0 10f

* AOUT steps of +-0.5 mV about VTH just after CLK falling edges: HIT rises after the rising
* edges at 105, 125 and 165 ns and falls after those at 115, 145 and 185 ns
Va       a0    0 PWL(0 0.2995 100n 0.2995 100.1n 0.3005 110n 0.3005 110.1n 0.2995 120n 0.2995
+                      120.1n 0.3005 140n 0.3005 140.1n 0.2995 160n 0.2995 160.1n 0.3005 180n 0.3005
+                      180.1n 0.2995)
Ra       a0    aout 250
Ca       aout  0 0.5p
Vt       t0    0 0.3
Rt       t0    vth 1k
Ct       vth   0 1p

* code 32
Vz       z     0 0
Xdisc    aout vth clk pwr op on hit vbpre vddc 0 disc
Xdac     z z z z z vddc op on vbdac vddc 0 dac
Chit     hit   0 10f

* CLK and HIT over the supply, for the 50 % crossings
Bckn     ckn   0 V = v(clk)/v(vddc)
Bhn      hn    0 V = v(hit)/v(vddc)

.control
set noaskquit
save v(ckn) v(hn) v(hit) i(Vddc) v(vth)
tran 5p 600n 0 100p

* delays from CLK 50 % to HIT 50 %
meas tran tc1 when ckn=0.5 rise=11
meas tran th1 when hn=0.5 rise=1 td=104n
meas tran tc2 when ckn=0.5 rise=12
meas tran th2 when hn=0.5 fall=1 td=114n
meas tran tc3 when ckn=0.5 rise=13
meas tran th3 when hn=0.5 rise=1 td=124n
meas tran tc4 when ckn=0.5 rise=15
meas tran th4 when hn=0.5 fall=1 td=144n
let delay_rise_ns = max(th1 - tc1, th3 - tc3)*1e9
let delay_fall_ns = max(th2 - tc2, th4 - tc4)*1e9
print delay_rise_ns delay_fall_ns

* HIT 2 ns before each rising edge from 115 to 195 ns against the expected pattern
meas tran h0 find hn at=113n
meas tran h1 find hn at=123n
meas tran h2 find hn at=133n
meas tran h3 find hn at=143n
meas tran h4 find hn at=153n
meas tran h5 find hn at=163n
meas tran h6 find hn at=173n
meas tran h7 find hn at=183n
meas tran h8 find hn at=193n
let pattern_errors = floor(abs(1 - h0) + abs(0 - h1) + abs(1 - h2) + abs(1 - h3) + abs(0 - h4) + abs(0 - h5) + abs(1 - h6) + abs(1 - h7) + abs(0 - h8) + 0.8)
print pattern_errors

* currents: awake with CLK running, asleep with CLK running
meas tran i_awake avg i(Vddc) from=200n to=300n
meas tran i_sleep avg i(Vddc) from=500n to=600n
meas tran hit_sleep max v(hit) from=320n to=600n
let awake_ua = -i_awake*1e6
let sleep_na = -i_sleep*1e9
let hit_sleep_mv = hit_sleep*1e3
print awake_ua sleep_na hit_sleep_mv

* kickback on VTH through 1 kOhm and 1 pF: peak, and what is left 0.1 ns before a decision
meas tran vth_pp pp v(vth) from=200n to=300n
meas tran vth_left find v(vth) at=254.9n
let kick_pp_uv = vth_pp*1e6
let kick_left_uv = (vth_left - 0.3)*1e6
print kick_pp_uv kick_left_uv
.endc
.end
