# ---------------------------------------------------------------------------
# threshold.tcl  Threshold before and after calibration, one sample
# ---------------------------------------------------------------------------
# Figures: thr_raw_e, thr_cal_e, raw_offset_mv, replica_offset_mv, cal_error_lsb, lsb_mv,
# iterations, cpu_s.

set root [file normalize [file join [file dirname [info script]] ..]]
set dir $::env(SIGNOFF_DIR)
source [file join $root benches runlib.tcl]
source [file join $root benches thresholdlib.tcl]
logic_setup $root $dir threshold
cd $dir
set start [clock milliseconds]
set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

proc ngspice {name} { return [ngspice_run $::dir $name threshold] }
proc value {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> v] || ![string is double -strict $v]} {
        puts stderr "threshold: no value for $name"; exit 1
    }
    return $v
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
# The channel's blocks all draw mismatch. The replica front is one circuit per chip, whose VTH is
# set once per chip, so it is drawn from a mismatch-free copy; a sampled replica beside it gives
# the offset that it would add. Both runs place the channel's blocks first and in the same order,
# so they draw the same mismatch (run 2 checks AOUT against run 1).
# The core is simulated from its schematic with estimated wire loads: the extracted netlist
# merges parallel fingers into one instance (M=n), which draws one mismatch for a whole group
# where the schematic draws one a device (S1 is eight devices for that reason).
set cells [slurp $::env(SIGNOFF_NETLIST)]
append cells \n [core_schematic $root]
set f [open [file join $dir cells_all.spice] w]
puts $f $cells
puts $f [nomismatch $cells]
close $f

if {[catch {latch_pair $cells} pair]} { puts stderr "threshold: $pair"; exit 1 }

set channel "Xbias iref vdd slp vbp vbls vbsf vbpre vbdac vdd 0 bias
Xcore in csaout rg0 rg1 rg2 vbp rst slp vdd 0 core_sch
Xshf  csaout aout vbls vbsf rst slp vdd 0 shifter
Xdisc aout vth clk pwr op on hit vbpre vdd 0 disc
Xdac  d0 d1 d2 d3 d4 d5 op on vbdac vdd 0 dac
Cd    in 0 1p
Cmon  aout 0 0.5p"

set replica "Vddr  vddr 0 {vdd}
Irefr irefr 0 10u
Xrb   irefr vddr slpr vbpr vblsr vbsfr vbprer vbdacr vddr 0 bias_nm
Xrc   inr csaoutr 0 0 0 vbpr 0 slpr vddr 0 core_sch_nm
Xrs   csaoutr aoutr vblsr vbsfr 0 slpr vddr 0 shifter_nm
Cdr   inr 0 1p"


# ---------------------------------------------------------------------------
# Stimuli
# ---------------------------------------------------------------------------
# DAC at code 32; CLK low until a run alters it; VTH from Vvth, a run's replica level
set drivers [slurp [file join $root benches drivers.inc]]
set stimuli ".include $root/benches/drivers.inc
Vclk  clk_src 0 DC 0 PULSE(0 {vdd} 1 80p 80p 10n 20n)
Vpwr  pwr_src 0 {vdd}
Vrst  rst_src 0 0
Vr0   rg0_src 0 0
Vr1   rg1_src 0 0
Vr2   rg2_src 0 0
Vc0   d0_src 0 0
Vc1   d1_src 0 0
Vc2   d2_src 0 0
Vc3   d3_src 0 0
Vc4   d4_src 0 0
Vc5   d5_src 0 {vdd}
Vdvs  vx 0 0"

# ---------------------------------------------------------------------------
# Run 1: operating point, the other runs' starting guess
# ---------------------------------------------------------------------------
# Without a guess, each operating point of the channel takes hundreds of iterations of gmin
# stepping, and the other runs have some twenty, so run 1 writes its node voltages as .nodeset
# lines for them. A nodeset only starts the iteration: the solution is still the circuit's own.
proc static_deck {title level guess control} {
    global dir root stdcells channel replica pair stimuli
    return "threshold, $title
.include $::env(SIGNOFF_HEADER)
.include $dir/cells_all.spice
.include $stdcells
Vdd vdd 0 {vdd}
Iref iref 0 10u
$channel
Iin in 0 DC 0 AC 1
$replica

* replica with mismatch, for replica_offset_mv
Vdds  vdds 0 {vdd}
Irefs irefs 0 10u
Xsb   irefs vdds slps vbps vblss vbsfs vbpres vbdacs vdds 0 bias
Xsc   ins csaouts 0 0 0 vbps 0 slps vdds 0 core_sch
Xss   csaouts aouts vblss vbsfs 0 slps vdds 0 shifter
Cds   ins 0 1p

* comparator alone, without mismatch, for its own noise
[comparator_alone $pair $level vbpre vbdac disc_nm dac_nm]

$stimuli
* VTH = the replica's AOUT + Vdvs (swept for the balance points)
Evth  vth_src vx aoutr 0 1
$guess
.control
set noaskquit
$control
rusage all
.endc
.end"
}

set f [open [file join $dir start.sp] w]
puts $f [static_deck "run 1: operating point" 0.3 "" "op
print all > $dir/start_op.txt
let v_aout = v(aout)
print v_aout"]
close $f
set t0 [ngspice start]
set v_aout0 [value $t0 v_aout]
set op0 [slurp [file join $dir start_op.txt]]

# ---------------------------------------------------------------------------
# Run 2: noise
# ---------------------------------------------------------------------------
if {[catch {thresholdlib::nodesets $op0} guess]} { puts stderr "threshold: run 1: $guess"; exit 1 }
set f [open [file join $dir static.sp] w]
puts $f [static_deck "run 2: noise at AOUT and of the comparator" $v_aout0 $guess "op
let v_csaout = v(csaout)
let v_aout = v(aout)
let v_rep = v(aoutr)
let replica_offset_mv = (v(aouts) - v(aoutr))*1e3
print v_csaout v_aout v_rep replica_offset_mv
save all
[aout_noise]
* the comparator alone
[comparator_noise]"]
close $f
set t1 [ngspice static]
foreach name {v_csaout v_aout v_rep replica_offset_mv slow_corner_hz sig_slow_v sig_fast_v gain_pre cmp_out_v latch_in_v} {
    set r1($name) [value $t1 $name]
}
if {abs($r1(v_aout) - $v_aout0) > 20e-6} {
    puts stderr "threshold: run 2's AOUT ($r1(v_aout) V) differs from run 1's ($v_aout0 V): the runs did not draw the same mismatch"
    exit 1
}

# ---------------------------------------------------------------------------
# Run 3: LSB and range, charge gain, balance at code 32
# ---------------------------------------------------------------------------
# The channel alone, VTH at the replica's level from run 2 + Vdvs. The balance at code 32 (the
# preamplifier's drains equal) starts the calibrated servo; the latch's offset and the
# comparator's kickback are left to the servo.
set balance_sweeps ""
foreach code {0 24 32 40 63} {
    for {set b 0} {$b < 6} {incr b} {
        append balance_sweeps "alter Vc$b dc = [expr {($code >> $b) & 1 ? $::env(SIGNOFF_VDD) : 0}]\n"
    }
    append balance_sweeps "dc Vdvs -0.04 0.04 0.008\nlet dd = v(xdisc.lp) - v(xdisc.ln)\nmeas dc bal$code when dd=0\nset b$code = \$&bal$code\n"
}

set top "Vdd vdd 0 {vdd}
Iref iref 0 10u
$channel
Iin in 0 DC 0 PULSE(0 24.03u 5n 10p 10p 90p 1)
$stimuli
Vvth  vth_src vx $r1(v_rep)"
if {[catch {thresholdlib::nodesets $op0 [thresholdlib::scope "$top\n$drivers"]} guess]} {
    puts stderr "threshold: run 1: $guess"; exit 1
}
set f [open [file join $dir raw.sp] w]
puts $f "threshold, run 3: LSB and range, charge gain, balance at code 32
.include $::env(SIGNOFF_HEADER)
.include $dir/cells_all.spice
.include $stdcells
$top
$guess
.control
set noaskquit
op
let v_aout = v(aout)
print v_aout
* balance points: VTH swept about the replica's level at each code, balance where the
* preamplifier's drains are equal
$balance_sweeps
let lsb_mv = (\$b40 - \$b24)/16*1e3
let range_lo_mv = (\$b32 - \$b0)*1e3
let range_hi_mv = (\$b63 - \$b32)*1e3
let bal32_rel_mv = \$b32*1e3
print lsb_mv range_lo_mv range_hi_mv bal32_rel_mv
alter Vc0 dc = 0
alter Vc1 dc = 0
alter Vc2 dc = 0
alter Vc3 dc = 0
alter Vc4 dc = 0
alter Vc5 dc = $::env(SIGNOFF_VDD)
save v(aout)
tran 20p 40n 0 100p
meas tran a0 find v(aout) at=4.9n
meas tran ap max v(aout) from=5n to=40n
let gq_mv_per_ke = (ap - a0)*1e3/15
print gq_mv_per_ke
* test charge off; reset on, the state in which run 4 starts (its check of the same mismatch)
alter @iin\[pulse\] = \[ 0 0 5n 10p 10p 90p 1 \]
alter Vrst dc = $::env(SIGNOFF_VDD)
op
let v_aout_rst = v(aout)
print v_aout_rst
rusage all
.endc
.end"
close $f
set t2 [ngspice raw]
foreach name {v_aout lsb_mv range_lo_mv range_hi_mv bal32_rel_mv gq_mv_per_ke v_aout_rst} {
    set r1($name) [value $t2 $name]
}
if {abs($r1(v_aout) - $v_aout0) > 20e-6} {
    puts stderr "threshold: run 3's AOUT ($r1(v_aout) V) differs from run 1's ($v_aout0 V): the runs did not draw the same mismatch"
    exit 1
}

# ---------------------------------------------------------------------------
# Run 4: calibration with noise, calibrated trip point
# ---------------------------------------------------------------------------
# a. logic EN high from the start: the channel starts at its operating point with the reset on,
#    and the logic runs its whole wake-up: reset, settling, search and vote, with noise on VTH
#    (the comparator sees AOUT - VTH): the fast part and the comparator's own noise new each
#    cycle, the slow part (Rf's, a Lorentzian with run 2's corner) as held values through an RC
#    of its time constant.
# b. READY: noise off; from 25 ns after it, a noise-free successive-approximation servo on dVth
#    (steps halved each cycle from 1.6 mV to 12.5 uV), from the balance at code 32 moved one LSB a
#    code to the calibrated code. The raw trip point is the calibrated one moved back alike: the
#    DAC's integral nonlinearity at the final code, a few tenths of an LSB, stays in it.
set r1(sig_cmp_v) [expr {hypot($r1(cmp_out_v), $r1(latch_in_v)) / $r1(gain_pre)}]
set tau [expr {1.0 / (2 * 3.14159265 * $r1(slow_corner_hz))}]
set a [expr {exp(-10e-9 / $tau)}]
set sig_slow_in [expr {$r1(sig_slow_v) * sqrt((1 + $a) / (1 - $a))}]
set sig_dec [expr {sqrt($r1(sig_fast_v)**2 + $r1(sig_cmp_v)**2)}]

# servo steps: current into 1 pF a step, between two decisions. READY comes just after a
# falling CLK edge, so the rising edges fall at 4.5 ns + 10 ns k after it; each step's current
# flows from 26 to 34 ns + 10 ns k (7 ns in all with its ramps) and is zero for 2 ns about the
# next decision. A current that still changed 0.5 ns after a near-balanced decision, inside the
# latch's regeneration, stalled two samples at tt ("timestep too small").
set servo_steps 8
set servo_first 1.6e-3
set servo_pwl "0, 0"
for {set k 0} {$k < $servo_steps} {incr k} {
    set i [expr {$servo_first / (1 << $k) * 1e-12 / 7e-9}]
    append servo_pwl ", [expr {26 + 10 * $k}]n, 0, [expr {27 + 10 * $k}]n, $i, [expr {33 + 10 * $k}]n, $i, [expr {34 + 10 * $k}]n, 0"
}
set t_trip [expr {(38 + 10 * ($servo_steps - 1)) * 1e-9}]

set top "Vdd vdd 0 {vdd}
Iref iref 0 10u
$channel
Vclk  clk_src 0 PULSE(0 {vdd} 5n 80p 80p 4.92n 10n)
Vr0   rg0_src 0 0
Vr1   rg1_src 0 0
Vr2   rg2_src 0 0
Ven   en 0 {vdd}
Vcal  cal_en 0 {vdd}"
if {[catch {thresholdlib::nodesets $op0 [thresholdlib::scope "$top\n$drivers"]} guess]} {
    puts stderr "threshold: run 1: $guess"; exit 1
}
set f [open [file join $dir cal.sp] w]
puts $f "threshold, run 4: calibration, calibrated trip point
.include $::env(SIGNOFF_HEADER)
.include $dir/cells_all.spice
.include $stdcells
.include $dir/logic.inc
$top
.include $root/benches/drivers.inc
$guess

* time since READY
Btr   0 tr I = v(ready) / {vdd}
Ctr   tr 0 1
Rtr   tr 0 1e15

* servo after READY
Bs2   0 vs2 I = pwl(v(tr), $servo_pwl) * (2 * v(hit) / {vdd} - 1)
Cs2   vs2 0 1p
Rs2   vs2 0 1e9

* Each trrandom source holds a value for 10 ns and reaches VTH through an RC of 0.3 ns, since a
* raw step stalls the solver. New values come 2.5 ns after the falling CLK edge: on the edge
* itself, where the clock source has a corner too, each step restarted the solver at
* femtosecond steps.
Vnfr  nfr 0 DC 0 TRRANDOM(2 10n 2.5n $sig_dec 0)
Rnf   nfr nf 1k
Cnf   nf 0 0.3p
Vnsr  nsr 0 DC 0 TRRANDOM(2 10n 2.5n $sig_slow_in 0)
Rns   nsr ns 100k
Cns   ns 0 [expr {$tau / 1e5}]

* the servo works about the balance at code 32 moved one LSB a code to the calibrated code
Bcs   cs2 0 V = [expr {$r1(bal32_rel_mv) * 1e-3}] + ((v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)) / {vdd} - 32) * $r1(lsb_mv) * 1e-3
Bvth  vth_src 0 V = $r1(v_rep) + (v(nf) + v(ns)) * (1 - v(ready) / {vdd}) + (v(vs2) + v(cs2)) * v(ready) / {vdd}
.control
set noaskquit
save v(aout) v(vs2) v(cs2) v(ready) v(tr) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
stop when v(tr) > [expr {$t_trip + 2e-9}]
tran 10n 5u 0 0.5n
meas tran v_aout2 find v(aout) at=0
meas tran t_rdy when v(ready)=0.5 rise=1
let vs2t = v(vs2) + v(cs2)
let tend = t_rdy + $t_trip
meas tran trip_cal find vs2t at=\$&tend
meas tran b0 find v(d0) at=\$&tend
meas tran b1 find v(d1) at=\$&tend
meas tran b2 find v(d2) at=\$&tend
meas tran b3 find v(d3) at=\$&tend
meas tran b4 find v(d4) at=\$&tend
meas tran b5 find v(d5) at=\$&tend
let code = (b0 gt 0.5) + 2*(b1 gt 0.5) + 4*(b2 gt 0.5) + 8*(b3 gt 0.5) + 16*(b4 gt 0.5) + 32*(b5 gt 0.5)
let trip_cal_mv = trip_cal*1e3
let t_ready_us = t_rdy*1e6
print trip_cal_mv code t_ready_us
rusage all
.endc
.end"
close $f
set t3 [ngspice cal]

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
set v_aout2 [value $t3 v_aout2]
if {abs($v_aout2 - $r1(v_aout_rst)) > 20e-6} {
    puts stderr "threshold: run 4's AOUT ($v_aout2 V) differs from run 3's with the reset on ($r1(v_aout_rst) V): the runs did not draw the same mismatch"
    exit 1
}
set trip_cal [value $t3 trip_cal_mv]
set code [expr {int([value $t3 code])}]
set t_ready [value $t3 t_ready_us]
set cal_start [expr {$r1(bal32_rel_mv) + ($code - 32) * $r1(lsb_mv)}]
set trip_raw [expr {$trip_cal - ($code - 32) * $r1(lsb_mv)}]
if {abs($trip_cal - $cal_start) > 3.0} {
    puts stderr "threshold: the calibrated servo ended at its reach ([format %.3f $trip_cal] mV against a start of [format %.3f $cal_start] mV)"; exit 1
}
set secs [expr {([clock milliseconds] - $start) / 1000.0}]

# Cost: ngspice's Newton iterations and analysis time, all runs and any stalled attempt. Not the
# transient iterations: a transient that stops early has them counted twice, and they leave out
# the operating points. A failed operating point that ngspice replaced by a transient one fails
# the bench.
# Stalled attempts that stopped before their rusage line add nothing.
set iterations 0
set cpu 0.0
foreach name {start static raw cal} {
    set text [slurp [file join $dir $name.log]]
    if {[regexp -line {^.*Transient op.*$} $text line]} {
        puts stderr "threshold: $name.log: '[string trim $line]': an operating point failed"; exit 1
    }
    set logs [lsort [glob -nocomplain -directory $dir ${name}_stall*.log]]
    lappend logs [file join $dir $name.log]
    foreach log $logs {
        set text [slurp $log]
        if {[string match *_stall* $log] && ![regexp -line {^Total iterations = } $text]} continue
        if {[catch {
            set iterations [expr {$iterations + [thresholdlib::count $text {Total iterations}]}]
            set cpu [expr {$cpu + [thresholdlib::seconds $text {Total analysis time (seconds)}]}]
        } err]} {
            puts stderr "threshold: [file tail $log]: $err"; exit 1
        }
    }
}
set gq $r1(gq_mv_per_ke)
set thr_raw [expr {(1.6 - $trip_raw) / $gq * 1000.0}]
set thr_cal [expr {(1.6 - $trip_cal) / $gq * 1000.0}]
set err_lsb [expr {$trip_cal / $r1(lsb_mv)}]
puts [format "sample seed %s at %s: CSAOUT %.4f V, AOUT %.4f V, replica %.4f V; G_q %.4f mV/ke-; LSB %.4f mV, range -%.2f / +%.2f mV; noise at AOUT: slow %.1f uV (corner %.2f MHz), fast %.1f uV, comparator %.1f uV rms; raw offset %.3f mV (balance %.3f mV), replica offset %.3f mV; calibrated trip %.3f mV (%.2f LSB) at code %d; READY %.3f us after the logic's EN; %d iterations, %.0f s of analysis, %.0f s in all (one thread)%s" \
    $::env(SIGNOFF_SEED) $::env(SIGNOFF_CORNER) $r1(v_csaout) $r1(v_aout) $r1(v_rep) $gq $r1(lsb_mv) \
    $r1(range_lo_mv) $r1(range_hi_mv) [expr {$r1(sig_slow_v) * 1e6}] [expr {$r1(slow_corner_hz) / 1e6}] \
    [expr {$r1(sig_fast_v) * 1e6}] [expr {$r1(sig_cmp_v) * 1e6}] $trip_raw $r1(bal32_rel_mv) \
    $r1(replica_offset_mv) $trip_cal $err_lsb $code $t_ready $iterations $cpu $secs \
    [expr {[llength $::retried] ? "; run again after a solver stall: [join $::retried {, }]" : ""}]]
puts "lsb_mv = $r1(lsb_mv)"
puts "iterations = $iterations"
puts "cpu_s = [format %.1f $cpu]"
puts "raw_offset_mv = [format %.4f $trip_raw]"
puts "replica_offset_mv = [format %.4f $r1(replica_offset_mv)]"
puts "cal_error_lsb = [format %.3f $err_lsb]"
puts "thr_raw_e = [format %.1f $thr_raw]"
puts "thr_cal_e = [format %.1f $thr_cal]"
