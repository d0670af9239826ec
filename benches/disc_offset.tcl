# ---------------------------------------------------------------------------
# disc_offset.tcl  Clocked trip point of disc and dac against a mismatch-free copy
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set dir $::env(SIGNOFF_DIR)
source [file join $root benches runlib.tcl]
set vdd $::env(SIGNOFF_VDD)
set cells_std [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

set cells [slurp $::env(SIGNOFF_NETLIST)]
set f [open [file join $dir cells_clean.spice] w]
puts $f [nomismatch $cells]
close $f

# Servo schedule: step (V a cycle) from each time on
set schedule {0 0 150n 4e-4 300n 1e-4 450n 2e-5 600n 1e-5 850n 0}
set ramp {}
set current 0
foreach {t step} $schedule {
    set t [string map {n e-9} $t]
    lappend ramp $t $current
    set current [expr {$step * 1e-12 / 10e-9}]
    lappend ramp [expr {$t + 1e-9}] $current
}

set f [open [file join $dir offset.sp] w]
puts $f "disc_offset: clocked trip point, sampled disc and dac against a mismatch-free copy
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include [file join $dir cells_clean.spice]
.include $cells_std
Vdd vdd 0 {vdd}
Vpwr pwr 0 PWL(0 0 20n 0 20.1n {vdd})
Biref iref 0 I = 10u * v(pwr) / {vdd}
Xbias iref pwr slp vbp vbls vbsf vbpre vbdac vdd 0 bias_nm
Vck ck0 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Xck clk ck0 vdd 0 sg13g2_buf_2
Cwck clk 0 20f
Vz z 0 0
Va a0 0 0.30

* step per cycle, as a current into 1 pF for the 10 ns cycle
Vg g 0 PWL([join $ramp { }])

* sampled comparator
Ras a0 aouts 250
Cas aouts 0 0.5p
Bss 0 servos I = v(g) * (2 * v(hits) / {vdd} - 1)
Css servos 0 1p
Rss servos 0 1e12
Bts ts 0 V = 0.30 + v(servos)
Rts ts vths 1k
Cts vths 0 1p
Xdiscs aouts vths clk pwr ops ons hits vbpre vdd 0 disc
Xdacs z z z z z vdd ops ons vbdac vdd 0 dac

* mismatch-free comparator
Rar a0 aoutr 250
Car aoutr 0 0.5p
Bsr 0 servor I = v(g) * (2 * v(hitr) / {vdd} - 1)
Csr servor 0 1p
Rsr servor 0 1e12
Btr tr 0 V = 0.30 + v(servor)
Rtr tr vthr 1k
Ctr vthr 0 1p
Xdiscr aoutr vthr clk pwr opr onr hitr vbpre vdd 0 disc_nm
Xdacr z z z z z vdd opr onr vbdac vdd 0 dac_nm

.control
set noaskquit
save v(servos) v(servor) v(hits) v(hitr)
tran 1n 850n 0 0.2n
meas tran trip_s avg v(servos) from=650n to=850n
meas tran trip_r avg v(servor) from=650n to=850n
let disc_offset_mv = (trip_s - trip_r)*1e3
let trip_clean_mv = trip_r*1e3
print disc_offset_mv trip_clean_mv
.endc
.end"
close $f

set log [ngspice_run $dir offset disc_offset]
foreach name {disc_offset_mv trip_clean_mv} {
    if {![regexp -line "^$name = (\\S+)" $log -> value($name)]} { puts stderr "disc_offset: no $name"; exit 1 }
}
if {abs($value(disc_offset_mv)) > 5.5} {
    puts stderr "disc_offset: the servo ended at its reach ($value(disc_offset_mv) mV)"; exit 1
}
puts "disc_offset_mv = $value(disc_offset_mv)"
puts "trip_clean_mv = $value(trip_clean_mv)"
