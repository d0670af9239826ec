# ---------------------------------------------------------------------------
# test.tcl  make test: build, then sign off
# ---------------------------------------------------------------------------
# Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is pending.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
proc run {args} {
    puts "+ [join $args]"
    set chan [open |[list {*}$args 2>@1] r]
    set last ""
    while {[gets $chan line] >= 0} { puts $line; flush stdout; if {[string trim $line] ne ""} { set last $line } }
    set rc [expr {[catch {close $chan}] ? 1 : 0}]
    return [list $rc $last]
}
set start [clock seconds]
foreach target {rtl core-layout unit} {
    lassign [run make $target] rc
    if {$rc} { puts stderr "make test: make $target failed"; exit 1 }
}
set configs {}
foreach path [lsort [glob signoff/*.toml]] {
    if {![string match *.limits.toml $path]} { lappend configs $path }
}
if {![llength $configs]} { puts stderr "make test: no configuration in signoff/"; exit 1 }
set passed 0; set failed 0; set verdicts {}
foreach config $configs {
    lassign [run signoff run $config] rc last
    lappend verdicts "$config: $last"
    if {$rc || ![regexp {^SIGNOFF (PASS|OPEN)} $last]} { incr failed } else { incr passed }
}
puts "\nsignoff/pending (what is not met or not built yet, with its reason):"
if {[file exists signoff/pending]} {
    set f [open signoff/pending]; puts [string trimright [read $f]]; close $f
} else { puts "(none)" }
puts "\nverdicts:"
foreach v $verdicts { puts "  $v" }
puts "time: [expr {[clock seconds] - $start}] s"
puts "configurations: $passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
