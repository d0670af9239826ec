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

* comparator at AOUT's level
[comparator_alone $pair 0.3 vbpre vbdac]

.control
set noaskquit
op
[comparator_noise]
.endc
.end"
close $f

cd $dir
catch {exec ngspice -b noise.sp > noise.log 2>@1}
set log [slurp noise.log]
if {[regexp -line {^.*(Error|error:|aborted).*$} $log err]} {
    puts stderr "disc_noise: ngspice failed: [string trim $err]"; exit 1
}
foreach name {gain_pre cmp_out_v latch_in_v} {
    if {![regexp -line "^$name = (\\S+)" $log -> value($name)]} { puts stderr "disc_noise: no $name"; exit 1 }
}
set pre [expr {$value(cmp_out_v) / $value(gain_pre)}]
set latch [expr {$value(latch_in_v) / $value(gain_pre)}]
puts "gain_pre = $value(gain_pre)"
puts "pre_noise_uv = [expr {$pre * 1e6}]"
puts "latch_noise_uv = [expr {$latch * 1e6}]"
puts "cmp_noise_uv = [expr {sqrt($pre**2 + $latch**2) * 1e6}]"
