# ---------------------------------------------------------------------------
# thresholdlib.tcl  Raw trip point search and ngspice's counts
# ---------------------------------------------------------------------------

namespace eval thresholdlib {}

# A finite number as ngspice prints it (Tcl also takes nan and inf for doubles)
proc thresholdlib::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# ---------------------------------------------------------------------------
# Raw trip point
# ---------------------------------------------------------------------------
# .control lines of a bisection on dVth (source Vdvs): each trial is a transient from the
# operating point with two rising CLK edges 10 ns apart, HIT read 2.5 ns after the second. The
# first decision from the operating point misses the residue that the clocked comparator's
# kickback leaves on VTH, AOUT and the preamplifier's outputs; the second sees it, as every later
# one does. The bracket is centre +- reach in 2^steps units, held as whole numbers, since
# ngspice's $& keeps six digits. Each trial prints "raw_trial UNIT HIT". CENTRE is a shell
# variable or a number.
proc thresholdlib::search {centre reach steps vdd} {
    set n    [expr {1 << $steps}]
    set unit [expr {2.0 * $reach / $n}]
    return "alter @vclk\[pulse\] = \[ 0 $vdd 0.2n 50p 50p 4.95n 10n \]
save v(hit)
set raw_lo = 0
set raw_hi = $n
repeat $steps
  let raw_m = (\$raw_lo + \$raw_hi) / 2
  set raw_i = \$&raw_m
  let raw_v = $centre - $reach + \$raw_i * $unit
  alter Vdvs dc = \$&raw_v
  tran 10p 12.7n 0 0.5n
  let raw_k = length(v(hit)) - 1
  let raw_h = v(hit)\[raw_k\]
  echo raw_trial \$raw_i \$&raw_h
  if raw_h gt [expr {$vdd / 2.0}]
    set raw_lo = \$raw_i
  else
    set raw_hi = \$raw_i
  end
end"
}

# The trial lines of a run judged: each trial halves the bracket, every HIT is within a quarter
# of a rail, and both ends moved (HIT = 1, AOUT above VTH, below the trip point; HIT = 0 above
# it), so the trip point lies inside. Returns the final bracket's centre in units (a
# half-integer), from 0 at centre - reach.
proc thresholdlib::trip {text steps vdd} {
    set n [expr {1 << $steps}]
    set lines [regexp -all -inline -line {^raw_trial\s.*$} $text]
    if {[llength $lines] != $steps} {
        error "[llength $lines] raw_trial lines in the log, expected $steps"
    }
    set lo 0
    set hi $n
    set k 0
    foreach line $lines {
        incr k
        if {![regexp {^raw_trial\s+(\S+)\s+(\S+)\s*$} $line -> index h]
            || ![string is digit -strict $index] || ![number $h]} {
            error "trial $k is garbled: '$line'"
        }
        set index [scan $index %d]
        if {2 * $index != $lo + $hi} { error "trial $k is at unit $index, not the midpoint of $lo and $hi" }
        if {$h > 0.75 * $vdd} {
            set lo $index
        } elseif {$h < 0.25 * $vdd} {
            set hi $index
        } else {
            error "trial $k at unit $index left HIT at $h V, undecided"
        }
    }
    if {$lo == 0}  { error "HIT = 0 in every trial: the trip point lies below the bracket, or HIT's sense is swapped" }
    if {$hi == $n} { error "HIT = 1 in every trial: the trip point lies above the bracket" }
    return [expr {($lo + $hi) / 2.0}]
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
