* shifter: level shifter bypassed by Cb, then an NMOS source follower driving AOUT.
*
* Ports: csaout aout vbls vbsf vdd vss
*   vbls  PMOS line from blocks/bias.spice: unit sg13_lv_pmos w=10u l=2u carries 5 uA (bias: 14 units)
*   vbsf  NMOS line: unit sg13_lv_nmos w=4u l=0.5u carries 25 uA
*
* DC: ls = CSAOUT + 70 uA x R_ls (~0.27 V, +0.25..0.35 V) [R4]; AOUT = ls - VGS(follower).
* AC: Cb carries the signal past R_ls; its gain Cb/(Cb + C_ls) stays within 3% of the DC gain,
* so the doublet's slow tail (R_ls*Cb) is small [R8]. Cb's bottom plate sits on CSAOUT (driven
* low-ohmic by stage3), its top plate on ls.
*
* Budgets: shift 0.276 V at tt, 0.288 V at ss_1p08_m20 (dcwindow bench: shifted node minus
* CSAOUT; +0.25-0.35 V: met); shifted node 0.876 V at ss_1p08_m20 (<= VDD - 0.15 V: met); the
* source's VDS - VDsat +53 mV there (met, the least in the signal path); follower 0.3 mA; the
* shifter adds <= 0.16 ns to the 1 pF rise (rise bench: AOUT against CSAOUT; <= 0.5 ns: met);
* noise ~105 e- of the ENC at tt (noise bench's contributions: source 78, line filter 58, R_ls 39):
* over the 50 e- budget [R11], missed.
.subckt shifter csaout aout vbls vbsf vdd vss
* Line filter: the source copies the bias reference chain x14, whose noise, shunted by Cb only,
* gave ~270 e- of ENC (noise bench at tt with an ideal vbls: 230 e- against 357 e-). 7 kOhm (rppd)
* with 6 pF (cap_cmim) plus the source's gate (~3 pF): tau ~60 ns, 1/3 of the noise at the
* shaper's peak, and the shift still settles to 0.05 mV within ~0.6 us of the line (10 tau).
XRF   vbls vblf vss rppd w=1u l=27u b=0
XCF   vblf vdd cap_cmim w=63.2u l=63.2u
* Level-shift current: 14 vbls units (w=10u l=2u each) = 70 uA, a 1:1 copy of the bias's diode;
* W/L = 5 keeps VDsat ~0.15 V, so the source keeps VDsat + 50 mV at ss_1p08_m20 with the shifted
* node at 0.87 V (a 5u/4u unit had VDsat 0.25 V there: -32 mV, dcwindow bench).
XM1   ls vblf vdd vdd sg13_lv_pmos w=140u l=2u ng=14
* R_ls 3.9 kOhm rppd (15 squares): 0.27 V at 70 uA typical, 0.30 V at wcs; R_ls*Cb = 20 ns, so the
* shift settles within the wake-up's reset (a 54 kOhm, 5 uA design took 1.4 us, docs/failures.md).
XR1   ls csaout vss rppd w=2u l=30u b=0
* Cb 5 pF (cap_cmim 57.7 x 57.7 um): Cb/(Cb + C_ls) within 3% of 1 with C_ls ~60 fF [R8]; it also
* shunts the level-shift source's noise current in the shaping band.
XCB   ls csaout cap_cmim w=57.7u l=57.7u
* Follower: 0.3 mA, wide for a low VGS (AOUT ~0.3 V) and low output resistance into 0.5 pF.
XM2   vdd ls aout vss sg13_lv_nmos w=40u l=0.13u ng=8
* Follower sink: 12 units of the vbsf line = 0.3 mA.
XM3   aout vbsf vss vss sg13_lv_nmos w=48u l=0.5u ng=12
* wire load: estimated routing on ls and aout.
CW1   ls vss 10f
CW2   aout vss 30f
.ends shifter
