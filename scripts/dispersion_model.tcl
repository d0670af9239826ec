# ---------------------------------------------------------------------------
# dispersion_model.tcl  Threshold dispersion of 1000 model channels
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches modellib.tcl]

set channels 1000
set seed     1
set out      build/dispersion_model
set doc      doc/dispersion_model.md
set kit      $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

proc slurp {path} { set f [open $path]; set text [read $f]; close $f; return $text }
proc value {text name path} {
    if {![regexp -line "^$name = (\\S+)" $text -> v] || ![string is double -strict $v]} {
        error "no $name in $path"
    }
    return $v
}
proc stats {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v - $mean) ** 2}] }
    return [list $mean [expr {sqrt($ss / ($n - 1))}]]
}

# ---------------------------------------------------------------------------
# Transistor samples: the threshold bench's 24 at tt
# ---------------------------------------------------------------------------
# From a whole sign-off run's folder (the first argument, build/signoff/nuthatch by default; the
# second names that run in the record) if it holds all 24, else from a run of the bench now.
set run [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/nuthatch"}]
set logs [lsort -dictionary [glob -nocomplain $run/spec/threshold/tt_sample_*/command.log]]
set source_run [expr {[llength $argv] > 1 ? [lindex $argv 1] : "the signoff run in $run"}]
if {[llength $logs] != 24} {
    puts "running: signoff sim signoff/nuthatch.toml threshold --corner tt"
    catch {exec signoff sim signoff/nuthatch.toml threshold --corner tt 2>@1} msg
    set logs [lsort -dictionary [glob -nocomplain build/signoff/nuthatch.sim.threshold/spec/threshold/tt_sample_*/command.log]]
    set source_run "signoff sim of the threshold bench (build/signoff/nuthatch.sim.threshold)"
}
if {[llength $logs] != 24} { puts stderr "make dispersion-model: [llength $logs] threshold samples, not 24"; exit 1 }
set raw_mv {}; set thr_raw {}; set thr_cal {}
foreach log $logs {
    set text [slurp $log]
    lappend raw_mv  [value $text raw_offset_mv $log]
    lappend thr_raw [value $text thr_raw_e $log]
    lappend thr_cal [value $text thr_cal_e $log]
}
lassign [stats $raw_mv] raw_mean raw_sigma

# ---------------------------------------------------------------------------
# Model parameters at tt, from the model bench
# ---------------------------------------------------------------------------
puts "running: signoff sim signoff/nuthatch.toml model --corner tt"
catch {exec signoff sim signoff/nuthatch.toml model --corner tt 2>@1} msg
set mdir build/signoff/nuthatch.sim.model/spec/model/tt
if {![file exists $mdir/model.par]} { puts stderr "make dispersion-model: the model bench wrote no parameters ($mdir)"; exit 1 }
set mtext [slurp $mdir/command.log]
set gq  [value $mtext gq_mv_per_ke $mdir/command.log]
set lsb [value $mtext lsb_mv $mdir/command.log]

# ---------------------------------------------------------------------------
# Model channels in Icarus
# ---------------------------------------------------------------------------
file delete -force $out
file mkdir $out
file copy $mdir/model.par $out/model.par
exec iverilog -g2012 -gno-specify -s tb_dispersion -o $out/dispersion.vvp \
    model/nuthatch.sv model/tb_dispersion.sv rtl/cal_sar.sv $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v 2>@1
if {[catch {exec vvp -n $out/dispersion.vvp +params=$out/model.par +n=$channels \
        +mean_uv=[expr {round($raw_mean * 1e3)}] +sigma_uv=[expr {round($raw_sigma * 1e3)}] \
        +seed=$seed +out=$out/channels.txt > $out/vvp.log 2>@1} msg]} {
    puts stderr "make dispersion-model: vvp failed ($out/vvp.log): $msg"; exit 1
}
set rows [modellib::read_table $out/channels.txt 5]
if {[llength $rows] != $channels} { puts stderr "make dispersion-model: [llength $rows] channels of $channels"; exit 1 }
set m_raw {}; set m_cal {}; set m_err {}; set no_ready 0; set railed 0
foreach row $rows {
    lassign $row k raw code cal cycles
    if {$cycles == 0} { incr no_ready }
    if {$code == 0 || $code == 63} { incr railed }
    lappend m_raw [expr {(1.6 - $raw) / $gq * 1000.0}]
    lappend m_cal [expr {(1.6 - $cal) / $gq * 1000.0}]
    lappend m_err [expr {$cal / $lsb}]
}

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
set t_raw [lindex [stats $thr_raw] 1]
set t_cal [lindex [stats $thr_cal] 1]
set d_raw [lindex [stats $m_raw] 1]
set d_cal [lindex [stats $m_cal] 1]
lassign [stats $m_err] err_mean err_sigma
source [file join $root scripts provenance.tcl]
lassign [provenance {benches blocks layout model rtl signoff}] commit date changed
set dirty  [expr {[llength $changed] ? " with uncommitted changes to [join $changed {, }]" : ""}]
set f [open $doc w]
puts $f "Generated by `make dispersion-model` (scripts/dispersion_model.tcl) on commit $commit$dirty, $date; do not edit.

# Threshold dispersion of 1000 model channels

## 1. Method

The model (model/nuthatch.sv) takes its parameters from the model bench at tt (LSB [format %.4f $lsb] mV,
G_q [format %.4f $gq] mV/ke-, the channel's noise at AOUT and the comparator's own noise, all from
transistor runs). Each of $channels channels draws its raw offset from a normal distribution with the
mean ([format %.3f $raw_mean] mV) and sigma ([format %.3f $raw_sigma] mV) of the raw trip points of the threshold
bench's 24 transistor samples, from $source_run. Each channel then wakes up and
calibrates with the logic (rtl/cal_sar.sv) and its own noise seed; the calibrated trip point is its
raw offset moved one LSB a code to the final code. The reset's injection is left out (v_inj = 0).

## 2. Results

The table below sets the model's figures beside the 24 transistor samples.

| figure | 24 transistor samples | $channels model channels |
|---|---|---|
| threshold dispersion before calibration (e- rms) | [format %.0f $t_raw] | [format %.0f $d_raw] |
| threshold dispersion after calibration (e- rms) | [format %.0f $t_cal] | [format %.0f $d_cal] |

In the model, the calibrated error is [format %.3f $err_mean] LSB on average with a sigma of
[format %.3f $err_sigma] LSB; $no_ready channels did not reach READY and $railed ended at an end code."
close $f
puts [format "threshold dispersion at tt: transistors (24 samples) raw %.0f e-, calibrated %.0f e-; model (%d channels) raw %.0f e-, calibrated %.0f e- (error sigma %.3f LSB, %d without READY, %d at an end code); written to %s" \
    $t_raw $t_cal $channels $d_raw $d_cal $err_sigma $no_ready $railed $doc]
