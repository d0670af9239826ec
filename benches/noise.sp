noise: ENC at Cd = 1 pF, Rg code 0, 20 ns CR-RC weighting (figure noise.enc_1p_e)
* ---------------------------------------------------------------------------
* noise.sp  ENC at AOUT through a 20 ns CR-RC
* ---------------------------------------------------------------------------
* The shaper is controlled sources (a G element across its own nodes is a noiseless
* resistor), so it adds no noise. `make enc` runs this deck at other cd and codes.
.include $ROOT/blocks/core.spice
.include $ROOT/blocks/channel.spice
.param cd=1p b0=0 b1=0 b2=0 qe=15000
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
* the point, as voltages, so that the control section can name the figure
Vcdp cdp 0 {cd*1e12}
Vcodep codep 0 {b0 + 2*b1 + 4*b2}
Iin in 0 DC 0 AC 1 PULSE(0 {qe*1.602177e-19/100p} 20n 10p 10p 90p 1)
X1 in aout hit vth clk pwr rst rg0 rg1 rg2 iref d0 d1 d2 d3 d4 d5 vdd 0 channel
Cmon aout 0 0.5p
* noiseless CR-RC, tau = 20 ns: buffer, C-R differentiator, R-C integrator
Eb sb 0 aout 0 1
Csd sb sd 1p
Gsd sd 0 sd 0 50u
Esi si 0 sd 0 1
Gsi 0 so si 0 50u
Gso so 0 so 0 50u
Cso so 0 1p
* the same shaper on CSAOUT: the difference of the two ENCs is the shifter's and follower's share
Eb2 sb2 0 x1.csaout 0 1
Csd2 sb2 sd2 1p
Gsd2 sd2 0 sd2 0 50u
Esi2 si2 0 sd2 0 1
Gsi2 0 so2 si2 0 50u
Gso2 so2 0 so2 0 50u
Cso2 so2 0 1p
.control
op
let cd_pf = v(cdp)
let rg_code = v(codep)
save v(so) v(so2)
tran 20p 200n
meas tran so0 find v(so) at=19.9n
meas tran sopk max v(so) from=20n to=200n
let gain_v_per_e = (sopk - so0)/15000
meas tran sc0 find v(so2) at=19.9n
meas tran scpk max v(so2) from=20n to=200n
let gain_csaout_v_per_e = (scpk - sc0)/15000
save all
noise v(so) Iin dec 20 1e3 3e9 1
setplot noise2
let enc_e = onoise_total/tran1.gain_v_per_e
print op1.cd_pf op1.rg_code tran1.gain_v_per_e onoise_total enc_e
set filetype=ascii
write noise_aout.raw
* the rows' figures only at their points: Cd = 1 pF at Rg code 0, 5 pF at code 7
if (abs(op1.cd_pf - 1) < 1e-6) & (abs(op1.rg_code) < 1e-6)
  let enc_1p_e = enc_e
  print enc_1p_e
end
if (abs(op1.cd_pf - 5) < 1e-6) & (abs(op1.rg_code - 7) < 1e-6)
  let enc_5p_e = enc_e
  print enc_5p_e
end
noise v(so2) Iin dec 20 1e3 3e9 1
setplot noise4
let enc_csaout_e = onoise_total/tran1.gain_csaout_v_per_e
let shifter_enc_e = sqrt(noise2.enc_e^2 - enc_csaout_e^2)
print enc_csaout_e shifter_enc_e
write noise_csaout.raw
.endc
.end
