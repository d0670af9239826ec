# ---------------------------------------------------------------------------
# cellnet.test  Known answers for the logic's cell netlist writer
# ---------------------------------------------------------------------------
# cellnet_small.json: a top with one kit cell on a constant, a clock gate, a port that repeats
# an input (as PWR repeats EN) and a kept submodule of two inverters.

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches cellnet.tcl]
set case [file join $root tests cases cellnet_small.json]

proc lines_of {text} { lmap l [split $text \n] { string trim $l } }

# ---------------------------------------------------------------------------
# One rail
# ---------------------------------------------------------------------------
test pin-order {kit pin order, a constant on the rail} -body {
    lassign [cellnet::spice $case] text
    expr {"X1 y_0 a VDD VDD VSS sg13g2_and2_1" in [lines_of $text]}
} -result 1

test alias-port {a port on another port's net gets a 0 V link} -body {
    lassign [cellnet::spice $case] text
    list [regexp -line {^\.subckt top a b y_0 y_1 pwr  VDD VSS$} $text] \
         [expr {"Vlink_pwr pwr a 0" in [lines_of $text]}]
} -result {1 1}

test hidden-net {a hidden net is n<bit>, a kept module's name is cleaned} -body {
    lassign [cellnet::spice $case] text
    list [expr {"X1 n7 i VDD VSS sg13g2_inv_1" in [lines_of $text]}] \
         [regexp -line {^\.subckt sub_top_u_sub i o  VDD VSS$} $text]
} -result {1 1}

test counts {kit cells counted by type, submodules not} -body {
    lassign [cellnet::spice $case] text counts
    lsort -stride 2 $counts
} -result {sg13g2_and2_1 1 sg13g2_inv_1 2 sg13g2_lgcp_1 1}

# ---------------------------------------------------------------------------
# Switched rail, dropped cell
# ---------------------------------------------------------------------------
test switched {a module on its own rail, which the top gets as a port} -body {
    lassign [cellnet::spice $case {sub {VDDL VSS}}] text
    list [expr {"X3 gclk y_1 VDDL VSS sub_top_u_sub" in [lines_of $text]}] \
         [regexp -line {^\.subckt top a b y_0 y_1 pwr VDDL VDD VSS$} $text]
} -result {1 1}

test dropped {a dropped cell's output tied, the cell not counted} -body {
    lassign [cellnet::spice $case {} {u_gate VSS}] text counts
    list [expr {"Vtie_u_gate gclk VSS 0" in [lines_of $text]}] [dict exists $counts sg13g2_lgcp_1]
} -result {1 0}

test unknown-cell {a type the kit lacks fails} -body {
    set f [open $case]; set json [read $f]; close $f
    cellnet::spice [makeFile [string map {sg13g2_and2_1 sg13g2_nokit_1} $json] cellnet_bad.json]
} -returnCodes error -result {sg13g2_nokit_1 is not in the kit's SPICE netlist}

cleanupTests
