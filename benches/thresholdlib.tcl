# ---------------------------------------------------------------------------
# thresholdlib.tcl  ngspice's counts and starting guesses
# ---------------------------------------------------------------------------

namespace eval thresholdlib {}

# A finite number as ngspice prints it (Tcl also takes nan and inf for doubles)
proc thresholdlib::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# ---------------------------------------------------------------------------
# ngspice's logs
# ---------------------------------------------------------------------------
# One "NAME = N" line of rusage, N a whole number
proc thresholdlib::count {text name} {
    set hits [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
    if {[llength $hits] != 2} {
        error "[expr {[llength $hits] / 2}] lines '$name = ...' in the log, expected 1"
    }
    set v [lindex $hits 1]
    if {![string is digit -strict $v]} { error "'$name = $v' is not a count" }
    return [scan $v %lld]
}

# One "NAME = X" line of rusage, X a number of seconds
proc thresholdlib::seconds {text name} {
    set hits [regexp -all -inline -line "^[string map {( \\( ) \\)} $name] = (\\S*)\\s*\$" $text]
    if {[llength $hits] != 2} {
        error "[expr {[llength $hits] / 2}] lines '$name = ...' in the log, expected 1"
    }
    set v [lindex $hits 1]
    if {![number $v] || $v < 0} { error "'$name = $v' is not a time" }
    return $v
}

# ---------------------------------------------------------------------------
# Operating point as a starting guess
# ---------------------------------------------------------------------------
# Nets and instance names (lower case) of a netlist's own lines, not its includes
proc thresholdlib::scope {netlist} {
    set nets {}
    set instances {}
    foreach line [split [string map [list "\n+" " "] [string tolower $netlist]] \n] {
        regsub {\s;.*$} $line {} line
        set tokens [regexp -all -inline {\S+} $line]
        if {![regexp {^[a-z]} [lindex $tokens 0]]} continue
        if {[string index [lindex $tokens 0] 0] ne "x"} {
            lappend nets {*}[lrange $tokens 1 2]
            continue
        }
        lappend instances [lindex $tokens 0]
        set end [llength $tokens]
        for {set i 1} {$i < $end} {incr i} {
            if {[string first = [lindex $tokens $i]] >= 0} { set end $i; break }
        }
        lappend nets {*}[lrange $tokens 1 end-[expr {[llength $tokens] - $end + 1}]]
    }
    return [list [lsort -unique $nets] [lsort -unique $instances]]
}

# .nodeset lines from an operating point written by "print all": node voltages only (device
# nodes and branch currents hold a '#'), and with a scope only its nets and the nodes inside its
# instances
proc thresholdlib::nodesets {text {scope {}}} {
    lassign $scope nets instances
    set out {}
    foreach {- name v} [regexp -all -inline -line {^(\S+) = (\S+)\s*$} $text] {
        if {[string first # $name] >= 0} continue
        if {[llength $scope] && [lsearch -exact -sorted $nets $name] < 0
            && [lsearch -exact -sorted $instances [lindex [split $name .] 0]] < 0} continue
        if {![number $v]} { error "node $name has no voltage: '$v'" }
        lappend out ".nodeset v($name)=$v"
    }
    if {![llength $out]} { error "no node voltages in the operating point" }
    return [join $out \n]
}
