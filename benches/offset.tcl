# ---------------------------------------------------------------------------
# offset.tcl  Raw offset of the channel against its replica
# ---------------------------------------------------------------------------
# Figures: raw_offset_mv, front_offset_mv, disc_offset_mv, replica_offset_mv.
# SIGNOFF_SAMPLED (--at sampled=N) picks the blocks that draw mismatch, a sum of bias 1, core 2,
# shifter 4, disc 8, dac 16; the default is all (31).

set root [file normalize [file join [file dirname [info script]] ..]]
set dir $::env(SIGNOFF_DIR)
source [file join $root benches runlib.tcl]

set blocks {bias core shifter disc dac}
set mask 31
if {[info exists ::env(SIGNOFF_SAMPLED)]} { regsub {\.0+$} $::env(SIGNOFF_SAMPLED) {} mask }
if {![string is integer -strict $mask] || $mask < 1 || $mask > 31} {
    puts stderr "offset: sampled=$mask is no sum of bias 1, core 2, shifter 4, disc 8, dac 16"; exit 1
}
set sampled {}
foreach b $blocks bit {1 2 4 8 16} { if {$mask & $bit} { lappend sampled $b } }
foreach b $blocks { set cell($b) [expr {$b in $sampled ? $b : "${b}_nm"}] }
set cell(core) [expr {"core" in $sampled ? "core_sch" : "core_sch_nm"}]

# Netlists: the leaf cells and the core's schematic with estimated wire loads, as in the
# threshold bench (the extracted core merges parallel fingers, so it draws one mismatch a group).
set cells [slurp $::env(SIGNOFF_NETLIST)]
append cells \n [core_schematic $root]
set f [open [file join $dir cells_all.spice] w]
puts $f $cells
puts $f [nomismatch $cells]
close $f

set code32 "Vc0 d0 0 0\nVc1 d1 0 0\nVc2 d2 0 0\nVc3 d3 0 0\nVc4 d4 0 0\nVc5 d5 0 {vdd}"
set f [open [file join $dir offset.sp] w]
puts $f "offset: channel against its replica, DC
.include $::env(SIGNOFF_HEADER)
.include [file join $dir cells_all.spice]
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vz z 0 0
$code32

* channel
Xbias iref vdd slp vbp vbls vbsf vbpre vbdac vdd 0 $cell(bias)
Xcore in csaout z z z vbp z slp vdd 0 $cell(core)
Xshf  csaout aout vbls vbsf z slp vdd 0 $cell(shifter)
Xdisc aout vth z vdd op on hit vbpre vdd 0 $cell(disc)
Xdac  d0 d1 d2 d3 d4 d5 op on vbdac vdd 0 $cell(dac)
Cd    in 0 1p

* replica without mismatch: VTH's level
Vddr  vddr 0 {vdd}
Irefr irefr 0 10u
Xrb   irefr vddr slpr vbpr vblsr vbsfr vbprer vbdacr vddr 0 bias_nm
Xrc   inr csaoutr z z z vbpr z slpr vddr 0 core_sch_nm
Xrs   csaoutr aoutr vblsr vbsfr z slpr vddr 0 shifter_nm
Cdr   inr 0 1p

* replica with mismatch: what a sampled replica would add
Vdds  vdds 0 {vdd}
Irefs irefs 0 10u
Xsb   irefs vdds slps vbps vblss vbsfs vbpres vbdacs vdds 0 bias
Xsc   ins csaouts z z z vbps z slps vdds 0 core_sch
Xss   csaouts aouts vblss vbsfs z slps vdds 0 shifter
Cds   ins 0 1p

* VTH: the replica's level plus the swept step
Evth  vth vx aoutr 0 1
Vdvs  vx 0 0
.control
set noaskquit
op
let front_offset_mv = (v(aout) - v(aoutr))*1e3
let replica_offset_mv = (v(aouts) - v(aoutr))*1e3
print front_offset_mv replica_offset_mv
dc Vdvs -0.03 0.03 0.0001
let dd = v(xdisc.lp) - v(xdisc.ln)
meas dc bal when dd=0
let raw_offset_mv = bal*1e3
print raw_offset_mv
.endc
.end"
close $f

set text [ngspice_run $dir offset offset]
foreach name {front_offset_mv replica_offset_mv raw_offset_mv} {
    if {![regexp -line "^$name = (\\S+)" $text -> v($name)] || ![string is double -strict $v($name)]} {
        puts stderr "offset: no value for $name"; exit 1
    }
}
puts "sampled: [join $sampled {, }]"
puts "raw_offset_mv = $v(raw_offset_mv)"
puts "front_offset_mv = $v(front_offset_mv)"
puts "disc_offset_mv = [expr {$v(raw_offset_mv) - $v(front_offset_mv)}]"
puts "replica_offset_mv = $v(replica_offset_mv)"
