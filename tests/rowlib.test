# ---------------------------------------------------------------------------
# rowlib.test  Known answers for the make targets' row judging
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts rowlib.tcl]

set cases [file join [file dirname [info script]] cases]
set rows [rowlib::locked_rows $cases/rows_limits.toml]

test rows-known {names, stretch flags and corners of the locked rows} -body {
    list [dict get $rows wake] [dict get $rows wake_stretch] [dict get $rows job_tt]
} -result {{0 {}} {1 {}} {0 tt}}

test rows-missing {a missing limits file fails} -body {
    rowlib::locked_rows $cases/no_such.toml
} -returnCodes error -match glob -result {*missing}

test judge-binding {a missed row of the specification at its corner is a miss} -body {
    lindex [rowlib::judge "row wake, missed on the schematic: 2.1 us (at most 2) at ss_1p08_m20" ss_1p08_m20 $rows] 1
} -result wake

test judge-kinds {stretch, own and other-corner rows print but never fail} -body {
    set out "row wake_stretch, missed on the schematic: 1.8 us (at most 1) at ss_1p08_m20
row bias_lines, missed on the schematic: 0.46 us (at most 0.2) at ss_1p08_m20
row job_tt, missed on the schematic: 0 (at least 1) at ss_1p08_m20
row wake, met on the schematic: 1.8 us (at most 2) at ss_1p08_m20"
    lassign [rowlib::judge $out ss_1p08_m20 $rows] lines misses
    list [llength $lines] $misses [string match "*(stretch row)" [lindex $lines 0]] \
        [string match "*project's own row)" [lindex $lines 1]] [string match "*not judged*" [lindex $lines 2]]
} -result {4 {} 1 1 1}

test judge-corner {a tt-only row binds at tt} -body {
    lindex [rowlib::judge "row job_tt, missed on the schematic: 0 (at least 1) at tt" tt $rows] 1
} -result job_tt

test judge-own-corner {a project's row limited to tt is not judged at another corner} -body {
    set own [dict create bias_lines_tt {0 tt}]
    set out "row bias_lines_tt, missed on the schematic: 0.5 us (at most 0.1) at ss_1p08_m20
row bias_lines, missed on the schematic: 0.5 us (at most 0.2) at ss_1p08_m20"
    lassign [rowlib::judge $out ss_1p08_m20 $rows $own] lines misses
    list $misses [string match "*not judged: the project's row holds at tt only)" [lindex $lines 0]] \
        [string match "*project's own row)" [lindex $lines 1]]
} -result {{} 1 1}

test judge-unmeasured {a binding row that was not measured is a miss} -body {
    lindex [rowlib::judge "row wake, not measured: 1 of 1 runs gave no value" tt $rows] 1
} -result wake

test judge-garbled {an unread row line fails} -body {
    rowlib::judge "row wake, unclear: 2 us" tt $rows
} -returnCodes error -match glob -result {unread row line*}

test judge-empty {output without a row line fails} -body {
    rowlib::judge "wake tt: t_ready_us=1.78" tt $rows
} -returnCodes error -match glob -result {no row line*}

cleanupTests
