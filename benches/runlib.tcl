# runlib.tcl: what the command benches (wake.tcl, threshold.tcl) share: the calibration logic set
# up for d_cosim in the run folder, and one ngspice run with its log judged.

# Link the compiled logic into the run folder and write the benches' include there with a relative
# path: d_cosim lowers the case of its path, and a command bench gets no $ROOT substitution.
proc logic_setup {root dir who} {
    set vvp [file join $root build rtl cal_sar.vvp]
    if {![file exists $vvp]} { puts stderr "$who: $vvp is missing (make rtl)"; exit 1 }
    file delete [file join $dir cal_sar.vvp]
    file link -symbolic [file join $dir cal_sar.vvp] $vvp
    set f [open [file join $root benches logic.inc]]; set inc [read $f]; close $f
    set inc [string map [list {$ROOT/build/rtl/cal_sar.vvp} cal_sar.vvp] $inc]
    set f [open [file join $dir logic.inc] w]; puts -nonewline $f $inc; close $f
}

# Run dir/name.sp in dir and return its log. A solver stall ("timestep too small", a latch
# resolving from balance) is run again with reltol 1e-3 (another path through the same circuit),
# then, if it stalls again, with first-order Gear as well; each retry is added to ::retried, so
# that the bench's line says so. Any error, a third stall included, fails the bench (exit 1).
set ::retried {}
proc ngspice_run {dir name who} {
    set log [file join $dir $name.log]
    cd $dir
    catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1}
    set f [open $log]; set text [read $f]; close $f
    foreach {try options} {1 "reltol=1e-3" 2 "reltol=1e-3 maxord=1"} {
        if {![string match "*Timestep too small*" $text]} break
        set f [open [file join $dir $name.sp]]; set deck [read $f]; close $f
        set f [open [file join $dir ${name}_retry$try.sp] w]
        puts -nonewline $f [string map [list "\nVdd vdd 0 {vdd}\n" "\nVdd vdd 0 {vdd}\n.option $options\n"] $deck]
        close $f
        lappend ::retried "$name ($options)"
        catch {exec ngspice -b [file join $dir ${name}_retry$try.sp] > $log 2>@1}
        set f [open $log]; set text [read $f]; close $f
    }
    if {[regexp -line {^.*(Error|error:|aborted|Timestep too small|mismatched).*$} $text err]} {
        puts stderr "$who: ngspice failed in $name: [string trim $err]"; exit 1
    }
    return $text
}

# Mismatch-free copy of netlist text: every subcircuit NAME becomes NAME_nm, calls of those
# subcircuits follow, and every other instance (a kit device) gets mm_ok=0, so it draws no mismatch.
proc nomismatch {text} {
    set text [string map [list "\n+" " "] $text]
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { lappend names [string tolower $name] }
    }
    set out {}
    foreach line [split $text \n] {
        regsub {\s;.*$} $line {} line
        if {[regexp -nocase {^\s*\.ends} $line]} { lappend out .ends; continue }
        if {[regexp -nocase {^(\s*\.subckt\s+)(\S+)(.*)$} $line -> head name rest]} {
            lappend out "$head${name}_nm$rest"
            continue
        }
        if {![regexp -nocase {^\s*x} $line]} { lappend out $line; continue }
        set tokens [regexp -all -inline {\S+} $line]
        set model [llength $tokens]
        for {set i 1} {$i < [llength $tokens]} {incr i} {
            if {[string first = [lindex $tokens $i]] >= 0} { set model $i; break }
        }
        incr model -1
        set name [string tolower [lindex $tokens $model]]
        if {$name in $names} {
            lset tokens $model ${name}_nm
            lappend out [join $tokens]
        } else {
            lappend out "[join $tokens] mm_ok=0"
        }
    }
    return [join $out \n]
}

proc slurp {path} { set f [open $path]; set text [read $f]; close $f; return $text }
