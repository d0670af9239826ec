# ---------------------------------------------------------------------------
# wake.tcl  make wake: the channel's wake-up at one corner
# ---------------------------------------------------------------------------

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
    if {[regexp {^(t_ready_us|hit_15k|false_hits|bias_started) = } $line]} { puts $line }
}

# Rows: name each one missed, with its figure
set missed {}
foreach line [split $out \n] {
    if {[regexp {^row (\S+), (.*)$} $line -> row rest]} {
        puts $line
        if {![string match "met*" $rest]} { lappend missed "$row ([string trim $rest])" }
    }
}
if {[llength $missed]} {
    foreach m $missed { puts stderr "make wake: row $m" }
    exit 1
}
if {$failed} {
    puts stderr "make wake: the wake bench did not run to the end: [lindex [split [string trim $out] \n] 0] (see $log)"
    exit 1
}
