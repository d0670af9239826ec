# ---------------------------------------------------------------------------
# wake.tcl  Wake-up, calibration and hits of the whole channel
# ---------------------------------------------------------------------------
# Figures: t_ready_us, hit_15k, false_hits, bias_started, bias_line_us, tail_mv (each the worse
# of two cases).

set root [file normalize [file join [file dirname [info script]] ..]]
set dir $::env(SIGNOFF_DIR)
source [file join $root benches runlib.tcl]
logic_setup $root $dir wake

# ---------------------------------------------------------------------------
# Timeline and bounds
# ---------------------------------------------------------------------------
# The trip ramp comes right after READY's window, and the two pulses after it: the baseline then
# needs no recovery from the 15 ke- pulse before the ramp, and each case ends 50 ns after it.
# The logic's own bound puts READY at most 155 cycles after EN (reset 70, settling 44, search 6,
# vote 32, synchroniser 3), at 1.65 us; the window ends 50 ns later.
set t_en       100e-9
set t_settled  1690e-9
set t_ramp     1700e-9
set ramp_from  -0.7e-3
set ramp_step  0.04e-3
set ramp_n     35
set t_ramp_end [expr {$t_ramp + ($ramp_n + 1) * 10e-9}]
set t_small    2120e-9
set t_big      2250e-9
set t_stop     [expr {$t_big + 50e-9}]
set vote_time  320e-9
set t_tail     200e-9
set drift_max  0.1e-3
set trip_max   0.55e-3
set stdcells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Probes of the bias lines: a mismatch-free copy of each line's unit, drain held at a fixed level,
# on the line's node inside the channel, beside the line's own users.
#        line   device         w      l     ng  drain
set probes {
    vbp    sg13_lv_pmos   4u     0.5u  1   0.6
    vbls   sg13_lv_pmos   10u    4u    1   0.6
    vbsf   sg13_lv_pmos   2.5u   1u    1   0.6
    vbpre  sg13_lv_pmos   12u    0.5u  3   0.6
    vbdac  sg13_lv_pmos   0.15u  4u    1   0.6
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
proc core_include {} {
    global root
    set cells [slurp $::env(SIGNOFF_NETLIST)]
    if {[regexp -nocase -line {^\s*\.subckt\s+core\s} $cells]} { return "" }
    return ".include $root/blocks/core.spice"
}

proc deck {name cd code vrep} {
    global root dir t_en t_small t_big t_ramp t_ramp_end ramp_from ramp_step ramp_n t_stop probes stdcells
    set pwl "0 0 [expr {$t_ramp - 1e-12}] 0"
    for {set k 0} {$k <= $ramp_n} {incr k} {
        set t [expr {$t_ramp + $k * 10e-9}]
        set v [expr {$ramp_from + $k * $ramp_step}]
        append pwl " $t $v [expr {$t + 9.9e-9}] $v"
    }
    append pwl " $t_ramp_end 0"
    set q1 [expr {1500 * 1.602177e-19 / 100e-12}]
    set q2 [expr {15000 * 1.602177e-19 / 100e-12}]
    set probe_lines ""
    set saves "v(hit) v(ready) v(rst) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(aout) v(vth)"
    foreach {line dev w l ng drain} $probes {
        append probe_lines "Xp_$line pd_$line x1.$line [expr {[string match *pmos $dev] ? {vdd vdd} : {0 0}}] $dev w=$w l=$l ng=$ng mm_ok=0\n"
        append probe_lines "Vp_$line pd_$line 0 $drain\n"
        append saves " i(Vp_$line)"
    }
    # EN last, for the plots (scripts/plot.tcl): the columns above keep their places
    append saves " v(en)"
    set f [open [file join $dir $name.sp] w]
    puts $f "wake-up of the channel, Cd = ${cd}p, Rg code $code
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
[core_include]
.include $root/blocks/channel.spice
.include $stdcells
.include $dir/logic.inc
.include $root/benches/drivers.inc
Vdd vdd 0 {vdd}

* bench inputs: EN, IREF following EN, CLK, the Rg code
Ven     en 0 PWL(0 0 $t_en 0 [expr {$t_en + 100e-12}] {vdd})
Vcal    cal_en 0 {vdd}
Biref   iref 0 I = 10u * v(en) / {vdd}
Vclk    clk_src 0 PULSE(0 {vdd} 5n 80p 80p 4.92n 10n)
Vr0     rg0_src 0 [expr {($code & 1) ? {{vdd}} : 0}]
Vr1     rg1_src 0 [expr {(($code >> 1) & 1) ? {{vdd}} : 0}]
Vr2     rg2_src 0 [expr {(($code >> 2) & 1) ? {{vdd}} : 0}]

* pixel and pulses
Cd      in 0 ${cd}p
Iin     in 0 PWL(0 0 $t_small 0 [expr {$t_small + 10e-12}] $q1 [expr {$t_small + 90e-12}] $q1 [expr {$t_small + 100e-12}] 0 $t_big 0 [expr {$t_big + 10e-12}] $q2 [expr {$t_big + 90e-12}] $q2 [expr {$t_big + 100e-12}] 0)

X1 in aout hit vth clk pwr rst rg0 rg1 rg2 iref d0 d1 d2 d3 d4 d5 vdd 0 channel
Cmon    aout 0 0.5p

* bias line probes
$probe_lines
* VTH: the replica's low-passed level, +1.6 mV once READY is high, the ramp in place of the
* 1.6 mV, then +1.6 mV again for the pulses. Smooth functions of v(ready) and of a PWL gate, so
* the solver sees no step.
Vlp     vlp 0 $vrep
Vdv     dv 0 PWL($pwl)
Vgt     gt 0 PWL(0 1 [expr {$t_ramp - 1e-9}] 1 $t_ramp 0 $t_ramp_end 0 [expr {$t_ramp_end + 1e-9}] 1)
Bvth    vth_src 0 V = v(vlp) + v(dv) + 1.6m * v(ready) / {vdd} * v(gt)
.control
set noaskquit
save $saves
tran 10n $t_stop 0 0.5n
linearize $saves
set wr_singlescale
set wr_vecnames
wrdata $dir/$name.dat $saves
.endc
.end"
    close $f
}

# The replica front: bias, core and shifter on their own supply and IREF, always on; its AOUT,
# low-passed with tau = 1 us, is its operating point.
proc replica {name cd code} {
    global root dir
    set f [open [file join $dir $name.sp] w]
    puts $f "replica front of the wake bench, Cd = ${cd}p, Rg code $code
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
[core_include]
Vddr  vddr 0 {vdd}
Irefr irefr 0 10u
Vz    z 0 0
Vr0   rg0 0 [expr {($code & 1) ? {{vdd}} : 0}]
Vr1   rg1 0 [expr {(($code >> 1) & 1) ? {{vdd}} : 0}]
Vr2   rg2 0 [expr {(($code >> 2) & 1) ? {{vdd}} : 0}]
Xrb   irefr vddr slpr vbpr vblsr vbsfr vbprer vbdacr vddr 0 bias
Xrc   inr csaoutr rg0 rg1 rg2 vbpr z slpr vddr 0 core
Xrs   csaoutr aoutr vblsr vbsfr z slpr vddr 0 shifter
Cdr   inr 0 ${cd}p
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
    set rows [lrange $lines 1 end]
    if {[llength $rows] < int($::t_stop / 10e-9) - 5} { puts stderr "wake: $name.dat has [llength $rows] samples"; exit 1 }
    return $rows
}

# ---------------------------------------------------------------------------
# Analysis of one case
# ---------------------------------------------------------------------------
# Per-cycle counts: HIT and READY are read once a cycle, 5 ns after the latch's rising edge.
# t_ready is 999 if READY never rises, if the baseline moved by more than drift_max between the
# vote and t_settled (READY came on a moving baseline), or if the trip point that the calibration
# left lies more than trip_max from balance (1 LSB at the window's top, 0.45 mV, plus drift_max:
# without noise the vote resolves no finer than 1 LSB).
proc analyse {label cd code} {
    global dir t_en t_big t_settled t_ramp t_ramp_end ramp_from ramp_step ramp_n vote_time drift_max trip_max probes t_tail
    set vrep [replica ${label}_replica $cd $code]
    deck $label $cd $code $vrep
    set rows [run $label]
    set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set lines {}
    foreach {line dev w l ng drain} $probes { lappend lines $line }

    # columns: time hit ready rst d0..d5 aout vth (0-11), then one probe current a line
    set t_ready -1; set t_rst -1; set k_ready -1; set code_ready -; set t_sync -1
    set hit {}
    set k 0
    foreach r $rows {
        lassign $r t h rdy rs d0 d1 d2 d3 d4 d5
        lappend hit [expr {$h > $half}]
        # the synchroniser's end: the reset's first code (0 or 63) in place of code 32
        if {$t_sync < 0 && $t > $t_en && !($d5 > $half && $d4 < $half)} { set t_sync $t }
        if {$t_rst < 0 && $t > $t_en + 20e-9 && $rs < $half} { set t_rst $t }
        if {$t_ready < 0 && $rdy > $half} {
            set t_ready $t; set k_ready $k
            set code_ready [expr {($d0>$half) + 2*($d1>$half) + 4*($d2>$half) + 8*($d3>$half) + 16*($d4>$half) + 32*($d5>$half)}]
        }
        incr k
    }

    # bias lines: the time after which each unit current stays within 1 % of its value at t_settled
    set k_final [expr {int(round($t_settled / 10e-9))}]
    set started 1
    set slowest 0.0
    set line_times {}
    set idx 12
    foreach line $lines {
        set final [lindex $rows $k_final $idx]
        set t_in -1
        foreach r $rows {
            set t [lindex $r 0]
            if {$t < $t_en || $t > $t_settled} continue
            set ok [expr {abs([lindex $r $idx] - $final) <= 0.01 * abs($final)}]
            if {$ok && $t_in < 0} { set t_in $t }
            if {!$ok} { set t_in -1 }
        }
        incr idx
        if {$t_in < 0 || $t_rst < 0 || $t_in >= $t_rst} { set started 0 }
        set slowest [expr {$t_in < 0 ? 999.0 : max($slowest, ($t_in - $t_en) * 1e6)}]
        lappend line_times "$line [expr {$t_in < 0 ? {never} : [format %.3f [expr {($t_in - $t_en) * 1e6}]]}]"
    }

    # the release's tail: AOUT t_tail after RST falls against AOUT at t_settled
    set k_settled [expr {int(round($t_settled / 10e-9))}]
    if {$t_rst < 0} {
        set tail 999.0
    } else {
        set k_tail [expr {int(round(($t_rst + $t_tail) / 10e-9))}]
        set tail [expr {abs([lindex $rows $k_tail 10] - [lindex $rows $k_settled 10]) * 1e3}]
    }

    set k_big [expr {int(round($t_big / 10e-9))}]
    set k_ramp [expr {int(round($t_ramp / 10e-9))}]
    set k_after [expr {int(round($t_ramp_end / 10e-9)) + 2}]
    set drift none; set trip none
    if {$t_ready < 0} {
        set t_ready_us 999; set false_hits 999; set hit_15k 0
    } else {
        set t_ready_us [format %.3f [expr {($t_ready - $t_en) * 1e6}]]
        # false hits: READY to the ramp, and the ramp's end to the 15 ke- pulse (the 1.5 ke- one
        # included); the ramp moves VTH on purpose
        if {$k_ready + 2 > $k_ramp} {
            set false_hits 999
        } else {
            set false_hits 0
            for {set j [expr {$k_ready + 2}]} {$j <= $k_ramp} {incr j} { incr false_hits [lindex $hit $j] }
            for {set j $k_after} {$j <= $k_big} {incr j} { incr false_hits [lindex $hit $j] }
        }
        set before [lindex $hit $k_big]
        set after [expr {[lindex $hit $k_big+1] || [lindex $hit $k_big+2] || [lindex $hit $k_big+3]}]
        set hit_15k [expr {$k_ready < $k_big && !$before && $after ? 1 : 0}]

        # baseline: AOUT over the vote (the 32 cycles before READY) against AOUT at t_settled
        set k_vote [expr {$k_ready - int(round($vote_time / 10e-9))}]
        set sum 0.0; set n 0
        for {set j $k_vote} {$j < $k_ready} {incr j} {
            set sum [expr {$sum + [lindex $rows $j 10]}]; incr n
        }
        set drift [expr {$sum / $n - [lindex $rows $k_settled 10]}]
        if {abs($drift) > $drift_max} { set t_ready_us 999 }
        set drift [format %.3f [expr {$drift * 1e3}]]

        # trip point: dVth where HIT's share of the ramp's cycles crosses one half; ramp step j is
        # applied in cycle k_ramp + j and read one cycle later
        set ones 0
        for {set j 0} {$j <= $ramp_n} {incr j} { incr ones [lindex $hit [expr {$k_ramp + $j + 1}]] }
        if {$ones == 0 || $ones == $ramp_n + 1} {
            set trip outside
            set t_ready_us 999
        } else {
            set trip [expr {$ramp_from + ($ones - 0.5) * $ramp_step}]
            if {abs($trip) > $trip_max} { set t_ready_us 999 }
            set trip [format %.3f [expr {$trip * 1e3}]]
        }
    }
    set retried [lsearch -all -inline -glob $::retried "$label *"]
    puts "case Cd ${cd}p code $code: EN 0.100 us; synchroniser [expr {$t_sync < 0 ? {never} : [format %.0f [expr {($t_sync - $t_en) * 1e9}]]}] ns; bias lines within 1 % (us after EN): [join $line_times {, }]; reset released [format %.3f [expr {$t_rst * 1e6}]] us, tail [format %.3f $tail] mV 200 ns later; READY [expr {$t_ready < 0 ? {never} : [format %.3f [expr {$t_ready * 1e6}]]}] us, code $code_ready; baseline drift after the vote $drift mV; trip point $trip mV from balance; hit_15k $hit_15k; false hits $false_hits; t_ready $t_ready_us us[expr {[llength $retried] ? "; run again after a solver stall: [join $retried {, }]" : {}}]"
    return [list $t_ready_us $hit_15k $false_hits $started $slowest $tail]
}

set r1 [analyse wake_1p 1 0]
set r5 [analyse wake_5p 5 7]
puts "t_ready_us = [tcl::mathfunc::max [lindex $r1 0] [lindex $r5 0]]"
puts "hit_15k = [tcl::mathfunc::min [lindex $r1 1] [lindex $r5 1]]"
puts "false_hits = [tcl::mathfunc::max [lindex $r1 2] [lindex $r5 2]]"
puts "bias_started = [tcl::mathfunc::min [lindex $r1 3] [lindex $r5 3]]"
puts "bias_line_us = [format %.3f [tcl::mathfunc::max [lindex $r1 4] [lindex $r5 4]]]"
puts "tail_mv = [format %.4f [tcl::mathfunc::max [lindex $r1 5] [lindex $r5 5]]]"
