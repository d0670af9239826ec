# ---------------------------------------------------------------------------
# power_logic.tcl  The logic's sleep current on transistors
# ---------------------------------------------------------------------------
# Runs after each run of benches/power.sp, in its folder. The logic maps to the kit's cells
# (yosys, typical Liberty, benches/cellnet.tcl) and sleeps on transistors in one operating point
# at the run's corner: EN low, the always-on part on VDD, the sequencer behind its supply switch
# (blocks/logic_switch.spice). The kit's clock gate on CLK is left out here: the deck runs it on
# the running clock, so its current is in channel_sleep_ua.

set root [file normalize [file join [file dirname [info script]] ..]]
set dir  $::env(SIGNOFF_DIR)
source [file join $root benches cellnet.tcl]

proc fail {msg} { puts stderr "power_logic: $msg"; exit 1 }
proc slurp {path} {
    if {![file readable $path]} { fail "$path is missing" }
    set f [open $path]; set text [read $f]; close $f
    return $text
}

# ---------------------------------------------------------------------------
# Corner and the deck's channel figure
# ---------------------------------------------------------------------------
# The corner's lines are the deck's own, above its cells.
set head ""
foreach line [split [slurp [file join $dir run.sp]] \n] {
    if {[regexp -nocase {^\.include\s+cells\.spice} $line]} break
    if {[regexp -nocase {^\.(lib|option|options|temp|param)\s} $line]} { append head $line \n }
}
if {![regexp -nocase -line {^\.temp\s} $head] || ![regexp -nocase -line {^\.param\s+vdd=} $head]} {
    fail "run.sp has no corner lines above its cells"
}
if {![regexp -line {^channel_sleep_ua = (\S+)} [slurp [file join $dir run.log]] -> channel]} {
    fail "run.log has no channel_sleep_ua"
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
if {[catch {
    set json [cellnet::synth [file join $root rtl cal_sar.sv] cal_sar $dir]
    lassign [cellnet::spice $json {cal_sar_core {VDDL VSS}} {u_clock_gate VSS}] cells counts
} message]} { fail $message }
set f [open [file join $dir logic_cells.spice] w]; puts $f $cells; close $f

# ---------------------------------------------------------------------------
# Operating point in sleep
# ---------------------------------------------------------------------------
# HIT low (the discriminator's sleep value), CAL_EN high (its operating value), CLK low.
# vddl is the switched rail.
set f [open [file join $dir logic_sleep.sp] w]
puts $f "power_logic: the logic asleep on transistors
$head.include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include logic_cells.spice
.include $root/blocks/logic_switch.spice
Vdl vdl 0 {vdd}
Xsw en vddl vdl 0 logic_switch
Ven en 0 0
Vclk clk 0 0
Vcal cal_en 0 {vdd}
Vhit hit 0 0
Xlogic clk en cal_en hit rst pwr ready d0 d1 d2 d3 d4 d5 vddl vdl 0 cal_sar
.control
set noaskquit
op
let logic_sleep_ua = -i(Vdl)*1e6
let vddl_mv = v(vddl)*1e3
print logic_sleep_ua vddl_mv
.endc
.end"
close $f
set log [file join $dir logic_sleep.log]
cd $dir
catch {exec ngspice -b [file join $dir logic_sleep.sp] > $log 2>@1}
set text [slurp $log]
if {[regexp -line {^.*(Error|error:|aborted|singular|mismatched).*$} $text err]} {
    fail "ngspice failed in logic_sleep: [string trim $err]"
}
foreach {name var} {logic_sleep_ua logic vddl_mv vddl} {
    if {![regexp -line "^$name = (\\S+)" $text -> $var] || ![string is double -strict [set $var]]} {
        fail "logic_sleep.log has no $name"
    }
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
set on  [regexp -all -line {^X\S+ .* VDD VSS sg13g2_} [lindex [regexp -inline {\.subckt cal_sar .*?\.ends} $cells] 0]]
set off [regexp -all -line {^X\S+ .* VDD VSS sg13g2_} [lindex [regexp -inline {\.subckt cal_sar_core.*?\.ends} $cells] 0]]
# an empty domain or a zero current is a netlist that lost its cells, not a pass
if {$on == 0 || $off == 0} { fail "no cells in the always-on part ($on) or the sequencer ($off)" }
if {![regexp -line {^X\S+ .* VDDL VSS cal_sar_core} $cells]} { fail "the sequencer is not on the switched rail" }
if {$logic <= 0} { fail "logic_sleep_ua is $logic, not a leakage" }
puts "power_logic: on transistors $on always-on cells besides the clock gate, $off switched cells;\
      switched rail [format %.1f $vddl] mV in sleep"
puts "logic_sleep_ua = [format %.4f $logic]"
puts "switched_rail_mv = [format %.2f $vddl]"
puts "sleep_ua = [format %.4f [expr {$channel + $logic}]]"
