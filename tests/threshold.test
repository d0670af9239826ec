# ---------------------------------------------------------------------------
# threshold.test  Known answers for the threshold bench's counts and guesses
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests threshold]
source [file join $root benches thresholdlib.tcl]
file mkdir $work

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
