# ---------------------------------------------------------------------------
# wake.tcl  make wake: the channel's wake-up at one corner
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] rowlib.tcl]
set corner [lindex $argv 0]
set cmd [list signoff sim signoff/nuthatch.toml wake --corner $corner]
puts "running: $cmd"
set failed [catch {exec {*}$cmd 2>@1} out]
set log build/signoff/nuthatch.sim.wake/spec/wake/$corner/command.log
if {![file exists $log]} { puts $out; puts stderr "make wake: the wake bench left no log ($log)"; exit 1 }
set f [open $log]; set text [read $f]; close $f

# Timeline of each case
puts "wake-up timeline at $corner (EN rises at 0.100 us; times from t = 0):"
foreach line [split $text \n] {
    if {[regexp {^case (.*)$} $line -> rest]} {
        foreach part [split $rest ";"] { puts "  [string trim $part]" }
    }
    if {[regexp {^(t_ready_us|hit_15k|false_hits|bias_started|bias_line_us|tail_mv) = } $line]} { puts $line }
}

# Rows: only a binding row of the specification fails the target
rowlib::finish wake $out $corner $log
