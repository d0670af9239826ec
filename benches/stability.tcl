# ---------------------------------------------------------------------------
# stability.tcl  Loop phase margin of the charge amplifier
# ---------------------------------------------------------------------------
# Tian's double injection at CSAOUT: both injections are copies of the front in one
# netlist, so one AC analysis gives both.

source [file join [file dirname [info script]] .. blocks rg_codes.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set dir $::env(SIGNOFF_DIR)
source [file join $root benches runlib.tcl]

# The schematic of csa and stage3 with estimated wire loads, so that the loop can be broken
# between them: the drawn core is one flat extraction with no inner break point.
set f [open [file join $dir core_schematic.spice] w]
puts $f [core_schematic $root]
close $f

set points {}
foreach cd $rg_codes::grid { lappend points [list $cd [rg_codes::code_for $cd] 0] }
lappend points [list 1.0 0 1]

set deck [open [file join $dir stability.sp] w]
puts $deck "stability: loop gain by double injection at CSAOUT
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $dir/core_schematic.spice
.param cd=1p b0=0 b1=0 b2=0 rs=0
Vdd vdd 0 {vdd}
Vr0 rg0 0 {b0*vdd}
Vr1 rg1 0 {b1*vdd}
Vr2 rg2 0 {b2*vdd}
Vrst rst 0 {rs*vdd}
.subckt front rg0 rg1 rg2 rst vdd vss ya xa params: vac=1 iac=0
* IREF 10 uA sunk out of iref; PWR high; the latch clock held low; DAC at code 32.
Iref iref vss 10u
Xbias iref vdd slp vbp vbls vbsf vbpre vbdac vdd vss bias
Cd in vss {cd}
Xcsa in x2 fbn vbp rst slp vdd vss csa_sch
Xs3 x2 so rg0 rg1 rg2 slp vdd vss stage3_sch
Xshf so aout vbls vbsf rst slp vdd vss shifter
Caout aout vss 0.5p
Vth vths vss 0.3
Rth vths vth 1k
Xdisc aout vth vss vdd op on hit vbpre vdd vss disc
Xdac vss vss vss vss vss vdd op on vbdac vdd vss dac
* the break: return side so (stage3 output), forward side fbn (feedback network)
Vmx xa fbn 0
Vmy so ya 0
Vi xa ya DC 0 AC {vac}
Ii vss ya DC 0 AC {iac}
.ends front
XV rg0 rg1 rg2 rst vdd 0 yv xv front vac=1 iac=0
XI rg0 rg1 rg2 rst vdd 0 yi xi front vac=0 iac=1
.control
set noaskquit"
set n 0
foreach p $points {
    lassign $p cd code rs
    incr n
    puts $deck "alterparam cd = ${cd}p
alterparam b0 = [expr {$code & 1}]
alterparam b1 = [expr {($code >> 1) & 1}]
alterparam b2 = [expr {($code >> 2) & 1}]
alterparam rs = $rs
reset
ac dec 40 1e5 1e10
let tv = -v(yv)/v(xv)
let ti = -i(v.xi.vmy)/i(v.xi.vmx)
let lg = (tv*ti - 1)/(tv + ti + 2)
let mag = db(lg)
let ph = cph(lg)*180/pi
meas ac fc$n when mag=0 fall=1
meas ac phc$n find ph when mag=0 fall=1
let a3v = abs(v(xv.so)/v(xv.x2))
meas ac a3_$n find a3v at=1e6
let pm$n = phc$n + 180
let fcm$n = fc$n/1e6
echo \"point $n cd ${cd}p code $code rst $rs: crossover $&fcm$n MHz, A3 $&a3_$n\"
echo \"pm_deg = $&pm$n\"
destroy all"
}
puts $deck ".endc\n.end"
close $deck

set log [file join $dir stability.log]
if {[catch {exec ngspice -b [file join $dir stability.sp] > $log 2>@1} msg]} {
    # ngspice returns non-zero on some warnings; the log is judged below.
}
set text [read [set f [open $log]]][close $f]
set ok 0
foreach line [split $text \n] {
    if {[string match "point *" $line]} { puts $line }
    if {[regexp {^pm_deg = (\S+)$} $line -> v] && [string is double -strict $v]} { puts $line; incr ok }
}
if {[regexp -line {^.*(Error|error:|aborted|Timestep too small).*$} $text err] || $ok != [llength $points]} {
    puts stderr "stability: $ok of [llength $points] points measured; [string trim $err]"
    exit 1
}
