# threshold.tcl: threshold dispersion before and after calibration (figures threshold.thr_raw_e and
# threshold.thr_cal_e, once each per sample).
#
# A command bench: signoff runs it for each corner and fixed-seed mismatch sample, with
# SIGNOFF_HEADER (models with this sample's seed, corner, vdd) and SIGNOFF_NETLIST (leaf blocks).
# The specification samples the level shifter, discriminator, DAC and logic on transistors. Two
# ngspice runs share the header; both instantiate the channel's bias, shifter, discriminator and
# DAC first and in the same order, so those draw the same mismatch in both (run 2 checks it: its
# AOUT operating point must equal run 1's within 2 uV).
#   1. The channel's blocks plus its core (csa + stage3, Cd = 1 pF, code 0) and a replica front
#      (bias, core, shifter on its own supply and IREF, always on) [R9], static:
#      - operating points: CSAOUT, AOUT, and the replica's AOUT (VTH's level: the replica is static,
#        so its AOUT low-passed with tau = 1 us is its operating point);
#      - .noise at AOUT, split at 5 MHz into a slow part (300 kHz-5 MHz: Rf's kT/Cf part,
#        correlated over Rf*Cf) and a fast part (5 MHz-3 GHz); what lies below 300 kHz stays
#        still through a wake-up (3 us) and is part of the baseline that each calibration sees;
#      - the LSB and range at AOUT: DC sweeps of VTH - AOUT at codes 0, 24, 32, 40, 63 to the
#        preamplifier's balance (its drains equal; the latch's offset cancels in the differences);
#      - G_q: a 15 ke- test charge into IN, the peak at AOUT.
#   2. The channel's bias, shifter, discriminator and DAC, CSAOUT held at run 1's level, the
#      calibration logic (d_cosim), CLK at 100 MHz, PWR high from the bench, VTH = the replica's
#      level + dVth:
#      a. logic EN low, DAC at code 32 (raw): a servo on dVth finds the trip point. Each cycle
#         dVth moves a step up when HIT = 1 and down when HIT = 0: 0.4 mV steps for 15 cycles and
#         0.1 mV for 25 from run 1's preamplifier balance (a reach of +-8.5 mV, for the latch's
#         own offset), then 0.02 mV (0.05 LSB) for 30; the trip point is dVth averaged over the
#         last 20 cycles.
#      b. logic EN high: reset, settling wait, search and vote, with trrandom noise of run 1's
#         sizes on VTH (the comparator sees AOUT - VTH), until READY.
#      c. from 20 ns after READY, noise off: the servo again (0.4 mV for 15 cycles, 0.1 mV for
#         25, 0.02 mV for 30) finds the trip point with the calibrated code, from a start predicted by run 1 (the
#         code-32 balance moved one LSB a code), so that it also reaches trip points that a code
#         at the end of the DAC's range leaves far from balance; the run stops when it is done.
#   The threshold is the charge that reaches the trip point with dVth at its nominal +1.6 mV:
#   thr = (1.6 mV - trip) / G_q, in electrons (nominal 3000 e-).
# Also printed: LSB and range at AOUT [R5], the code, the noise sizes, the run time [R10].

set root [file normalize [file join [file dirname [info script]] ..]]
set dir $::env(SIGNOFF_DIR)
source [file join $root benches runlib.tcl]
logic_setup $root $dir threshold
cd $dir
set start [clock milliseconds]

proc ngspice {name} { return [ngspice_run $::dir $name threshold] }
proc value {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> v] || ![string is double -strict $v]} {
        puts stderr "threshold: no value for $name"; exit 1
    }
    return $v
}

# The channel's sampled blocks, in the channel's order (bias, shifter, disc, dac): both runs.
set blocks "Xbias iref vdd slp vbp vbls vbsf vbpre vbdac vdd 0 bias
Xshf csaout aout vbls vbsf vdd 0 shifter
Xdisc aout vth clk vdd op on hit vbpre vdd 0 disc
Xdac d0 d1 d2 d3 d4 d5 op on vbdac vdd 0 dac
Cmon aout 0 0.5p"

# ---- run 1: operating points, noise, LSB and range, charge gain
set balance_sweeps ""
foreach code {0 24 32 40 63} {
    for {set b 0} {$b < 6} {incr b} {
        append balance_sweeps "alter Vc$b dc = [expr {($code >> $b) & 1 ? $::env(SIGNOFF_VDD) : 0}]\n"
    }
    append balance_sweeps {dc Vdvs -0.06 0.06 0.0003} \n {let dd = v(xdisc.lp) - v(xdisc.ln)} \n "meas dc bal$code when dd=0\nset b$code = \$&bal$code\n"
}
set f [open [file join $dir static.sp] w]
puts $f "threshold, run 1: operating points, noise at AOUT, LSB and range, charge gain
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $root/blocks/core.spice
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vclk clk 0 0
* VTH = AOUT + Vdvs (Vdvs is swept for the balance points)
Evth vth vx aout 0 1
Vdvs vx 0 0
Vc0 d0 0 0
Vc1 d1 0 0
Vc2 d2 0 0
Vc3 d3 0 0
Vc4 d4 0 0
Vc5 d5 0 {vdd}
Vz z 0 0
$blocks
Cd in 0 1p
Iin in 0 DC 0 AC 1 PULSE(0 24.03u 5n 10p 10p 90p 1)
Xcore in csaout z z z vbp z slp vdd 0 core
* replica front: own supply and IREF, always on
Vddr vddr 0 {vdd}
Irefr irefr 0 10u
Xrb irefr vddr slpr vbpr vblsr vbsfr vbprer vbdacr vddr 0 bias
Xrc inr csaoutr z z z vbpr z slpr vddr 0 core
Xrs csaoutr aoutr vblsr vbsfr vddr 0 shifter
Cdr inr 0 1p
.control
set noaskquit
op
let v_csaout = v(csaout)
let v_aout = v(aout)
let v_rep = v(aoutr)
let vd = v(vdd)
print v_csaout v_aout v_rep
save all
noise v(aout) Iin dec 20 300e3 5e6
setplot noise2
let sig_slow_v = onoise_total
print sig_slow_v
noise v(aout) Iin dec 20 5e6 3e9
setplot noise4
let sig_fast_v = onoise_total
print sig_fast_v
setplot op1
* balance points: VTH swept around AOUT at each code; balance where the preamp's drains are equal
$balance_sweeps
let lsb_mv = (\$b40 - \$b24)/16*1e3
let range_lo_mv = (\$b32 - \$b0)*1e3
let range_hi_mv = (\$b63 - \$b32)*1e3
let bal32_rel_mv = (\$b32 + op1.v_aout - op1.v_rep)*1e3
print lsb_mv range_lo_mv range_hi_mv bal32_rel_mv
alter Vc0 dc = 0
alter Vc1 dc = 0
alter Vc2 dc = 0
alter Vc3 dc = 0
alter Vc4 dc = 0
alter Vc5 dc = $::env(SIGNOFF_VDD)
save v(aout)
tran 20p 40n 0 20p
meas tran a0 find v(aout) at=4.9n
meas tran ap max v(aout) from=5n to=40n
let gq_mv_per_ke = (ap - a0)*1e3/15
print gq_mv_per_ke
.endc
.end"
close $f
set t1 [ngspice static]
foreach name {v_csaout v_aout v_rep sig_slow_v sig_fast_v lsb_mv range_lo_mv range_hi_mv bal32_rel_mv gq_mv_per_ke} {
    set r1($name) [value $t1 $name]
}

# ---- run 2: raw trip point, calibration with noise, calibrated trip point
set t_cal 750e-9
set dv0 [expr {$r1(bal32_rel_mv) * 1e-3}]
set f [open [file join $dir cal.sp] w]
puts $f "threshold, run 2: raw trip point, calibration, calibrated trip point
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $dir/logic.inc
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vclk clk 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Ven en 0 PWL(0 0 $t_cal 0 [expr {$t_cal + 100e-12}] {vdd})
Vcal cal_en 0 {vdd}
$blocks
* CSAOUT at run 1's level (the core's output, low-ohmic)
Vcs csaout 0 $r1(v_csaout)
* servo 1 (raw): 0.4 mV a cycle for 15 cycles, 0.1 mV for 25, then 0.02 mV for 30 (current into
* 1 pF for 10 ns);
* the 1 GOhm to the start value holds it at the operating point (1 ms, far longer than the run)
Vg1 g1 0 PWL(0 0 20n 0 21n 4e-8 170n 4e-8 171n 1e-8 420n 1e-8 421n 2e-9 720n 2e-9 721n 0)
Bs1 0 vs1 I = v(g1) * (2 * v(hit) / {vdd} - 1)
Cs1 vs1 0 1p
Rs1 vs1 vs1i 1e9
Vs1i vs1i 0 $dv0
* time since READY
Btr 0 tr I = v(ready) / {vdd}
Ctr tr 0 1
Rtr tr 0 1e15
* servo 2 (calibrated): from 20 ns after READY, 0.4 mV for 15 cycles, 0.1 mV for 25, 0.02 mV for 30
Bs2 0 vs2 I = pwl(v(tr), 0, 0, 20n, 0, 21n, 4e-8, 170n, 4e-8, 171n, 1e-8, 420n, 1e-8, 421n, 2e-9, 720n, 2e-9, 721n, 0) * (2 * v(hit) / {vdd} - 1)
Cs2 vs2 0 1p
Rs2 vs2 0 1e9
* a 30 uV rms dither, always on: the servos sit at the latch's balance, where a noise-free latch
* can stall the solver; averaged over 20 cycles it moves a trip point by ~7 uV rms, far below the
* 0.02 mV step. Decision noise during the calibration, sized by run 1. Each trrandom source holds a
* value for its period (new values at falling CLK edges) and is smoothed by an RC of 0.3 ns, so its
* steps reach VTH as ramps (a raw trrandom step stalls the solver with 'timestep too small').
Vdir dir 0 DC 0 TRRANDOM(2 10n 0 30u 0)
Rdi dir di 1k
Cdi di 0 0.3p
Vnfr nfr 0 DC 0 TRRANDOM(2 10n 0 $r1(sig_fast_v) 0)
Rnf nfr nf 1k
Cnf nf 0 0.3p
Vnsr nsr 0 DC 0 TRRANDOM(2 200n 0 $r1(sig_slow_v) 0)
Rns nsr ns 1k
Cns ns 0 0.3p
* windows as PWL gates and v(ready)/vdd (smooth, so the solver sees no step)
Vga ga 0 PWL(0 1 [expr {$t_cal - 1e-9}] 1 $t_cal 0)
* servo 2 works about a start value: run 1's balance at code 32, moved up by run 1's LSB for each
* code above 32 that the calibration chose (read from the DAC's inputs; a higher code trips at a
* higher VTH), so it reaches the trip point even where the
* code ends at the DAC's range
Bcs cs2 0 V = $r1(bal32_rel_mv) * 1e-3 + (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)) / {vdd} * $r1(lsb_mv) * 1e-3 - 32 * $r1(lsb_mv) * 1e-3
Bvth vth 0 V = $r1(v_rep) + v(di) + v(vs1) * v(ga) + (v(nf) + v(ns)) * (1 - v(ga)) * (1 - v(ready) / {vdd}) + (v(vs2) + v(cs2)) * v(ready) / {vdd}
.control
set noaskquit
save v(aout) v(vs1) v(vs2) v(cs2) v(ready) v(tr) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
stop when v(tr) > 730n
tran 10n 4u 0 0.5n
meas tran v_aout2 find v(aout) at=0
meas tran trip_raw avg v(vs1) from=520n to=720n
meas tran t_rdy when v(ready)=0.5 rise=1
let tfrom = t_rdy + 520n
let tto = t_rdy + 720n
let vs2t = v(vs2) + v(cs2)
meas tran trip_cal avg vs2t from=\$&tfrom to=\$&tto
let tend = t_rdy + 725n
meas tran b0 find v(d0) at=\$&tend
meas tran b1 find v(d1) at=\$&tend
meas tran b2 find v(d2) at=\$&tend
meas tran b3 find v(d3) at=\$&tend
meas tran b4 find v(d4) at=\$&tend
meas tran b5 find v(d5) at=\$&tend
let code = (b0 gt 0.5) + 2*(b1 gt 0.5) + 4*(b2 gt 0.5) + 8*(b3 gt 0.5) + 16*(b4 gt 0.5) + 32*(b5 gt 0.5)
let trip_raw_mv = trip_raw*1e3
let trip_cal_mv = trip_cal*1e3
let t_ready_us = (t_rdy - $t_cal)*1e6
print trip_raw_mv trip_cal_mv code t_ready_us
.endc
.end"
close $f
set t2 [ngspice cal]
set v_aout2 [value $t2 v_aout2]
if {abs($v_aout2 - $r1(v_aout)) > 2e-6} {
    puts stderr "threshold: run 2's AOUT ($v_aout2 V) differs from run 1's ($r1(v_aout) V): the runs did not draw the same mismatch"
    exit 1
}
set trip_raw [value $t2 trip_raw_mv]
set trip_cal [value $t2 trip_cal_mv]
set code [value $t2 code]
set t_ready [value $t2 t_ready_us]
if {abs($trip_raw - $r1(bal32_rel_mv)) > 8.3} {
    puts stderr "threshold: the raw servo ended at its reach ([format %.3f $trip_raw] mV against a start of [format %.3f $r1(bal32_rel_mv)] mV)"; exit 1
}
set cal_start [expr {$r1(bal32_rel_mv) + ($code - 32) * $r1(lsb_mv)}]
if {abs($trip_cal - $cal_start) > 8.3} {
    puts stderr "threshold: the calibrated servo ended at its reach ([format %.3f $trip_cal] mV against a start of [format %.3f $cal_start] mV)"; exit 1
}
set secs [expr {([clock milliseconds] - $start) / 1000.0}]
set gq $r1(gq_mv_per_ke)
set thr_raw [expr {(1.6 - $trip_raw) / $gq * 1000.0}]
set thr_cal [expr {(1.6 - $trip_cal) / $gq * 1000.0}]
puts "sample seed $::env(SIGNOFF_SEED) at $::env(SIGNOFF_CORNER): CSAOUT [format %.4f $r1(v_csaout)] V, AOUT [format %.4f $r1(v_aout)] V, replica [format %.4f $r1(v_rep)] V; G_q [format %.4f $gq] mV/ke-; LSB [format %.4f $r1(lsb_mv)] mV at AOUT, range -[format %.2f $r1(range_lo_mv)] / +[format %.2f $r1(range_hi_mv)] mV; noise at AOUT: slow [format %.1f [expr {$r1(sig_slow_v)*1e6}]] uV, fast [format %.1f [expr {$r1(sig_fast_v)*1e6}]] uV rms; raw trip [format %.3f $trip_raw] mV, calibrated trip [format %.3f $trip_cal] mV at code [expr {int($code)}]; READY [format %.3f $t_ready] us after the logic's EN; [format %.0f $secs] s for both runs (one thread)[expr {[llength $::retried] ? "; run again after a solver stall: [join $::retried {, }]" : ""}]"
puts "lsb_mv = $r1(lsb_mv)"
puts "thr_raw_e = [format %.1f $thr_raw]"
puts "thr_cal_e = [format %.1f $thr_cal]"
