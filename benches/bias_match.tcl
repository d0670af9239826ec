# ---------------------------------------------------------------------------
# bias_match.tcl  Mismatch of the bias lines and the shifted AOUT
# ---------------------------------------------------------------------------
# Each line of a sampled bias is read by a mismatch-free copy of its user, against the
# same copy on a mismatch-free bias, in one operating point.

set root [file normalize [file join [file dirname [info script]] ..]]
set dir $::env(SIGNOFF_DIR)
source [file join $root benches runlib.tcl]

# mismatch-free copies of the cells and of the core
set text [slurp $::env(SIGNOFF_NETLIST)]
if {![regexp -nocase -line {^\s*\.subckt\s+core\s} $text]} {
    append text \n [slurp [file join $root blocks core.spice]]
}
set f [open [file join $dir nomismatch.spice] w]
puts $f [nomismatch $text]
close $f

set f [open [file join $dir match.sp] w]
puts $f "bias_match: bias lines and AOUT, sampled against mismatch-free copies
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $dir/nomismatch.spice
Vdd vdd 0 {vdd}
Vz z 0 0

* operating level of CSAOUT: mismatch-free bias and core, Rg code 0, awake
Iref0 iref0 0 10u
Xb0 iref0 vdd slp0 vbp0 vbls0 vbsf0 vbpre0 vbdac0 vdd 0 bias_nm
Xc0 in0 cs0 z z z vbp0 z slp0 vdd 0 core_nm
Ecs cs 0 cs0 0 1

* sampled bias
Iref1 iref1 0 10u
Xb1 iref1 vdd slp1 vbp1 vbls1 vbsf1 vbpre1 vbdac1 vdd 0 bias

* shifters
Xs00 cs a00 vbls0 vbsf0 z slp0 vdd 0 shifter_nm
Xs11 cs a11 vbls1 vbsf1 z slp1 vdd 0 shifter
Xs10 cs a10 vbls1 vbsf1 z slp1 vdd 0 shifter_nm
Xs01 cs a01 vbls0 vbsf0 z slp0 vdd 0 shifter

* line readers: S1's load (60 units, drain 0.9 V), DAC unit, preamp unit
Vx1 x1 0 0.9
XL0 x1 vbp0 vdd vdd sg13_lv_pmos w=240u l=0.5u ng=60 mm_ok=0
XL1 x1b vbp1 vdd vdd sg13_lv_pmos w=240u l=0.5u ng=60 mm_ok=0
Vx1b x1b 0 0.9
Vd0 d0 0 0.3
XD0 d0 vbdac0 vdd vdd sg13_lv_pmos w=0.15u l=4u mm_ok=0
Vd1 d1 0 0.3
XD1 d1 vbdac1 vdd vdd sg13_lv_pmos w=0.15u l=4u mm_ok=0
Vt0 t0 0 {vdd - 0.2}
XT0 t0 vbpre0 vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 mm_ok=0
Vt1 t1 0 {vdd - 0.2}
XT1 t1 vbpre1 vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 mm_ok=0
.control
set noaskquit
op
let csaout_v = v(cs)
let aout_v = v(a00)
let aout_offset_mv = (v(a11) - v(a00))*1e3
let aout_bias_mv = (v(a10) - v(a00))*1e3
let aout_shifter_mv = (v(a01) - v(a00))*1e3
let vbp_err_pct = (i(vx1b)/i(vx1) - 1)*100
let vbdac_err_pct = (i(vd1)/i(vd0) - 1)*100
let gm_pre_err_pct = (@n.xt1.nsg13_lv_pmos\[gm\]/@n.xt0.nsg13_lv_pmos\[gm\] - 1)*100
let lsb_err_pct = ((i(vd1)/@n.xt1.nsg13_lv_pmos\[gm\])/(i(vd0)/@n.xt0.nsg13_lv_pmos\[gm\]) - 1)*100
let vbls_err_mv = (v(vbls1) - v(vbls0))*1e3
print csaout_v aout_v aout_offset_mv aout_bias_mv aout_shifter_mv vbp_err_pct vbdac_err_pct gm_pre_err_pct lsb_err_pct vbls_err_mv
.endc
.end"
close $f

set log [ngspice_run $dir match bias_match]
foreach name {csaout_v aout_v aout_offset_mv aout_bias_mv aout_shifter_mv vbp_err_pct vbdac_err_pct gm_pre_err_pct lsb_err_pct vbls_err_mv} {
    if {![regexp -line "^$name = (\\S+)" $log -> value]} {
        puts stderr "bias_match: $name missing from the log"; exit 1
    }
    puts "$name = $value"
}
