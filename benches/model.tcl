# ---------------------------------------------------------------------------
# model.tcl  Model parameters from the blocks, then the model's rise
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set dir  $::env(SIGNOFF_DIR)
source [file join $root benches runlib.tcl]
source [file join $root benches modellib.tcl]

set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set cd       1e-12
set qe       15000
if {[catch {latch_pair [slurp $::env(SIGNOFF_NETLIST)]} pair]} { puts stderr "model: $pair"; exit 1 }

# ---------------------------------------------------------------------------
# Transistor deck: loop transfers per code, noise, DAC step, rise
# ---------------------------------------------------------------------------
proc core_include {} {
    global root
    set cells [slurp $::env(SIGNOFF_NETLIST)]
    if {[regexp -nocase -line {^\s*\.subckt\s+core\s} $cells]} { return "" }
    return ".include $root/blocks/core.spice"
}

set deck "model: loop, noise, DAC step and rise of the channel at one corner
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
[core_include]
.include $root/blocks/channel.spice
.include $stdcells
.include $root/benches/drivers.inc
.param cd=$cd b0=0 b1=0 b2=0 d0v=0 d1v=0 d2v=0 d3v=0 d4v=0 d5v=1
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vpwr  pwr_src 0 {vdd}
Vrst  rst_src 0 0
Vclk  clk_src 0 0
Vth   vth_src 0 0.3
Vr0   rg0_src 0 {b0*vdd}
Vr1   rg1_src 0 {b1*vdd}
Vr2   rg2_src 0 {b2*vdd}
Vd0   d0_src 0 {d0v*vdd}
Vd1   d1_src 0 {d1v*vdd}
Vd2   d2_src 0 {d2v*vdd}
Vd3   d3_src 0 {d3v*vdd}
Vd4   d4_src 0 {d4v*vdd}
Vd5   d5_src 0 {d5v*vdd}
Cd in 0 {cd}
Iin in 0 DC 0 AC 1 PULSE(0 [expr {$qe * 1.602177e-19 / 100e-12}] 20n 10p 10p 90p 1)
X1 in aout hit vth clk pwr rst rg0 rg1 rg2 iref d0 d1 d2 d3 d4 d5 vdd 0 channel
Cmon aout 0 0.5p

* the comparator alone, on the channel's bias lines, for its own noise
[comparator_alone $pair 0.3 x1.vbpre x1.vbdac]
.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=12
"
for {set code 0} {$code < 8} {incr code} {
    append deck "alterparam b0 = [expr {$code & 1}]
alterparam b1 = [expr {($code >> 1) & 1}]
alterparam b2 = [expr {($code >> 2) & 1}]
reset
ac dec 10 1e4 1e10
wrdata $dir/ac_$code.dat real(v(in)) imag(v(in)) real(v(x1.xcore.x2)) imag(v(x1.xcore.x2)) real(v(x1.csaout)) imag(v(x1.csaout)) real(v(aout)) imag(v(aout))
destroy all
"
}
append deck "alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
reset

* the comparator's own noise
[comparator_noise]
destroy all

* noise at AOUT, slow and fast
op
save all
[aout_noise]
destroy all

* comparator balance (lp = ln) against VTH at codes 32, 16, 48, 0 and 63
op
let aout0 = v(aout)
print aout0
destroy all
"
foreach {name code} {b32 32 b16 16 b48 48 b0 0 b63 63} {
    foreach bit {0 1 2 3 4 5} {
        append deck "alter Vd$bit dc = [expr {(($code >> $bit) & 1) * $::env(SIGNOFF_VDD)}]\n"
    }
    append deck "dc Vth 0.25 0.41 0.001
let dd = v(x1.xdisc.lp) - v(x1.xdisc.ln)
meas dc $name when dd=0
print $name
destroy all
"
}
append deck "alter Vd5 dc = $::env(SIGNOFF_VDD)
alter Vd4 dc = 0

* transistor rise, 1 pF, code 0
save v(aout)
tran 10p 100n 0 50p
meas tran a0 find v(aout) at=19.9n
meas tran ap max v(aout) from=20n to=100n
let l10 = a0 + 0.1*(ap - a0)
meas tran t10 when v(aout)=$&l10 rise=1 from=20n
let l90 = a0 + 0.9*(ap - a0)
meas tran t90 when v(aout)=$&l90 rise=1 from=20n
let tr_transistor_ns = (t90 - t10)*1e9
let gq_mv_per_ke = (ap - a0)*1e3/15
print tr_transistor_ns gq_mv_per_ke
.endc
.end
"
set f [open [file join $dir model.sp] w]; puts $f $deck; close $f
set text [ngspice_run $dir model model]

proc figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> v] || ![string is double -strict $v]} {
        puts stderr "model: no $name in model.log"; exit 1
    }
    return $v
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
set band_lo 20e6
set band_hi 700e6
set rows0 [modellib::read_table [file join $dir ac_0.dat] 9]
lassign [modellib::fit_input $rows0 $cd 2e6 30e6] rf cf cin
set codes {}
for {set code 0} {$code < 8} {incr code} {
    set rows [modellib::read_table [file join $dir ac_$code.dat] 9]
    set a12 [modellib::transfer $rows 3 1]
    set a3  [modellib::transfer $rows 5 3]
    set gsf [modellib::transfer $rows 7 5]
    set a12_dc [modellib::cabs [lindex $a12 1]]
    lassign [modellib::fit_integrator $a12 $band_lo $band_hi] gm1_cc wz12
    set a3_dc  [lindex [modellib::nearest $a3 1e5] 0]
    set w3     [modellib::fit_pole $a3 $a3_dc $band_lo $band_hi]
    set g_sf   [lindex [modellib::nearest $gsf 1e5] 0]
    set w_sf   [modellib::fit_pole $gsf $g_sf $band_lo $band_hi]
    dict set codes $code [dict create gm1_cc $gm1_cc a12_dc $a12_dc wz12 $wz12 a3 [expr {-$a3_dc}] \
        w3 $w3 g_sf $g_sf w_sf $w_sf]
}
set p [dict get $codes 0]

set b32 [figure $text b32]
set aout0 [figure $text aout0]
set lsb  [expr {([figure $text b48] - [figure $text b16]) / 32.0}]
# balance at code 32 against the baseline: the model's offset (HIT when AOUT + offset > VTH)
set offset [expr {$b32 - $aout0}]
set range_lo [expr {$b32 - [figure $text b0]}]
set range_hi [expr {[figure $text b63] - $b32}]
set sig_slow [figure $text sig_slow_v]
set sig_fast [figure $text sig_fast_v]
set f_slow   [figure $text slow_corner_hz]
set tr_transistor [figure $text tr_transistor_ns]
set gq [figure $text gq_mv_per_ke]
set sig_cmp [expr {hypot([figure $text cmp_out_v], [figure $text latch_in_v]) / [figure $text gain_pre]}]
set pi 3.14159265358979

# The slow noise is correlated over its corner's time constant, the fast part over the loop's
# crossover.
set beta [expr {$cf / ($cf + $cd + $cin)}]
set w_c  [expr {$beta * [dict get $p a3] * [dict get $p gm1_cc]}]
set params [dict merge $p [dict create rf $rf cf $cf cin $cin cd $cd aout0 $aout0 \
    sig_slow $sig_slow tau_slow [expr {1.0 / (2 * $pi * $f_slow)}] sig_fast $sig_fast tau_fast [expr {1.0 / $w_c}] \
    sig_cmp $sig_cmp offset $offset lsb $lsb range_lo $range_lo range_hi $range_hi \
    vth $aout0 seed 1]]
set f [open [file join $dir model.par] w]
dict for {k v} $params { puts $f [format "%-10s %.6e" $k $v] }
close $f

# ---------------------------------------------------------------------------
# The model's rise in Icarus
# ---------------------------------------------------------------------------
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
if {[catch {exec iverilog -g2012 -gno-specify -s tb_rise -o [file join $dir rise.vvp] \
        $root/model/nuthatch.sv $root/model/tb_rise.sv $root/rtl/cal_sar.sv \
        $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v 2>@1} msg] && ![file exists [file join $dir rise.vvp]]} {
    puts stderr "model: iverilog failed: $msg"; exit 1
}
if {[catch {exec vvp -n [file join $dir rise.vvp] +params=[file join $dir model.par] \
        +out=[file join $dir model_rise.dat] 2>@1} msg]} {
    puts stderr "model: vvp failed: $msg"; exit 1
}
set tv {}
foreach row [modellib::read_table [file join $dir model_rise.dat] 2] { lappend tv {*}$row }
set tr_model [expr {[modellib::rise_10_90 $tv 19.9e-9] * 1e9}]

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
puts [format "loop at 1 pF, code 0: gm1/Cc %.3g rad/s (%.0f MHz), A12 %.0f, zero %.0f MHz, A3 %.3f, CSAOUT pole %.0f MHz" \
    [dict get $p gm1_cc] [expr {[dict get $p gm1_cc] / 2 / $pi / 1e6}] [dict get $p a12_dc] \
    [expr {[dict get $p wz12] / 2 / $pi / 1e6}] [dict get $p a3] [expr {[dict get $p w3] / 2 / $pi / 1e6}]]
puts [format "input: Rf %.0f kOhm, Cf %.1f fF, Cin %.3f pF, beta %.3f at 1 pF; crossover %.0f MHz" \
    [expr {$rf / 1e3}] [expr {$cf * 1e15}] [expr {$cin * 1e12}] $beta [expr {$w_c / 2 / $pi / 1e6}]]
puts [format "follower: gain %.3f, pole %.0f MHz" [dict get $p g_sf] [expr {[dict get $p w_sf] / 2 / $pi / 1e6}]]
dict for {code q} $codes {
    puts [format "code %d: A3 %.3f, CSAOUT pole %.0f MHz, gm1/Cc %.0f MHz" $code [dict get $q a3] \
        [expr {[dict get $q w3] / 2 / $pi / 1e6}] [expr {[dict get $q gm1_cc] / 2 / $pi / 1e6}]]
}
puts [format "comparator: LSB %.4f mV, offset %.3f mV, range -%.2f / +%.2f mV, own noise %.1f uV at AOUT" \
    [expr {$lsb * 1e3}] [expr {$offset * 1e3}] [expr {$range_lo * 1e3}] [expr {$range_hi * 1e3}] [expr {$sig_cmp * 1e6}]]
puts [format "noise at AOUT: %.1f uV below 5 MHz (corner %.2f MHz), %.1f uV above; G_q %.4f mV/ke-" \
    [expr {$sig_slow * 1e6}] [expr {$f_slow / 1e6}] [expr {$sig_fast * 1e6}] $gq]
puts "gq_mv_per_ke = $gq"
puts "lsb_mv = [format %.5f [expr {$lsb * 1e3}]]"
puts "tr_transistor_ns = $tr_transistor"
puts "tr_model_ns = [format %.4f $tr_model]"
puts "tr_error_pct = [format %.3f [expr {abs($tr_model - $tr_transistor) / $tr_transistor * 100}]]"
