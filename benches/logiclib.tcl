# ---------------------------------------------------------------------------
# logiclib.tcl  Icarus runs of the logic bench, their logs judged
# ---------------------------------------------------------------------------

namespace eval logiclib {}

proc logiclib::slurp {path} { set f [open $path]; set text [read $f]; close $f; return $text }

# Run a command with its output to log; a non-zero exit is an error.
proc logiclib::run {log args} {
    set rc [catch {exec {*}$args > $log 2>@1}]
    if {$rc} { error "[file tail [lindex $args 0]] failed (log [file tail $log]): [tail [slurp $log]]" }
    return [slurp $log]
}

# Last lines, for messages
proc logiclib::tail {text} {
    set lines [split [string trim $text] \n]
    return [join [lrange $lines end-2 end] " | "]
}

# The count NAME from a simulation log: one "NAME = N" line, N a whole number, and no
# fatal, error or unsupported construct of Icarus or of the bench anywhere in the log.
proc logiclib::count {text name} {
    foreach line [split $text \n] {
        foreach pattern {FATAL ERROR Error error: sorry: Segmentation Assertion} {
            if {[string first $pattern $line] >= 0} { error "the log holds '[string trim $line]'" }
        }
    }
    set hits [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
    if {[llength $hits] != 2} {
        error "[expr {[llength $hits] / 2}] lines '$name = ...' in the log, expected 1"
    }
    set v [lindex $hits 1]
    if {![string is digit -strict $v]} { error "'$name = $v' is not a count" }
    return [scan $v %d]
}
