# ---------------------------------------------------------------------------
# disc_noise.tcl  Input-referred noise of the comparator at AOUT
# ---------------------------------------------------------------------------
# An estimate from .noise, because ngspice's devices are silent in transient and it has no
# periodic noise analysis. Preamplifier: its output noise (ln - lp) from 100 kHz to 10 GHz over
# its DC gain. StrongARM: a copy of its tail switch (on) and input pair, gates at the preamplifier's
# output level and drains held at 0.2 V, the state before regeneration; its input-referred noise
# is integrated up to 1/(2 Tint) with Tint = 0.1 ns and divided by the preamplifier's gain.

set root [file normalize [file join [file dirname [info script]] ..]]
set dir $::env(SIGNOFF_DIR)
source [file join $root benches runlib.tcl]
if {[catch {latch_pair [slurp $::env(SIGNOFF_NETLIST)]} pair]} { puts stderr "disc_noise: $pair"; exit 1 }

set f [open [file join $dir noise.sp] w]
puts $f "disc_noise: preamplifier and latch input pair noise
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
Vdd vdd 0 {vdd}
Iref iref 0 10u
Xbias iref vdd slp vbp vbls vbsf vbpre vbdac vdd 0 bias

* comparator at AOUT's level, CLK low, code 32
Va aout 0 DC 0.3 AC 1
Vt vth 0 DC 0.3
Vz z 0 0
Xdisc aout vth z vdd op on hit vbpre vdd 0 disc
Xdac z z z z z vdd op on vbdac vdd 0 dac

* latch input pair at the start of an evaluation, gates at the preamplifier's output level
Egp glp0 0 xdisc.lp 0 1
Egn gln 0 xdisc.ln 0 1
Vgp glp glp0 DC 0 AC 1
Vd1 ld1 ldc 0
Vd2 ld2 ldc 0
Vdc ldc 0 0.2
Hd1 o1 0 Vd1 1k
Hd2 o2 0 Vd2 1k
$pair

.control
set noaskquit
op
ac dec 1 1e3 1e4
let gain_pre = abs(v(xdisc.ln) - v(xdisc.lp))\[0\]
print gain_pre
noise v(xdisc.ln, xdisc.lp) Va dec 20 1e5 1e10
let pre_out_v = onoise_total
print pre_out_v
setplot op1
noise v(o1, o2) Vgp dec 20 1e3 5e9
let latch_in_v = inoise_total
print latch_in_v
.endc
.end"
close $f

cd $dir
catch {exec ngspice -b noise.sp > noise.log 2>@1}
set log [slurp noise.log]
if {[regexp -line {^.*(Error|error:|aborted).*$} $log err]} {
    puts stderr "disc_noise: ngspice failed: [string trim $err]"; exit 1
}
foreach name {gain_pre pre_out_v latch_in_v} {
    if {![regexp -line "^$name = (\\S+)" $log -> value($name)]} { puts stderr "disc_noise: no $name"; exit 1 }
}
set pre [expr {$value(pre_out_v) / $value(gain_pre)}]
set latch [expr {$value(latch_in_v) / $value(gain_pre)}]
puts "gain_pre = $value(gain_pre)"
puts "pre_noise_uv = [expr {$pre * 1e6}]"
puts "latch_noise_uv = [expr {$latch * 1e6}]"
puts "cmp_noise_uv = [expr {sqrt($pre**2 + $latch**2) * 1e6}]"
