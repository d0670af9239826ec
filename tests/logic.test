# ---------------------------------------------------------------------------
# logic.test  Known answers for the logic bench's own measurements
# ---------------------------------------------------------------------------
# The .seq cases are written by scripts/logic_cases.tcl (make logic-cases): sample streams of
# tb_logic (+dump) on the good RTL, on the SAR polarity fault (logic_bit5), and the quiet
# stream with one planted change each (the others).

package require tcltest
namespace import tcltest::*
set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work  [file join $root build tests logic]
source [file join $root benches logiclib.tcl]
file mkdir $work

proc log_of {name} { logiclib::slurp [file join $::cases $name] }

# ---------------------------------------------------------------------------
# Log judge
# ---------------------------------------------------------------------------
test count-known {the count of a clean log} -body {
    logiclib::count [log_of logic_log_good.log] failures
} -result 3

test count-missing {no summary line fails} -body {
    logiclib::count [log_of logic_log_missing.log] failures
} -returnCodes error -match glob -result {0 lines*}

test count-twice {two summary lines fail} -body {
    logiclib::count [log_of logic_log_twice.log] failures
} -returnCodes error -match glob -result {2 lines*}

test count-garbled {a count that is not a whole number fails} -body {
    list [catch {logiclib::count [log_of logic_log_garbled.log] failures}] \
         [catch {logiclib::count [log_of logic_log_negative.log] failures}]
} -result {1 1}

test count-fatal {a $fatal fails, whatever the count} -body {
    logiclib::count [log_of logic_log_fatal.log] failures
} -returnCodes error -match glob -result {*FATAL*}

test count-sorry {a construct Icarus declined fails} -body {
    logiclib::count [log_of logic_log_sorry.log] failures
} -returnCodes error -match glob -result {*sorry*}

# ---------------------------------------------------------------------------
# Reference sequence, fed from sample files
# ---------------------------------------------------------------------------
logiclib::run [file join $work ref_build.log] iverilog -g2012 -s tb_ref_case \
    -o [file join $work ref.vvp] [file join $root tests tb_ref_case.sv] \
    [file join $root model logic_ref.sv]

# dict of the values that the case prints (-1: none), and its FAIL lines
proc ref_case {name} {
    set text [logiclib::run [file join $::work $name.log] vvp -n [file join $::work ref.vvp] \
        +seq=[file join $::cases $name.seq]]
    set out [dict create failures [logiclib::count $text failures]]
    foreach key {wakes aborted reset_decisions search code} {
        if {![regexp -line "^$key = (-1|\\d+)\$" $text -> v]} { error "no $key in $name.log" }
        dict set out $key $v
    }
    dict set out fail [join [regexp -all -inline -line {^FAIL .*$} $text] \n]
    return $out
}

# Balance at 32 - 2.30 mV / 0.40 mV = 26.25 without noise: the search ends at 26
# (32, 16, 24, 28, 26, 27), the vote sees HIT at 27 and 28 only, 8 of 16 twice: 27.
test ref-quiet {a noiseless wake-up: search 26, code 27, no failure} -body {
    set r [ref_case logic_quiet]
    lmap k {failures wakes search code} { dict get $r $k }
} -result {0 1 26 27}

# HIT = 1 once the baseline is up: never in range, so the reset runs to 70 decisions;
# every search ends at 0 and the vote, clipped at 0, gives 0.
test ref-rail-hi {a railed baseline: reset to its bound, code 0} -body {
    set r [ref_case logic_rail_hi]
    lmap k {failures reset_decisions search code} { dict get $r $k }
} -result {0 70 0 0}

test ref-bypass {cal_en low: code 32, no search} -body {
    set r [ref_case logic_bypass]
    lmap k {failures wakes search code} { dict get $r $k }
} -result {0 1 -1 32}

test ref-drop {EN dropped in a coarse search, then a whole wake-up} -body {
    set r [ref_case logic_drop]
    lmap k {failures aborted wakes} { dict get $r $k }
} -result {0 1 1}

test ref-noisy {a noisy wake-up of the good RTL} -body {
    dict get [ref_case logic_wake] failures
} -result 0

test ref-bit5 {bit 5 on the wrong polarity: caught at the second trial} -body {
    set r [ref_case logic_bit5]
    list [expr {[dict get $r failures] >= 1}] [string match "*coarse search 1 trial 2: dac 16*expected dac 48*" [dict get $r fail]]
} -result {1 1}

test ref-hit-late {HIT read one sample late after the release: caught} -body {
    set r [ref_case logic_hit_late]
    list [expr {[dict get $r failures] >= 1}] [string match "*coarse search 1 trial*" [dict get $r fail]]
} -result {1 1}

test ref-vote-off {one vote code moved to centre + 3: caught} -body {
    set r [ref_case logic_vote_off]
    list [dict get $r failures] [string match "*vote round 2*dac 29*expected dac 28*" [dict get $r fail]]
} -result {1 1}

test ref-ready-late {READY one sample late: caught} -body {
    set r [ref_case logic_ready_late]
    list [dict get $r failures] [string match "*READY*" [dict get $r fail]]
} -result {1 1}

test ref-sleep {a sleep sample at code 31: caught} -body {
    set r [ref_case logic_sleep_bad]
    list [dict get $r failures] [string match "*sleep*dac 31*" [dict get $r fail]]
} -result {1 1}

test ref-truncated {a stream that ends before READY fails} -body {
    set r [ref_case logic_truncated]
    list [dict get $r failures] [string match "*without READY*" [dict get $r fail]]
} -result {1 1}

test ref-garbled {an unreadable line stops the run} -body {
    ref_case logic_garbled
} -returnCodes error -match glob -result {*failed*}

test ref-empty {an empty stream stops the run} -body {
    ref_case logic_empty
} -returnCodes error -match glob -result {*failed*}

# ---------------------------------------------------------------------------
# Reset test's count, on stand-ins of cal_sar
# ---------------------------------------------------------------------------
proc stub {name} {
    set vvp [file join $::work $name.vvp]
    logiclib::run [file join $::work $name.build.log] iverilog -g2012 -s tb_reset -o $vvp \
        [file join $::root model tb_reset.sv] [file join $::cases $name.sv]
    set text [logiclib::run [file join $::work $name.log] vvp -n $vvp]
    list [logiclib::count $text edges] [logiclib::count $text reset_unknowns]
}

test reset-known {all outputs known: none counted} -body {
    lindex [stub logic_stub_known] 1
} -result 0

test reset-x {READY and a 6-bit DAC unknown: two an edge, not seven} -body {
    lassign [stub logic_stub_x] edges unknowns
    expr {$edges > 6000 && $unknowns == 2 * $edges}
} -result 1

# Every CLK edge is sampled, and CLK's X-to-0 event at time 0 is one: (edges - 1) / 2 rises.
test reset-z {RST floating while CLK is high: once a rising edge} -body {
    lassign [stub logic_stub_z] edges unknowns
    expr {$edges > 6000 && $unknowns == ($edges - 1) / 2}
} -result 1

cleanupTests
