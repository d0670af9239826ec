# ---------------------------------------------------------------------------
# disc_noise.tcl  Noise at the comparator's decision, referred to AOUT
# ---------------------------------------------------------------------------
# An estimate from .noise, because ngspice's devices are silent in transient and it has no
# periodic noise analysis. Comparator alone: the preamplifier's output noise (ln - lp) from
# 100 kHz to 10 GHz over its DC gain; the StrongARM's tail switch (on) and input pair, gates at
# the preamplifier's output level and drains held at 0.2 V, the state before regeneration, its
# input-referred noise integrated up to 1/(2 Tint) with Tint = 0.1 ns and divided by the
# preamplifier's gain. At the decision: the whole channel awake at code 32, its preamplifier's
# output noise from 300 kHz (the threshold bench's lower bound) to 10 GHz over the gain from
# AOUT, with the latch's share added. VTH is the channel's own AOUT through a 1e6 s low-pass,
# so it carries no noise and sits at the balance. The low-pass's resistor is 1 MOhm because
# rshunt's 10 pS from every node would divide a larger one (1 GOhm left VTH 1 % below AOUT).

set root [file normalize [file join [file dirname [info script]] ..]]
set dir $::env(SIGNOFF_DIR)
source [file join $root benches runlib.tcl]
set netlist [slurp $::env(SIGNOFF_NETLIST)]
if {[catch {latch_pair $netlist} pair]} { puts stderr "disc_noise: $pair"; exit 1 }
set core [expr {[regexp -nocase -line {^\s*\.subckt\s+core\s} $netlist] ? "" : ".include $root/blocks/core.spice"}]

set f [open [file join $dir noise.sp] w]
puts $f "disc_noise: the comparator alone, and the noise at its decision
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
$core
.include $root/blocks/channel.spice
Vdd vdd 0 {vdd}
Iref iref 0 10u
Xbias iref vdd slp vbp vbls vbsf vbpre vbdac vdd 0 bias

* comparator at AOUT's level
[comparator_alone $pair 0.3 vbpre vbdac]

* channel awake, reset off, CLK low, code 32, Rg code 0
.include $root/benches/drivers.inc
Irefc irefc 0 10u
Vpwr  pwr_src 0 {vdd}
Vrst  rst_src 0 0
Vclk  clk_src 0 0
Vr0   rg0_src 0 0
Vr1   rg1_src 0 0
Vr2   rg2_src 0 0
Vd0   d0_src 0 0
Vd1   d1_src 0 0
Vd2   d2_src 0 0
Vd3   d3_src 0 0
Vd4   d4_src 0 0
Vd5   d5_src 0 {vdd}
Cd    in 0 1p
Iin   in 0 DC 0 AC 1
X1    in aout hit vth clk pwr rst rg0 rg1 rg2 irefc d0 d1 d2 d3 d4 d5 vdd 0 channel
Cmon  aout 0 0.5p
Evth  vth0 0 aout 0 1
Rvth  vth0 vth_src 1e6
Cvth  vth_src 0 1

.control
set noaskquit
op
[comparator_noise]
ac dec 1 1e4 1e5
let gain_ch = abs(v(x1.xdisc.ln) - v(x1.xdisc.lp))\[0\] / abs(v(aout))\[0\]
print gain_ch
noise v(x1.xdisc.ln, x1.xdisc.lp) Iin dec 20 3e5 1e10
let dec_out_v = onoise_total
print dec_out_v
.endc
.end"
close $f

cd $dir
catch {exec ngspice -b noise.sp > noise.log 2>@1}
set log [slurp noise.log]
if {[regexp -line {^.*(Error|error:|aborted).*$} $log err]} {
    puts stderr "disc_noise: ngspice failed: [string trim $err]"; exit 1
}
foreach name {gain_pre cmp_out_v latch_in_v gain_ch dec_out_v} {
    if {![regexp -line "^$name = (\\S+)" $log -> value($name)] || ![string is double -strict $value($name)]} {
        puts stderr "disc_noise: no $name"; exit 1
    }
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# Noise hits a decision at a threshold dVth above the baseline: Q(dVth / sigma); 1e-6 at
# 4.753 sigma.
set pre   [expr {$value(cmp_out_v) / $value(gain_pre)}]
set latch [expr {$value(latch_in_v) / $value(gain_pre)}]
set chan  [expr {$value(dec_out_v) / $value(gain_ch)}]
set dec   [expr {hypot($chan, $value(latch_in_v) / $value(gain_ch))}]
package require math::special
proc q {x} { expr {0.5 * [math::special::erfc [expr {$x / sqrt(2.0)}]]} }
set rates {}
foreach dvth {1.0 1.2 1.4 1.6 1.8 2.0} {
    lappend rates "[format %.1f $dvth] mV [format %.1e [q [expr {$dvth * 1e-3 / $dec}]]]"
}
puts "noise at the decision at $::env(SIGNOFF_CORNER): [format %.1f [expr {$dec * 1e6}]] uV rms at AOUT (channel and preamplifier [format %.1f [expr {$chan * 1e6}]], latch [format %.1f [expr {$value(latch_in_v) / $value(gain_ch) * 1e6}]]); preamplifier gain [format %.2f $value(gain_ch)]; noise hits a decision: [join $rates {, }]"
puts "gain_pre = $value(gain_pre)"
puts "pre_noise_uv = [expr {$pre * 1e6}]"
puts "latch_noise_uv = [expr {$latch * 1e6}]"
puts "cmp_noise_uv = [expr {hypot($pre, $latch) * 1e6}]"
puts "decision_noise_uv = [format %.2f [expr {$dec * 1e6}]]"
puts "dvth_1e6_mv = [format %.3f [expr {4.753 * $dec * 1e3}]]"
