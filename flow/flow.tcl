# ---------------------------------------------------------------------------
# flow.tcl  The logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
# Figures: violations, setup_slack_ns, hold_slack_ns (worst of slow and fast), and for the
# datasheet the areas, cell and flop counts, leakage at slow 125 C and clock power at typ.

set root [file normalize [file join [file dirname [info script]] ..]]
set dir  [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build flow]}]
set dir  [file normalize $dir]
set sdc  [file join $root flow constraint.sdc]
set flow $::env(FLOW_HOME)
set lib  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

proc fail {msg} { puts stderr "flow: $msg"; exit 1 }
proc slurp {path} {
    if {![file exists $path]} { fail "[file tail $path] is missing ($path)" }
    set f [open $path]; set s [read $f]; close $f; return $s
}
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------
# Starts empty: the stock Makefile would otherwise reuse an earlier run's stages.
file mkdir $dir
foreach sub {logs objects reports results} { file delete -force [file join $dir $sub] }
set results [file join $dir results ihp-sg13g2 cal_sar base]
set reports [file join $dir reports ihp-sg13g2 cal_sar base]

# ---------------------------------------------------------------------------
# ORFS configuration
# ---------------------------------------------------------------------------
# Core half full, inside the ring margin
# SDC_FILE is gone by the CTS stage, so POST_CTS_TCL reads the SDC as NUTHATCH_SDC.
# FILL_CELLS has no decaps, as 'signoff help closing' says for this kit.
# SKIP_REPORT_METRICS: the sessions below time the final layout; the flow's reports only cost time.
set config [subst {
export DESIGN_NAME            = cal_sar
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $root/rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $sdc
export NUTHATCH_SDC           = $sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES              = $lib/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05

export CORE_UTILIZATION       = 50
export PLACE_DENSITY          = 0.65

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $dir/post_cts.tcl

export MAKE_TRACKS            = $dir/make_tracks.tcl
export FASTROUTE_TCL          = $dir/fastroute.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export SKIP_REPORT_METRICS    = 1
}]
spit [file join $dir config.mk] [string trimleft $config]

# Tracks on the cells' grid
set tracks ""
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
}
append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
spit [file join $dir make_tracks.tcl] $tracks

# Routing layers, 30% adjustment
spit [file join $dir fastroute.tcl] {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

# After the tree: SDC again, repair
spit [file join $dir post_cts.tcl] {set ::clock_tree_built 1
source $::env(NUTHATCH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
}

# ---------------------------------------------------------------------------
# Stock flow
# ---------------------------------------------------------------------------
# A calling make's flags (such as CORNER=) would reach the flow's own variables: drop them.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain ::env($name) }
cd $dir
set t0   [clock milliseconds]
set make [list make -f $flow/Makefile DESIGN_CONFIG=$dir/config.mk WORK_HOME=$dir \
              FLOW_VARIANT=base NUM_CORES=1]
if {[catch {exec {*}$make >& [file join $dir make.log]} err]} {
    puts stderr [exec tail -30 [file join $dir make.log]]
    fail "the ORFS flow stopped (make.log in $dir)"
}
puts "flow: ORFS took [expr {([clock milliseconds] - $t0) / 1000}] s"

# ---------------------------------------------------------------------------
# Timing, one corner a session
# ---------------------------------------------------------------------------
# Final layout, one Liberty, flow's extraction
set probe {
read_db $results/6_final.odb
read_liberty $libfile
set ::clock_tree_built 1
source $sdc
read_spef $results/6_final.spef
set out [open $dir/$corner.txt w]
puts $out "setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts $out "hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
report_checks -path_delay max -format full_clock_expanded -digits 3 > $dir/$corner.setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $dir/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $dir/$corner.electrical.rpt
puts $out "electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
check_setup -verbose > $dir/$corner.check_setup.rpt
# Awake: EN high, clock running
set_power_activity -input_ports en -activity 0 -duty 1
report_power -digits 9 > $dir/$corner.power.rpt
if {$corner eq "slow"} {
    puts $out "antenna [check_antennas -report_file $dir/antenna.rpt]"
    set block [ord::get_db_block]
    set dbu   [[ord::get_db_tech] getDbUnitsPerMicron]
    set die   [$block getDieArea]
    set core  [$block getCoreArea]
    puts $out "die_area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]"
    puts $out "core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
    set cells 0; set area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master isFiller]} continue
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
    puts $out "cells $cells"
    puts $out "cell_area $area"
    puts $out "flops [llength [all_registers -edge_triggered]]"
}
close $out
}

foreach corner {slow fast typ} file {slow_1p08V_125C fast_1p32V_m40C typ_1p20V_25C} {
    set libfile $lib/sg13g2_stdcell_$file.lib
    file delete [file join $dir $corner.txt]
    set head ""
    foreach name {results libfile sdc dir corner} { append head [list set $name [set $name]] \n }
    spit [file join $dir $corner.tcl] $head$probe
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $dir $corner.tcl] \
                    >& [file join $dir $corner.log]} err]} {
        puts stderr [exec tail -20 [file join $dir $corner.log]]
        fail "the timing session at $corner stopped ($corner.log in $dir)"
    }
    foreach line [split [string trim [slurp [file join $dir $corner.txt]]] \n] {
        lassign $line key value
        if {![string is double -strict $value]} { fail "$corner: no number in \"$line\"" }
        set got($corner,$key) $value
    }
    # An infinite slack is a corner where no path was timed.
    foreach key {setup hold} {
        if {![info exists got($corner,$key)] || abs($got($corner,$key)) > 1e3} {
            fail "$corner: no $key path was timed"
        }
    }
}

# ---------------------------------------------------------------------------
# Power, from report_power
# ---------------------------------------------------------------------------
# Columns: internal, switching, leakage, total (W), then the share.
proc power_row {corner group} {
    global dir
    set text [slurp [file join $dir $corner.power.rpt]]
    if {![regexp -line "^\\s*$group\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)" $text -> pi ps pl pt]} {
        fail "$corner.power.rpt has no row $group"
    }
    foreach v [list $pi $ps $pl $pt] {
        if {![string is double -strict $v]} { fail "$corner.power.rpt: no number in row $group" }
    }
    return [list $pi $ps $pl $pt]
}
set leak_slow [lindex [power_row slow Total] 2]
set clock_typ [lindex [power_row typ Clock] 3]
set total_typ [lindex [power_row typ Total] 3]

# ---------------------------------------------------------------------------
# Routing violations, unconstrained paths
# ---------------------------------------------------------------------------
# Report against the router's count
set drc [regexp -all -line {^\s*violation type:} [slurp [file join $reports 5_route_drc.rpt]]]
set route_log [slurp [file join $dir logs ihp-sg13g2 cal_sar base 5_2_route.log]]
set counts [regexp -all -inline -line {Number of violations = (\d+)} $route_log]
if {![llength $counts]} { fail "5_2_route.log has no violation count" }
if {[lindex $counts end] != $drc} {
    fail "5_route_drc.rpt lists $drc violations, the router's log [lindex $counts end]"
}

# Untimed paths fail
foreach corner {slow fast typ} {
    set text [string trim [slurp [file join $dir $corner.check_setup.rpt]]]
    if {$text ne ""} { fail "$corner: check_setup is not clean ($corner.check_setup.rpt):\n$text" }
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
foreach key {slow,electrical fast,electrical slow,antenna slow,die_area slow,core_area
             slow,cells slow,cell_area slow,flops} {
    if {![info exists got($key)]} { fail "no figure $key" }
}
puts "flow: setup slack slow $got(slow,setup) ns, fast $got(fast,setup) ns;\
      hold slack slow $got(slow,hold) ns, fast $got(fast,hold) ns;\
      routing violations $drc, antenna violations $got(slow,antenna),\
      slew, capacitance and fanout violations slow $got(slow,electrical), fast $got(fast,electrical)"
puts "violations = [expr {$drc + $got(slow,antenna)}]"
puts "setup_slack_ns = [format %.3f [expr {min($got(slow,setup), $got(fast,setup))}]]"
puts "hold_slack_ns = [format %.3f [expr {min($got(slow,hold), $got(fast,hold))}]]"
puts "electrical_violations = [expr {max($got(slow,electrical), $got(fast,electrical))}]"
puts "die_area_um2 = [format %.1f $got(slow,die_area)]"
puts "core_area_um2 = [format %.1f $got(slow,core_area)]"
puts "cell_area_um2 = [format %.1f $got(slow,cell_area)]"
puts "cells = $got(slow,cells)"
puts "flops = $got(slow,flops)"
puts "leakage_slow_nw = [format %.2f [expr {$leak_slow * 1e9}]]"
puts "leakage_slow_ua = [format %.4f [expr {$leak_slow / 1.08 * 1e6}]]"
puts "clock_power_typ_uw = [format %.3f [expr {$clock_typ * 1e6}]]"
puts "power_typ_uw = [format %.3f [expr {$total_typ * 1e6}]]"
