# ---------------------------------------------------------------------------
# logic_cases.tcl  Writes the logic bench's sample-stream test cases
# ---------------------------------------------------------------------------
# tests/cases/logic_*.seq are generated here (make logic-cases): good streams of tb_logic
# (+dump) on the RTL, one on the SAR polarity fault, and copies of the quiet stream with one
# planted change each. Rerun it whenever the sequence's counts change.

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work  [file join $root build logic_cases]
source [file join $root benches logiclib.tcl]
file delete -force $work
file mkdir $work
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# ---------------------------------------------------------------------------
# Builds: the good RTL and the SAR polarity fault
# ---------------------------------------------------------------------------
proc build {name rtl} {
    global root work kit
    set out [file join $work $name.vvp]
    logiclib::run [file join $work $name.build.log] iverilog -g2012 -gno-specify -s tb_logic \
        -o $out $root/model/tb_logic.sv $root/model/logic_ref.sv $root/model/nuthatch.sv $rtl \
        $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v
    return $out
}

set good [build good $root/rtl/cal_sar.sv]
file mkdir [file join $work fault/rtl]
file copy $root/rtl/cal_sar.sv [file join $work fault/rtl/cal_sar.sv]
exec patch -s -p1 -d [file join $work fault] < $root/tests/faults/sar_polarity.patch
set fault [build fault [file join $work fault/rtl/cal_sar.sv]]

# ---------------------------------------------------------------------------
# Good streams
# ---------------------------------------------------------------------------
#   case     build   scenario     seed  offset    plusargs
set streams {
    quiet    good    quiet        1     2.3e-3    {}
    wake     good    wake         1     0.0       {+phase=2.0}
    rail_hi  good    rail_hi      1     50e-3     {}
    bypass   good    bypass       13    2.0e-3    {}
    drop     good    drop_coarse  10    -2.7e-3   {}
    bit5     fault   quiet        1     -2.3e-3   {}
}
foreach {case build scenario seed offset extra} $streams {
    set path [file join $cases logic_$case.seq]
    logiclib::run [file join $work $case.log] vvp -n [set $build] +scenario=$scenario \
        +seed=$seed +offset=$offset +dump=$path {*}$extra
}

# ---------------------------------------------------------------------------
# Planted changes to the quiet stream
# ---------------------------------------------------------------------------
# fields: en cal_en hit rst pwr ready dac
set quiet [split [string trim [logiclib::slurp [file join $cases logic_quiet.seq]]] \n]

proc write_case {name lines} {
    set f [open [file join $::cases logic_$name.seq] w]
    if {[llength $lines]} { puts $f [join $lines \n] }
    close $f
}
proc field {line k} { lindex [split $line " "] $k }
proc with_field {line k value} { join [lreplace [split $line " "] $k $k $value] " " }

set first_ready [lsearch -regexp $quiet {^1 1 . 0 1 1 }]
set release     [lsearch -regexp $quiet {^1 1 . 0 1 0 }]
if {$first_ready < 0 || $release < 0} { error "logic_cases: the quiet stream has no release or READY" }

# READY one sample late
write_case ready_late [lreplace $quiet $first_ready $first_ready \
    [with_field [lindex $quiet $first_ready] 5 0]]

# the vote's last decision, at centre + 2, moved to centre + 3
set k [expr {$first_ready - 1}]
set code [scan [field [lindex $quiet $k] 6] %b]
set moved [format %06b [expr {$code + 1}]]
write_case vote_off [lreplace $quiet $k $k [with_field [lindex $quiet $k] 6 $moved]]

# a sleep sample at code 31
write_case sleep_bad [lreplace $quiet 9 9 [with_field [lindex $quiet 9] 6 011111]]

# cut ten samples before READY
write_case truncated [lrange $quiet 0 [expr {$first_ready - 11}]]

# an unreadable HIT half-way
set k [expr {[llength $quiet] / 2}]
write_case garbled [lreplace $quiet $k $k [with_field [lindex $quiet $k] 2 q]]

# HIT read one sample late from the release on
set late [lrange $quiet 0 $release]
for {set k [expr {$release + 1}]} {$k < [llength $quiet]} {incr k} {
    lappend late [with_field [lindex $quiet $k] 2 [field [lindex $quiet [expr {$k - 1}]] 2]]
}
write_case hit_late $late

write_case empty {}
puts "logic_cases: [llength [glob [file join $cases logic_*.seq]]] streams in tests/cases"
