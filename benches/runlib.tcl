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
# resolving from balance) is run again with reltol 2e-4 (another path through the same circuit),
# then with reltol 1e-3, then with first-order Gear as well; each retry is added to ::retried, so
# that the bench's line says so. Any error, a fourth stall included, fails the bench (exit 1).
# A retry at reltol 1e-3 first left a threshold sample 3.3 LSB off its balance, since 0.1 % of
# AOUT's level is close to an LSB.
set ::retried {}
proc ngspice_run {dir name who} {
    set log [file join $dir $name.log]
    cd $dir
    catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1}
    set f [open $log]; set text [read $f]; close $f
    foreach {try options} {1 "reltol=2e-4" 2 "reltol=1e-3" 3 "reltol=1e-3 maxord=1"} {
        if {![string match "*Timestep too small*" $text]} break
        file copy -force $log [file join $dir ${name}_stall$try.log]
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

# The StrongARM's tail switch and input pair, copied out of the disc subcircuit without
# mismatch, in the state that starts an evaluation: tail on, gates on glp and gln, drains ld1
# and ld2. The comparator's noise estimates refer the pair's noise through the preamplifier.
proc latch_pair {netlist} {
    set inside 0
    set lines {}
    foreach line [split [string map [list "\n+" " "] $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+disc\s} $line]} { set inside 1; continue }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} break
        if {!$inside} continue
        regsub {\s;.*$} $line {} line
        set tokens [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^xml[012]$} [lindex $tokens 0]]} {
            set nodes {}
            foreach node [lrange $tokens 1 4] {
                lappend nodes [string map {ts lts d1 ld1 d2 ld2 lp glp ln gln ckb 0} [string tolower $node]]
            }
            lappend lines "[lindex $tokens 0]c [join $nodes] [join [lrange $tokens 5 end]] mm_ok=0"
        }
    }
    if {[llength $lines] != 3} { error "the latch's tail switch and input pair (XML0-2) are not in the disc subcircuit" }
    return [join $lines \n]
}

# The comparator alone, without loading the channel: inputs held at AOUT's level, CLK low, code
# 32, and its latch's input pair at the start of an evaluation, gates at the preamplifier's
# output. comparator_noise gives the .control lines of its noise: the preamplifier's output noise
# over its DC gain, and the pair's input noise up to 1/(2 Tint), Tint = 0.1 ns (an estimate from
# .noise, since ngspice has no periodic noise analysis). The pair's gates are DC sources set to
# the preamplifier's levels after an operating point: copied by controlled sources, they carried
# the preamplifier's noise into the pair's figure a second time, and a 1e6 s low-pass in their
# place stalled the model bench's transient (1 F against 10 ps steps).
proc comparator_alone {pair level vbpre vbdac {disc disc} {dac dac}} {
    return "Xdn   an vn 0 vdd opn onn hitn $vbpre vdd 0 $disc
Xdan  0 0 0 0 0 vdd opn onn $vbdac vdd 0 $dac
Van   an 0 DC $level AC 1
Vvn   vn 0 DC $level
Vgpd  glp0 0 DC 0.4
Vgnd  gln 0 DC 0.4
Vgp   glp glp0 DC 0 AC 1
Vpd1  ld1 ldc 0
Vpd2  ld2 ldc 0
Vpdc  ldc 0 0.2
Hpd1  o1 0 Vpd1 1k
Hpd2  o2 0 Vpd2 1k
$pair"
}

proc comparator_noise {} {
    return "op
let glp_v = v(xdn.lp)
let gln_v = v(xdn.ln)
alter Vgpd dc = \$&glp_v
alter Vgnd dc = \$&gln_v
ac dec 1 1e3 1e4
let gain_pre = abs(v(xdn.ln) - v(xdn.lp))\[0\]
print gain_pre
noise v(xdn.ln, xdn.lp) Van dec 20 1e5 1e10
let cmp_out_v = onoise_total
print cmp_out_v
noise v(o1, o2) Vgp dec 20 1e3 5e9
let latch_in_v = inoise_total
print latch_in_v"
}

# .control lines of the channel's noise at AOUT for an AC current into IN (source Iin): the slow
# part (300 kHz to 5 MHz, Rf's), its half-power corner, and the fast part (5 MHz to 3 GHz).
proc aout_noise {} {
    return "noise v(aout) Iin dec 40 300e3 5e6
let sig_slow_v = onoise_total
print sig_slow_v
setplot previous
let s2 = onoise_spectrum*onoise_spectrum
let k = 0
while s2\[k\] > s2\[0\]/2
  let k = k + 1
end
let slow_corner_hz = frequency\[k\]
print slow_corner_hz
noise v(aout) Iin dec 20 5e6 3e9
let sig_fast_v = onoise_total
print sig_fast_v"
}

# The core's schematic under other names (core_sch, csa_sch, stage3_sch), with estimated wire
# loads, for benches that want it beside, or instead of, the drawn core's extraction.
proc core_schematic {root} {
    set wire {csa {in 30f x1 40f x2 60f} stage3 {s3 40f csaout 40f}}
    set out ""
    foreach block {csa stage3 core} {
        set text [slurp [file join $root blocks $block.spice]]
        set caps ""
        set k 0
        if {[dict exists $wire $block]} {
            foreach {node c} [dict get $wire $block] { append caps "CW[incr k] $node vss $c\n" }
        }
        regsub -nocase -line {^\.ends.*$} $text "$caps.ends" text
        regsub -all -nocase -line {^(\s*\.subckt\s+\S+)} $text {\1_sch} text
        regsub -all -nocase -line {^(\s*x\S+.*\s)(csa|stage3)\s*$} $text {\1\2_sch} text
        append out $text \n
    }
    return $out
}
