# wake.tcl: the channel does its job: wake-up, calibration, hits (figures wake.t_ready_us,
# wake.hit_15k, wake.false_hits).
#
# A command bench (signoff runs it once a corner with SIGNOFF_HEADER and SIGNOFF_NETLIST). It runs
# the whole channel on transistors with the calibration logic (rtl/cal_sar.sv under d_cosim) twice:
# Cd = 1 pF at Rg code 0 and Cd = 5 pF at code 7 (the slowest input to charge at wake-up), in two
# ngspice runs because d_cosim cannot restart within one. Each figure printed is the worse case.
#
# Each run starts from the sleep operating point (EN low, IREF off, CLK running at 100 MHz), EN rises
# at 0.1 us and IREF follows it. VTH comes from a replica front (bias, core, shifter; own supply and
# IREF, always on, same Cd and code) low-passed with tau = 1 us. The replica is static, so its
# low-passed AOUT is its operating point: a run of the replica alone finds it before each case,
# and the case's VTH is that level plus dVth: 0 during calibration,
# +1.6 mV (3000 e-) once READY rises. Pulses: 1.5 ke- at 2.1 us must not fire, 15 ke- at 2.3 us must.
# After the pulses have decayed (3.3 us) dVth ramps from -0.8 mV to +0.8 mV in 0.02 mV steps, one a
# cycle (0.05 LSB), to find the trip point that the calibration left: where the share of HIT-high
# cycles in the ramp crosses one half.
#
# Per-cycle counts: HIT and READY are sampled once a cycle, 5 ns after the latch's rising edge.
#   t_ready_us  READY's first high sample minus 0.1 us; 999 if READY never rises, or if the trip
#               point lies more than 0.3 mV (0.75 LSB) from balance, where a calibration on a settled
#               baseline leaves it (within half an LSB): READY then rose on an unsettled baseline.
#   false_hits  HIT-high cycles from READY + 2 cycles up to the 15 ke- pulse (the 1.5 ke- pulse
#               included); 999 if READY never rises or rises after the 15 ke- pulse.
#   hit_15k     1 only if HIT is 0 the cycle before the 15 ke- pulse and 1 within 3 cycles after, with
#               READY already high [R3].

set root [file normalize [file join [file dirname [info script]] ..]]
set dir $::env(SIGNOFF_DIR)
source [file join $root benches runlib.tcl]
logic_setup $root $dir wake

set t_en 100e-9
set t_small 2100e-9
set t_big 2300e-9
set t_ramp 3300e-9
set ramp_from -0.8e-3
set ramp_step 0.02e-3
set ramp_n 80
set t_stop [expr {$t_ramp + ($ramp_n + 1) * 10e-9}]
set trip_bound 0.3e-3

proc deck {name cd code vrep} {
    global root dir t_en t_small t_big t_ramp ramp_from ramp_step ramp_n t_stop
    # dVth during the ramp: one step a cycle, at the falling CLK edges (k x 10 ns)
    set pwl "0 0 [expr {$t_ramp - 1e-12}] 0"
    for {set k 0} {$k <= $ramp_n} {incr k} {
        set t [expr {$t_ramp + $k * 10e-9}]
        set v [expr {$ramp_from + $k * $ramp_step}]
        append pwl " $t $v [expr {$t + 9.9e-9}] $v"
    }
    set q1 [expr {1500 * 1.602177e-19 / 100e-12}]
    set q2 [expr {15000 * 1.602177e-19 / 100e-12}]
    set f [open [file join $dir $name.sp] w]
    puts $f "wake-up of the channel, Cd = ${cd}p, Rg code $code
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $root/blocks/core.spice
.include $root/blocks/channel.spice
.include $dir/logic.inc
Vdd vdd 0 {vdd}
Ven en 0 PWL(0 0 $t_en 0 [expr {$t_en + 100e-12}] {vdd})
Vcal cal_en 0 {vdd}
* IREF follows EN: 10 uA sunk out of iref while EN is high
Biref iref 0 I = 10u * v(en) / {vdd}
Vclk clk 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Vr0 rg0 0 [expr {$code & 1}]
Vr1 rg1 0 [expr {($code >> 1) & 1}]
Vr2 rg2 0 [expr {($code >> 2) & 1}]
Br0 rg0x 0 V = v(rg0) * {vdd}
Br1 rg1x 0 V = v(rg1) * {vdd}
Br2 rg2x 0 V = v(rg2) * {vdd}
Cd in 0 ${cd}p
Iin in 0 PWL(0 0 $t_small 0 [expr {$t_small + 10e-12}] $q1 [expr {$t_small + 90e-12}] $q1 [expr {$t_small + 100e-12}] 0 $t_big 0 [expr {$t_big + 10e-12}] $q2 [expr {$t_big + 90e-12}] $q2 [expr {$t_big + 100e-12}] 0)
X1 in aout hit vth clk pwr rst rg0x rg1x rg2x iref d0 d1 d2 d3 d4 d5 vdd 0 channel
Cmon aout 0 0.5p
* replica front (R9): its AOUT, low-passed, is the operating point of the replica alone
* (a separate run of bias, core and shifter on their own supply and IREF, always on)
Vlp vlp 0 $vrep
* VTH = low-passed replica + dVth (+1.6 mV once READY is high, until the ramp; then the ramp)
Vdv dv 0 PWL($pwl)
* (smooth functions of v(ready) and of a PWL gate, so the solver sees no step)
Vgt gt 0 PWL(0 1 [expr {$t_ramp - 1e-9}] 1 $t_ramp 0)
Bvth vth 0 V = v(vlp) + v(dv) + 1.6m * v(ready) / {vdd} * v(gt)
.control
set noaskquit
save v(hit) v(ready) v(rst) v(pwr) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(x1.vbp) v(x1.vbpre) v(aout) v(vth) v(dv)
tran 10n $t_stop 0 0.5n
linearize v(hit) v(ready) v(rst) v(pwr) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(x1.vbp) v(x1.vbpre) v(aout) v(vth) v(dv)
set wr_singlescale
set wr_vecnames
wrdata $dir/$name.dat v(hit) v(ready) v(rst) v(pwr) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(x1.vbp) v(x1.vbpre) v(aout) v(vth) v(dv)
.endc
.end"
    close $f
}

proc replica {name cd code} {
    global root dir
    set f [open [file join $dir $name.sp] w]
    puts $f "replica front of the wake bench, Cd = ${cd}p, Rg code $code
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $root/blocks/core.spice
Vddr vddr 0 {vdd}
Irefr irefr 0 10u
Vz z 0 0
Vr0 rg0 0 [expr {($code & 1) ? {{vdd}} : 0}]
Vr1 rg1 0 [expr {(($code >> 1) & 1) ? {{vdd}} : 0}]
Vr2 rg2 0 [expr {(($code >> 2) & 1) ? {{vdd}} : 0}]
Xrb irefr vddr slpr vbpr vblsr vbsfr vbprer vbdacr vddr 0 bias
Xrc inr csaoutr rg0 rg1 rg2 vbpr z slpr vddr 0 core
Xrs csaoutr aoutr vblsr vbsfr vddr 0 shifter
Cdr inr 0 ${cd}p
.control
op
print v(aoutr)
.endc
.end"
    close $f
    set text [ngspice_run $dir $name wake]
    if {![regexp -line {^v\(aoutr\) = (\S+)} $text -> v]} {
        puts stderr "wake: the replica's operating point failed in $name"; exit 1
    }
    return $v
}

proc run {name} {
    global dir
    ngspice_run $dir $name wake
    set f [open [file join $dir $name.dat]]; set lines [split [string trim [read $f]] \n]; close $f
    set head [lindex $lines 0]
    set rows {}
    foreach line [lrange $lines 1 end] { lappend rows $line }
    if {[llength $rows] < 300} { puts stderr "wake: $name.dat has [llength $rows] samples"; exit 1 }
    return [list $head $rows]
}

proc analyse {label cd code} {
    global dir t_en t_big t_ramp ramp_from ramp_step ramp_n trip_bound
    set vrep [replica ${label}_replica $cd $code]
    deck $label $cd $code $vrep
    lassign [run $label] head rows
    set vdd $::env(SIGNOFF_VDD)
    set half [expr {$vdd / 2.0}]
    # columns: time hit ready rst pwr d0..d5 vbp vbpre aout vth dv
    set t_ready -1; set t_rst -1; set k_ready -1
    set hit {}; set times {}
    set k 0
    foreach r $rows {
        lassign $r t h rdy rs pw d0 d1 d2 d3 d4 d5 vbp vbpre aout vth dv
        lappend times $t
        lappend hit [expr {$h > $half}]
        if {$t_rst < 0 && $t > $t_en + 20e-9 && $rs < $half} { set t_rst $t }
        if {$t_ready < 0 && $rdy > $half} { set t_ready $t; set k_ready $k
            set code_ready [expr {($d0>$half) + 2*($d1>$half) + 4*($d2>$half) + 8*($d3>$half) + 16*($d4>$half) + 32*($d5>$half)}] }
        incr k
    }
    set last [lindex $rows end]
    set vbp_end [lindex $last 11]; set vbpre_end [lindex $last 12]
    set t_vbp -1; set t_vbpre -1
    foreach r $rows {
        set t [lindex $r 0]
        if {$t < $t_en} continue
        if {$t_vbp < 0 && abs([lindex $r 11] - $vbp_end) < 1.5e-3} { set t_vbp $t }
        if {$t_vbp >= 0 && abs([lindex $r 11] - $vbp_end) >= 1.5e-3} { set t_vbp -1 }
        if {$t_vbpre < 0 && abs([lindex $r 12] - $vbpre_end) < 1.5e-3} { set t_vbpre $t }
        if {$t_vbpre >= 0 && abs([lindex $r 12] - $vbpre_end) >= 1.5e-3} { set t_vbpre -1 }
    }
    set k_big [expr {int(round($t_big / 10e-9))}]
    if {$t_ready < 0} {
        set t_ready_us 999; set false_hits 999; set hit_15k 0; set trip "none"
    } else {
        set t_ready_us [format %.3f [expr {($t_ready - $t_en) * 1e6}]]
        if {$k_ready + 2 > $k_big} {
            set false_hits 999
        } else {
            set false_hits 0
            for {set j [expr {$k_ready + 2}]} {$j <= $k_big} {incr j} { incr false_hits [lindex $hit $j] }
        }
        set before [lindex $hit $k_big]
        set after [expr {[lindex $hit $k_big+1] || [lindex $hit $k_big+2] || [lindex $hit $k_big+3]}]
        set hit_15k [expr {$k_ready < $k_big && !$before && $after ? 1 : 0}]
        # trip point: dVth where HIT's share of the ramp's cycles crosses one half. Ramp step j
        # (j = 0..ramp_n) is applied in cycle k_ramp + j and sampled one cycle later; with a clean
        # comparator HIT is 1 below the trip point and 0 above it, so the count of HIT = 1 cycles
        # places it to one step; decisions near balance that flip count as half on either side.
        set k_ramp [expr {int(round($t_ramp / 10e-9))}]
        set ones 0
        for {set j 0} {$j <= $ramp_n} {incr j} { incr ones [lindex $hit [expr {$k_ramp + $j + 1}]] }
        if {$ones == 0 || $ones == $ramp_n + 1} {
            set trip "outside"
            set t_ready_us 999
        } else {
            set trip [expr {$ramp_from + ($ones - 0.5) * $ramp_step}]
            if {abs($trip) > $trip_bound} { set t_ready_us 999 }
            set trip [format %.3f [expr {$trip * 1e3}]]
        }
    }
    puts "case Cd ${cd}p code $code: EN 0.100 us; vbp line within 1.5 mV (1% of its current) at [format %.3f [expr {$t_vbp*1e6}]] us; constant-gm line vbpre within 1.5 mV at [format %.3f [expr {$t_vbpre*1e6}]] us; reset released [format %.3f [expr {$t_rst*1e6}]] us (coarse searches start); READY [expr {$t_ready < 0 ? {never} : [format %.3f [expr {$t_ready*1e6}]]}] us, code [expr {$t_ready < 0 ? {-} : $code_ready}]; trip point $trip mV from balance; 15 ke- at 2.300 us: hit_15k $hit_15k; false hits $false_hits; t_ready $t_ready_us us[expr {[llength [lsearch -all -glob $::retried "$label *"]] ? "; run again after a solver stall: [join [lsearch -all -inline -glob $::retried "$label *"] {, }]" : {}}]"
    return [list $t_ready_us $hit_15k $false_hits]
}

set r1 [analyse wake_1p 1 0]
set r5 [analyse wake_5p 5 7]
set t_ready_us [tcl::mathfunc::max [lindex $r1 0] [lindex $r5 0]]
set hit_15k [tcl::mathfunc::min [lindex $r1 1] [lindex $r5 1]]
set false_hits [tcl::mathfunc::max [lindex $r1 2] [lindex $r5 2]]
puts "t_ready_us = $t_ready_us"
puts "hit_15k = $hit_15k"
puts "false_hits = $false_hits"
