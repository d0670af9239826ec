# ---------------------------------------------------------------------------
# model_check.tcl  make model-check: model against transistors at tt
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] rowlib.tcl]
set cmd [list signoff sim signoff/nuthatch.toml model --corner tt]
puts "running: $cmd"
set failed [catch {exec {*}$cmd 2>@1} out]
set log build/signoff/nuthatch.sim.model/spec/model/tt/command.log
if {![file exists $log]} { puts $out; puts stderr "make model-check: the model bench left no log ($log)"; exit 1 }
set f [open $log]; set text [read $f]; close $f

# Parameters, then both rises
foreach line [split $text \n] {
    if {[regexp {^(loop|input|follower|code|comparator) } $line]} { puts "  $line" }
}
foreach name {tr_transistor_ns tr_model_ns tr_error_pct} {
    if {![regexp -line "^$name = (\\S+)" $text -> v($name)]} {
        puts stderr "make model-check: no $name in $log"; exit 1
    }
}
puts [format "rise at 1 pF, code 0, tt: transistors %.3f ns (core extracted), model %.3f ns, error %.2f %%" \
    $v(tr_transistor_ns) $v(tr_model_ns) $v(tr_error_pct)]

# Rows: only a binding row of the specification fails the target
rowlib::finish model-check $out tt $log
