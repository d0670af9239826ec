# wake.tcl: `make wake CORNER=..`: the channel's main job at one corner. Runs the wake bench
# (benches/wake.tcl) through signoff: power-up from sleep, baseline settling, calibration search,
# then the 1.5 ke- and 15 ke- pulses, for Cd = 1 pF (code 0) and 5 pF (code 7), and prints the
# wake-up timeline of each and the figures. The argument was checked by scripts/check_args.tcl.
set corner [lindex $argv 0]
set cmd [list signoff sim signoff/nuthatch.toml wake --corner $corner]
puts "running: $cmd"
set failed [catch {exec {*}$cmd 2>@1} out]
set log build/signoff/nuthatch.sim.wake/spec/wake/$corner/command.log
if {![file exists $log]} { puts $out; puts stderr "make wake: no log $log"; exit 1 }
set f [open $log]; set text [read $f]; close $f
puts "wake-up timeline at $corner (EN rises at 0.100 us; times from t = 0):"
foreach line [split $text \n] {
    if {[regexp {^case (.*)$} $line -> rest]} {
        foreach part [split $rest ";"] { puts "  [string trim $part]" }
    }
    if {[regexp {^(t_ready_us|hit_15k|false_hits) = } $line]} { puts $line }
}
puts [lindex [split [string trim $out] \n] end]
if {$failed} { puts stderr "make wake: the wake bench failed (see $log)"; exit 1 }
