# ---------------------------------------------------------------------------
# logic_rail.tcl  The sequencer's switched rail at wake-up
# ---------------------------------------------------------------------------
# The whole logic on the kit's transistor cells (benches/cellnet.tcl) behind its supply switch:
# asleep, then EN rises 0.2 ns before a CLK rise, the earliest reset release (two falling
# edges of the gated clock). About 5 minutes a corner, so it runs outside CI (make logic-rail).

set root [file normalize [file join [file dirname [info script]] ..]]
set dir  $::env(SIGNOFF_DIR)
source [file join $root benches cellnet.tcl]

proc fail {msg} { puts stderr "logic_rail: $msg"; exit 1 }
proc slurp {path} {
    if {![file readable $path]} { fail "$path is missing" }
    set f [open $path]; set text [read $f]; close $f
    return $text
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
if {[catch {
    set json [cellnet::synth [file join $root rtl cal_sar.sv] cal_sar $dir]
    lassign [cellnet::spice $json {cal_sar_core {VDDL VSS}}] cells counts
} message]} { fail $message }
set f [open [file join $dir logic_cells.spice] w]; puts $f $cells; close $f

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# Times      EN at 10 ns, CLK rising at 10.2 ns, run to 40 ns (the first two cycles after the
#            release, the reset state's DAC alternation running)
# Figures    rail_ns        EN to the switched rail within 5 % of VDD
#            release_ns     EN to the sequencer's reset release (en_sync[1] at VDD/2)
#            margin_ns      release_ns - rail_ns
#            inrush_ma      peak supply current while the rail comes up
#            droop_mv       lowest switched rail after the release, below VDD
#            clamps         1 if RST, READY and the code are the reset values 2 ns after the
#                           release and the sleep values before EN
# sleep and reset values alike: RST 1, READY 0, code 32
set checks ""
foreach {node high} {rst 1 ready 0 d5 1 d4 0 d3 0 d2 0 d1 0 d0 0} {
    foreach {tag at} {a $&tout s 9n} {
        append checks "meas tran ${node}_$tag find v($node) at=$at\n"
        append checks [expr {$high ? "let clamps = clamps & (${node}_$tag gt vh)\n"
                                   : "let clamps = clamps & (${node}_$tag lt vl)\n"}]
    }
}
set checks [string trimright $checks]
set f [open [file join $dir rail.sp] w]
puts $f "logic_rail: the sequencer's rail at wake-up
.include $::env(SIGNOFF_HEADER)
.include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include logic_cells.spice
.include $root/blocks/logic_switch.spice
Vdd vdd 0 {vdd}
Xsw en vddl vdd 0 logic_switch
Ven en 0 PWL(0 0 10n 0 10.05n {vdd})
Vclk clk 0 PULSE(0 {vdd} 0.2n 50p 50p 4.95n 10n)
Vcal cal_en 0 {vdd}
Vhit hit 0 0
Xlogic clk en cal_en hit rst pwr ready d0 d1 d2 d3 d4 d5 vddl vdd 0 cal_sar
.control
set noaskquit
tran 0.2n 40n
meas tran vddv find v(vdd) at=5n
meas tran t_rail when v(vddl)={0.95*vdd} rise=1
meas tran t_rel when v(xlogic.en_sync_1)={0.5*vdd} rise=1
let rail_ns = t_rail*1e9 - 10
let release_ns = t_rel*1e9 - 10
let margin_ns = release_ns - rail_ns
meas tran ipk min i(Vdd) from=10n to=\$&t_rail
let inrush_ma = -ipk*1e3
meas tran vmin min v(vddl) from=\$&t_rel to=40n
let droop_mv = (vddv - vmin)*1e3
let tout = t_rel + 2e-9
let vh = 0.9*vddv
let vl = 0.1*vddv
let clamps = 1
$checks
print rail_ns release_ns margin_ns inrush_ma droop_mv clamps
.endc
.end"
close $f

set log [file join $dir rail.log]
cd $dir
catch {exec ngspice -b [file join $dir rail.sp] > $log 2>@1}
set text [slurp $log]
if {[regexp -line {^.*(Error|error:|aborted|Timestep too small|singular).*$} $text err]} {
    fail "ngspice failed: [string trim $err]"
}
foreach name {rail_ns release_ns margin_ns inrush_ma droop_mv clamps} {
    if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "rail.log has no $name"
    }
    set fig($name) $value
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
set n 0; dict for {type c} $counts { incr n $c }
puts "logic_rail: $n cells on transistors"
foreach name {rail_ns release_ns margin_ns inrush_ma droop_mv} {
    puts "$name = [format %.3f $fig($name)]"
}
puts "clamps = [expr {round($fig(clamps))}]"
