# ---------------------------------------------------------------------------
# threshold.test  Known answers for the threshold bench's search and counts
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests threshold]
source [file join $root benches thresholdlib.tcl]
file mkdir $work

set vdd   1.2
set reach 6.4e-3
set steps 10
set unit  [expr {2.0 * $reach / (1 << $steps)}]

# ---------------------------------------------------------------------------
# Search through ngspice
# ---------------------------------------------------------------------------
# An ideal comparator: while CLK is high, HIT = vdd for VTH below the trip point (or above it
# with polarity -1), else 0.
proc search_log {name centre trip polarity} {
    global work vdd reach steps
    set deck [file join $work $name.sp]
    set f [open $deck w]
    puts $f "search $name
Vclk  clk 0 DC 0 PULSE(0 $vdd 1 50p 50p 10n 20n)
Vdvs  vth 0 0
Bhit  hit 0 V = v(clk) > [expr {$vdd / 2}] ? ($polarity * (v(vth) - $trip) < 0 ? $vdd : 0) : [expr {$vdd / 2}]
Rhit  hit 0 1k
.control
set noaskquit
[thresholdlib::search $centre $reach $steps $vdd]
.endc
.end"
    close $f
    set log [file join $work $name.log]
    catch {exec ngspice -b $deck > $log 2>@1}
    set f [open $log]; set text [read $f]; close $f
    return $text
}

proc trip_of {text centre} {
    global reach steps vdd unit
    expr {$centre - $reach + [thresholdlib::trip $text $steps $vdd] * $unit}
}

test search-known {a trip point above the centre comes back within half a unit} -body {
    set trip [trip_of [search_log known -0.3e-3 1.7e-3 1] -0.3e-3]
    expr {abs($trip - 1.7e-3) <= $unit / 2}
} -result 1

test search-below {a trip point below the centre comes back within half a unit} -body {
    set trip [trip_of [search_log below 2.0e-3 -3.1e-3 1] 2.0e-3]
    expr {abs($trip + 3.1e-3) <= $unit / 2}
} -result 1

test search-swapped {a comparator of the other polarity fails} -body {
    trip_of [search_log swapped 0.0 1.7e-3 -1] 0.0
} -returnCodes error -match glob -result {HIT = 0 in every trial*}

test search-outside {a trip point beyond the reach fails} -body {
    trip_of [search_log outside 0.0 7.0e-3 1] 0.0
} -returnCodes error -match glob -result {HIT = 1 in every trial*}

# ---------------------------------------------------------------------------
# Trial lines judged
# ---------------------------------------------------------------------------
# The lines a correct search prints for a trip point at unit u (HIT as 1.2 or 0)
proc trials {u} {
    global steps vdd
    set n [expr {1 << $steps}]
    set out ""
    set lo 0
    set hi $n
    for {set k 0} {$k < $steps} {incr k} {
        set m [expr {($lo + $hi) / 2}]
        if {$m < $u} {
            append out "raw_trial $m $vdd\n"
            set lo $m
        } else {
            append out "raw_trial $m 1.05E-07\n"
            set hi $m
        }
    }
    return $out
}

test trip-known {the final bracket's centre} -body {
    list [thresholdlib::trip [trials 300.4] $steps $vdd] [thresholdlib::trip [trials 1000.2] $steps $vdd]
} -result {300.5 1000.5}

test trip-missing {a missing trial fails} -body {
    thresholdlib::trip [join [lrange [split [trials 300.4] \n] 0 end-2] \n] $steps $vdd
} -returnCodes error -match glob -result {9 raw_trial lines*}

test trip-garbled {a garbled HIT or unit fails} -body {
    list [catch {thresholdlib::trip [string map {"raw_trial 512 1.05E-07" "raw_trial 512 1.05E-0x"} [trials 300.4]] $steps $vdd}] \
         [catch {thresholdlib::trip [string map {"raw_trial 512 " "raw_trial 5l2 "} [trials 300.4]] $steps $vdd}]
} -result {1 1}

test trip-undecided {HIT halfway fails} -body {
    thresholdlib::trip [string map {"raw_trial 512 1.05E-07" "raw_trial 512 0.6"} [trials 300.4]] $steps $vdd
} -returnCodes error -match glob -result {*undecided}

test trip-step {a trial off the midpoint fails} -body {
    thresholdlib::trip [string map {"raw_trial 256 " "raw_trial 250 "} [trials 300.4]] $steps $vdd
} -returnCodes error -match glob -result {*not the midpoint*}

# ---------------------------------------------------------------------------
# rusage lines
# ---------------------------------------------------------------------------
set rusage "Total iterations = 149100
Transient iterations = 147736
Transient timepoints = 43257
Total analysis time (seconds) = 240.027
Transient iterations for the last time point = 879
"

test count-known {the Newton iterations of all analyses} -body {
    thresholdlib::count $rusage {Total iterations}
} -result 149100

test count-prefix {a longer line that starts alike is not taken} -body {
    thresholdlib::count $rusage {Transient iterations}
} -result 147736

test count-missing {no line fails} -body {
    thresholdlib::count [string map {"Total iterations = 149100\n" ""} $rusage] {Total iterations}
} -returnCodes error -match glob -result {0 lines*}

test count-twice {two lines fail} -body {
    thresholdlib::count "$rusage$rusage" {Total iterations}
} -returnCodes error -match glob -result {2 lines*}

test count-garbled {a count that is not a whole number fails} -body {
    list [catch {thresholdlib::count [string map {149100 1.5e5} $rusage] {Total iterations}}] \
         [catch {thresholdlib::count [string map {149100 -149100} $rusage] {Total iterations}}] \
         [catch {thresholdlib::count [string map {149100 {}} $rusage] {Total iterations}}]
} -result {1 1 1}

test seconds-known {the analysis time} -body {
    thresholdlib::seconds $rusage {Total analysis time (seconds)}
} -result 240.027

test seconds-garbled {a time that is not a number fails} -body {
    list [catch {thresholdlib::seconds [string map {240.027 nan} $rusage] {Total analysis time (seconds)}}] \
         [catch {thresholdlib::seconds [string map {240.027 -1} $rusage] {Total analysis time (seconds)}}] \
         [catch {thresholdlib::seconds "" {Total analysis time (seconds)}}]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Operating point as nodesets
# ---------------------------------------------------------------------------
test nodesets-known {node voltages only} -body {
    thresholdlib::nodesets "aout = 3.3051200408e-01
egn#branch = -3.191280573e-12
n.xbias.xmb1.nsg13_lv_pmos#gp = 5.6182117267e-01
xdisc.lp = 3.3648860479e-01
"
} -result ".nodeset v(aout)=3.3051200408e-01\n.nodeset v(xdisc.lp)=3.3648860479e-01"

test nodesets-scope {only a deck's nets and the nodes inside its instances} -body {
    set scope [thresholdlib::scope "Xdisc aout vth clk pwr op on hit vbpre vdd 0 disc
Cmon  aout 0 0.5p
Xdrv_d0   d0   d0_src   vdrv 0 sg13g2_buf_1
.include drivers.inc"]
    thresholdlib::nodesets "aout = 0.33
aoutr = 0.333
d0_src = 0
vdrv = 1.2
xdisc.lp = 0.336
xdiscx.lp = 0.1
xdrv_d0.net1 = 1.2
xrc.x1 = 0.5
" $scope
} -result ".nodeset v(aout)=0.33\n.nodeset v(d0_src)=0\n.nodeset v(vdrv)=1.2\n.nodeset v(xdisc.lp)=0.336\n.nodeset v(xdrv_d0.net1)=1.2"

test nodesets-empty {no node voltage fails} -body {
    thresholdlib::nodesets "Error: no such vector\n"
} -returnCodes error -match glob -result {no node voltages*}

test nodesets-garbled {a voltage that is not a number fails} -body {
    list [catch {thresholdlib::nodesets "aout = 3.30512e-0l\n"}] [catch {thresholdlib::nodesets "aout = nan\n"}]
} -result {1 1}

cleanupTests
