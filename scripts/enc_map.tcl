# ---------------------------------------------------------------------------
# enc_map.tcl  ENC against pixel capacitance and Rg code
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root blocks rg_codes.tcl]

# ---------------------------------------------------------------------------
# Grid and limits
# ---------------------------------------------------------------------------
set cds      {1.0 1.5 2.0 2.5 3.0 3.5 4.0 4.5 5.0}
set codes    {0 1 2 3 4 5 6 7}
set workers  3
set out      build/enc_map
set csv      $out/enc_map.csv
set doc      doc/enc_map.md
# sources the noise bench reads
set inputs   {benches/noise.sp benches/drivers.inc blocks layout signoff/nuthatch.toml signoff/nuthatch.limits.toml}

# ---------------------------------------------------------------------------
# Run provenance
# ---------------------------------------------------------------------------
source [file join $root scripts provenance.tcl]
lassign [provenance $inputs] commit date dirty
set tag    "$commit[expr {[llength $dirty] ? { (modified)} : {}}]"

# ---------------------------------------------------------------------------
# Queue
# ---------------------------------------------------------------------------
file delete -force $out/runs
file mkdir $out/runs
set queue {}
foreach cd $cds { foreach code $codes { lappend queue [list $cd $code] } }
set running  0
set left     [llength $queue]
set netlists {}
set net_time [expr {[file exists build/layout/core_sim.spice] ? [clock format [file mtime build/layout/core_sim.spice] -format {%Y-%m-%d %H:%M}] : {}}]

proc point_dir {cd code} { return $::out/runs/cd_${cd}p_rg_$code }

# One point: signoff sim into the point's own folder, one core, output kept in signoff.log.
# signoff's --out empties its folder first, so the log sits beside it, in the point's folder.
proc launch {} {
    global queue running
    while {$running < $::workers && [llength $queue]} {
        set queue [lassign $queue point]
        lassign $point cd code
        set dir [point_dir $cd $code]
        file mkdir $dir
        set cmd [list signoff sim signoff/nuthatch.toml noise --corner tt -j 1 --out $dir/sim \
            --at cd=${cd}p --at b0=[expr {$code & 1}] --at b1=[expr {($code >> 1) & 1}] \
            --at b2=[expr {($code >> 2) & 1}]]
        set ::text($point) ""
        set ::start($point) [clock milliseconds]
        set chan [open |[list {*}$cmd 2>@1] r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list collect $point $chan]
        incr running
    }
}

proc collect {point chan} {
    append ::text($point) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    catch {close $chan}
    set ::seconds($point) [expr {([clock milliseconds] - $::start($point)) / 1000.0}]
    lassign $point cd code
    set dir [point_dir $cd $code]
    set f [open $dir/signoff.log w]; puts -nonewline $f $::text($point); close $f
    set ::result($point) [judge $point $dir]
    puts [format "Cd %s pF code %s: %s (%.0f s)" $cd $code [lindex $::result($point) 0] $::seconds($point)]
    flush stdout
    incr ::running -1
    incr ::left -1
    if {$::left == 0} { set ::done 1 } else { launch }
}

# ---------------------------------------------------------------------------
# Judging a point
# ---------------------------------------------------------------------------
# signoff sim exits non-zero at every point but 1 pF, code 0 (the row's own figure, enc_1p_e,
# is printed only there), so its exit code says nothing. A point holds if signoff printed the
# run's figures with enc_e and the run log gives finite, positive enc_e, gain and noise.
proc judge {point dir} {
    set text $::text($point)
    if {![regexp -line {^noise tt [^:]*:.*\menc_e=} $text]} {
        set first [lindex [split [string trim $text] \n] 0]
        return [list failed "signoff printed no enc_e for the run ($first)" {} {} {} -]
    }
    set logs [glob -nocomplain $dir/sim/spec/noise/tt*/run.log]
    if {[llength $logs] != 1} { return [list failed "[llength $logs] run logs in $dir/sim/spec/noise" {} {} {} -] }
    set log [lindex $logs 0]
    set f [open $log]; set body [read $f]; close $f
    foreach name {gain_v_per_e onoise_total enc_e} {
        if {![regexp -line "^(?:\\w+\\.)*$name\\s*=\\s*(\\S+)" $body -> v($name)]} {
            return [list failed "no $name in $log" {} {} {} -]
        }
        if {![string is double -strict $v($name)] || [string match -nocase *n* $v($name)] || $v($name) <= 0} {
            return [list failed "$name = $v($name) in $log" {} {} {} -]
        }
    }
    set core schematic
    set net $dir/sim/netlists/core.spice
    if {[file exists $net]} {
        set f [open $net]; gets $f first; close $f
        if {[string match -nocase "*extracted*" $first]} { set core extracted }
        lappend ::netlists [lindex [exec md5sum $net] 0]
    }
    return [list ok "" $v(enc_e) [expr {$v(gain_v_per_e) * 1e6}] [expr {$v(onoise_total) * 1e6}] $core [file dirname $log]]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
puts "enc-map: [llength $queue] points, $workers at a time, in $out/runs"
set t0 [clock milliseconds]
launch
vwait ::done
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set cpu 0.0
foreach point [array names seconds] { set cpu [expr {$cpu + $seconds($point)}] }

# ---------------------------------------------------------------------------
# Table (CSV)
# ---------------------------------------------------------------------------
set failed {}
set cores  {}
set f [open $csv w]
puts $f "cd_pf,rg_code,assigned,enc_e,gain_uv_per_e,noise_uv_rms,status,core,commit,date,run"
foreach cd $cds {
    foreach code $codes {
        set point [list $cd $code]
        lassign $result($point) status why enc gain noise core run
        set assigned [expr {[rg_codes::code_for $cd] == $code ? "yes" : "no"}]
        if {$status eq "ok"} {
            lappend cores $core
            puts $f [join [list $cd $code $assigned [format %.1f $enc] [format %.4f $gain] \
                [format %.2f $noise] ok $core $tag $date $run] ,]
        } else {
            lappend failed [list $cd $code $why]
            puts $f [join [list $cd $code $assigned "" "" "" failed - $tag $date [point_dir $cd $code]] ,]
        }
    }
}
close $f

# ---------------------------------------------------------------------------
# Document (markdown)
# ---------------------------------------------------------------------------
set cores [lsort -unique $cores]
# Another session's make core-layout may rebuild the extraction mid-map; the runs' copies tell.
set versions [llength [lsort -unique $netlists]]
switch -- $cores {
    extracted { set core_words "the core as its C-only extraction (build/layout/core_sim.spice of $net_time)" }
    schematic { set core_words "the core as its schematic (build/layout/core_sim.spice was missing)" }
    default   { set core_words "the core as the noise bench simulated it: [join $cores { and }] (the runs differ)" }
}
set tree "commit $commit"
if {[llength $dirty]} { append tree " with uncommitted changes to [join $dirty {, }]" }

set md {}
lappend md "Generated by `make enc-map` (scripts/enc_map.tcl) on $tree, $date: transistor-level figures at tt, with $core_words and the other blocks as schematics; do not edit."
lappend md ""
lappend md "# ENC map"
lappend md ""
lappend md "## 1. Conditions"
lappend md ""
lappend md "Each figure is the equivalent noise charge at AOUT through a noiseless 20 ns CR-RC weighting,"
lappend md "from one `.noise` run of `benches/noise.sp` at one pixel capacitance Cd and one Rg code"
lappend md "(`signoff sim signoff/nuthatch.toml noise --corner tt --at cd=... --at b0=... --at b1=... --at b2=...`):"
lappend md "the shaper's output noise from 1 kHz to 3 GHz over its peak for one electron, taken from a"
lappend md "15k e- pulse in the same run. Corner tt: typical transistors, 1.20 V, 27 C. The pixel is a"
lappend md "capacitor alone, so the figures hold the channel's noise only."
lappend md ""
lappend md "## 2. ENC against Cd and Rg code"
lappend md ""
lappend md "The table below gives ENC in e- rms for each Cd (rows, pF) and Rg code (columns); the code that"
lappend md "`blocks/rg_codes.tcl` assigns to each Cd is in bold."
lappend md ""
set head "| Cd (pF) |"; set rule "|---|"
foreach code $codes { append head " code $code |"; append rule "---|" }
lappend md $head $rule
foreach cd $cds {
    set row "| $cd |"
    foreach code $codes {
        lassign $result([list $cd $code]) status why enc
        set cell [expr {$status eq "ok" ? [format %.0f $enc] : "failed"}]
        if {[rg_codes::code_for $cd] == $code} { set cell "**$cell**" }
        append row " $cell |"
    }
    lappend md $row
}
lappend md ""
lappend md "## 3. Runs"
lappend md ""
set n [expr {[llength $cds] * [llength $codes]}]
lappend md "The $n points ran at most $workers at a time, one ngspice thread each, in"
lappend md [format "%.1f minutes of wall time (%.1f minutes of run time in all). Each run's deck and log are in" [expr {$wall / 60.0}] [expr {$cpu / 60.0}]]
lappend md "`build/enc_map/runs/cd_<Cd>p_rg_<code>/sim/spec/noise/`, and the table in `build/enc_map/enc_map.csv`."
if {$versions > 1} {
    lappend md "" "The core's netlist changed during the map: the runs used $versions versions of it."
}
if {[llength $failed]} {
    lappend md ""
    lappend md "The table below lists each point whose run failed, with what was seen."
    lappend md ""
    lappend md "| Cd (pF) | code | seen |" "|---|---|---|"
    foreach fl $failed { lassign $fl cd code why; lappend md "| $cd | $code | [string map {| /} $why] |" }
} else {
    lappend md "" "No point failed."
}
set f [open $doc w]; puts $f [join $md \n]; close $f

puts [format "enc-map: %d points in %.1f min wall (%.1f min of runs); %s, %s" $n [expr {$wall / 60.0}] [expr {$cpu / 60.0}] $csv $doc]
if {$versions > 1} { puts stderr "make enc-map: the core's netlist changed during the map ($versions versions)" }
if {[llength $failed]} {
    foreach fl $failed { lassign $fl cd code why; puts stderr "make enc-map: Cd $cd pF code $code failed: $why" }
    exit 1
}
