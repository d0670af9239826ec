# ---------------------------------------------------------------------------
# plot.tcl  Datasheet plots: rise, ENC map, wake-up
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
set out      build/plots
set pngs     doc/plots
set doc      doc/plots.md
set enc_csv  build/enc_map/enc_map.csv
# indexed colour: about 6 KB a plot, against 25 KB in truecolour
set term     {set terminal png notruecolor size 640,400 font ",9"}
# sources the rise and wake benches read
set inputs   {benches blocks layout rtl signoff/nuthatch.toml signoff/nuthatch.limits.toml}

# ---------------------------------------------------------------------------
# Provenance
# ---------------------------------------------------------------------------
source [file join $root scripts provenance.tcl]
lassign [provenance $inputs] commit date dirty
set stamp "commit $commit[expr {[llength $dirty] ? { (modified)} : {}}], $date"

proc slurp {path} { set f [open $path]; set text [read $f]; close $f; return $text }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# A figure printed as "name = value" (ngspice may prefix the plot's name).
proc figure {text name} {
    if {![regexp -line "^(?:\\w+\\.)*$name\\s*=\\s*(\\S+)" $text -> v]} { return "" }
    return $v
}

# Waveform file of wrdata (one header line): dict of column name -> list.
proc columns {path} {
    set lines [split [string trim [slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set cols [dict create]
    foreach n $names { dict set cols $n {} }
    foreach line [lrange $lines 1 end] {
        foreach n $names v [regexp -all -inline {\S+} $line] { dict lappend cols $n $v }
    }
    return $cols
}

proc gnuplot {name script} {
    global out pngs term
    spit $out/$name.gp "$term\nset output '$pngs/$name.png'\n$script\n"
    exec gnuplot $out/$name.gp 2>@1
}

# ---------------------------------------------------------------------------
# Bench runs (rise and wake together: two cores)
# ---------------------------------------------------------------------------
# --reuse: plot the runs already in build/plots
set reuse [expr {"--reuse" in $argv}]
if {![file exists $enc_csv]} { puts stderr "make plots: $enc_csv is missing (make enc-map first)"; exit 1 }
if {!$reuse} { file delete -force $out }
file mkdir $out $pngs
set problems {}

proc launch {bench} {
    set cmd [list signoff sim signoff/nuthatch.toml $bench --corner tt -j 1 --out $::out/$bench]
    puts "running: $cmd"
    set ::text($bench) ""
    set chan [open |[list {*}$cmd 2>@1] r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list collect $bench $chan]
    incr ::running
}
proc collect {bench chan} {
    append ::text($bench) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    catch {close $chan}
    spit $::out/$bench.log $::text($bench)
    if {[incr ::running -1] == 0} { set ::done 1 }
}
set running 0
set t0 [clock seconds]
if {!$reuse} {
    launch rise
    launch wake
    vwait ::done
    puts "bench runs: [expr {[clock seconds] - $t0}] s"
    spit $out/stamp.txt [list $stamp $dirty $commit $date]
} elseif {[file exists $out/stamp.txt]} {
    # the runs' own provenance
    lassign [slurp $out/stamp.txt] stamp dirty commit date
}

# ---------------------------------------------------------------------------
# 1. Rise at 1 pF (code 0) and 5 pF (code 7)
# ---------------------------------------------------------------------------
# AOUT less its level at 19.9 ns (the measures' baseline), in mV.
proc step_data {path dat} {
    set cols [columns $path]
    set t [dict get $cols time]
    set v [dict get $cols v(aout)]
    set base [lindex $v 0]
    foreach ti $t vi $v { if {$ti <= 19.9e-9} { set base $vi } }
    set rows {}
    foreach ti $t vi $v {
        if {$ti < 15e-9} continue
        lappend rows [format "%.5f %.4f" [expr {$ti * 1e9}] [expr {($vi - $base) * 1e3}]]
    }
    spit $dat [join $rows \n]\n
}

set runs [glob -nocomplain $out/rise/spec/rise/tt*]
if {[llength $runs] != 1 || ![file exists [lindex $runs 0]/rise_1p.dat] || ![file exists [lindex $runs 0]/rise_5p.dat]} {
    lappend problems "rise: no waveforms from the rise run (see $out/rise.log)"
} else {
    set run [lindex $runs 0]
    set log [slurp $run/run.log]
    set tr1 [figure $log tr_1p_ns]
    set tr5 [figure $log tr_5p_ns]
    if {![string is double -strict $tr1] || ![string is double -strict $tr5]} {
        lappend problems "rise: no tr_1p_ns or tr_5p_ns in $run/run.log"
    } else {
        step_data $run/rise_1p.dat $out/rise_1p.dat
        step_data $run/rise_5p.dat $out/rise_5p.dat
        set rise(tr1) [format %.2f $tr1]
        set rise(tr5) [format %.2f $tr5]
        gnuplot rise_tt [subst -nocommands {
set title "AOUT step for 15k e- at tt (pulse at 20 ns)"
set label 1 "rise bench (make plots), tt, $stamp" at screen 0.01,0.025 font ",8"
set bmargin 4.5
set xlabel "time (ns)" offset 0,0.5
set ylabel "AOUT - baseline (mV)"
set xrange [15:60]
set grid
set key bottom right
plot '$out/rise_1p.dat' using 1:2 with lines lw 2 title "1 pF, code 0: 10-90% $rise(tr1) ns", \\
     '$out/rise_5p.dat' using 1:2 with lines lw 2 title "5 pF, code 7: 10-90% $rise(tr5) ns"
}]
        puts "plot: $pngs/rise_tt.png (tr 1 pF $rise(tr1) ns, 5 pF $rise(tr5) ns)"
    }
}

# ---------------------------------------------------------------------------
# 2. ENC map
# ---------------------------------------------------------------------------
if {![file exists $enc_csv]} {
    lappend problems "ENC map: $enc_csv is missing (make enc-map)"
} else {
    set lines [split [string trim [slurp $enc_csv]] \n]
    set head [split [lindex $lines 0] ,]
    set data {}; set marks {}; set failed {}; set enc_stamp ""
    foreach line [lrange $lines 1 end] {
        set row [dict create]
        foreach n $head v [split $line ,] { dict set row $n $v }
        set cd  [dict get $row cd_pf]
        set rg  [dict get $row rg_code]
        set enc [dict get $row enc_e]
        if {[dict get $row status] eq "ok"} {
            dict lappend data $rg "$cd $enc"
            if {[dict get $row assigned] eq "yes"} { lappend marks "$cd $enc" }
        } else {
            lappend failed "$cd pF code $rg"
        }
        # the map's own run, from its table
        set enc_stamp "commit [dict get $row commit], [dict get $row date]"
    }
    set blocks ""; set plots {}
    foreach code [lsort -integer [dict keys $data]] {
        append blocks "\$c$code << EOD\n[join [dict get $data $code] \n]\nEOD\n"
        lappend plots "\$c$code using 1:2 with linespoints pt 7 ps 0.6 title 'code $code'"
    }
    append blocks "\$assigned << EOD\n[join $marks \n]\nEOD\n"
    lappend plots "\$assigned using 1:2 with points pt 6 ps 1.8 lc rgb 'black' title 'assigned'"
    # spread between codes at each Cd
    set spread 0
    set by_cd [dict create]
    dict for {code pts} $data { foreach p $pts { dict lappend by_cd [lindex $p 0] [lindex $p 1] } }
    dict for {cd encs} $by_cd {
        set d [expr {[tcl::mathfunc::max {*}$encs] - [tcl::mathfunc::min {*}$encs]}]
        if {$d > $spread} { set spread $d }
    }
    set spread [format %.0f [expr {ceil($spread)}]]
    set note [expr {[llength $failed] ? "; failed: [join $failed {, }]" : ""}]
    set plotcmd [join $plots ", \\\n     "]
    gnuplot enc_map_tt [subst -nocommands {$blocks
set title "ENC at AOUT, 20 ns CR-RC, tt, by Rg code"
set label 2 "the codes lie within $spread e- of each other at every Cd" at graph 0.03,0.93 font ",9"
set label 1 "noise bench (make enc-map), tt, $enc_stamp$note" at screen 0.01,0.025 font ",8"
set bmargin 4.5
set xlabel "Cd (pF)" offset 0,0.5
set ylabel "ENC (e- rms)"
set xrange [0.8:5.2]
set grid
set key outside right
plot $plotcmd
}]
    puts "plot: $pngs/enc_map_tt.png ([llength $marks] assigned points[expr {[llength $failed] ? ", [llength $failed] failed" : ""}])"
    if {[llength $failed]} { lappend problems "ENC map: failed points left out of the plot: [join $failed {, }]" }
}

# ---------------------------------------------------------------------------
# 3. Wake-up timeline, 1 pF, code 0
# ---------------------------------------------------------------------------
set runs [glob -nocomplain $out/wake/spec/wake/tt*]
set dat [lindex $runs 0]/wake_1p.dat
if {[llength $runs] != 1 || ![file exists $dat]} {
    lappend problems "wake: no waveform from the wake run (see $out/wake.log)"
} else {
    set run [lindex $runs 0]
    set log [slurp $run/command.log]
    set cols [columns $dat]
    set t_ready [figure $log t_ready_us]
    if {![dict exists $cols v(en)] || ![string is double -strict $t_ready]} {
        lappend problems "wake: no v(en) in $dat or no t_ready_us in $run/command.log"
    } else {
        # digital levels against half the supply (EN's high level)
        set vdd [tcl::mathfunc::max {*}[dict get $cols v(en)]]
        set half [expr {$vdd / 2.0}]
        set rows {}
        set k 0
        foreach t [dict get $cols time] {
            set r [list [format %.4f [expr {$t * 1e6}]]]
            foreach n {v(en) v(rst) v(ready)} { lappend r [expr {[lindex [dict get $cols $n] $k] > $half}] }
            set code 0
            foreach b {0 1 2 3 4 5} {
                if {[lindex [dict get $cols v(d$b)] $k] > $half} { incr code [expr {1 << $b}] }
            }
            lappend r $code [format %.5f [lindex [dict get $cols v(aout)] $k]] [format %.5f [lindex [dict get $cols v(vth)] $k]]
            lappend rows [join $r]
            incr k
        }
        spit $out/wake_1p.dat "# time_us en rst ready dac_code aout_v vth_v\n[join $rows \n]\n"
        # AOUT's range from 0.1 us after the reset's release; the start-up excursion is clipped
        set t_rel 0.0; set levels {}
        foreach r $rows { if {[lindex $r 2] == 1} { set t_rel [lindex $r 0] } }
        foreach r $rows { if {[lindex $r 0] >= $t_rel + 0.1} { lappend levels [lindex $r 5] [lindex $r 6] } }
        set a_lo [format %.4f [expr {[tcl::mathfunc::min {*}$levels] - 0.002}]]
        set a_hi [format %.4f [expr {[tcl::mathfunc::max {*}$levels] + 0.003}]]
        set t_end [lindex $rows end 0]
        foreach a_step {0.001 0.002 0.005 0.01 0.02 0.05 0.1 0.2 0.5} {
            if {($a_hi - $a_lo) / $a_step <= 4} break
        }
        if {![regexp -line {^case Cd 1p code 0: .*READY (\S+) us, code (\S+);.*; t_ready (\S+) us} $log -> ready_at ready_code t_ready_1p]} {
            set ready_at ?; set ready_code ?; set t_ready_1p ?
        }
        set wake(t_ready) $t_ready
        set wake(t_1p)    $t_ready_1p
        set wake(code)    $ready_code
        gnuplot wake_tt [subst -nocommands {
set multiplot layout 3,1 title "Wake-up at tt, Cd 1 pF, code 0: READY $t_ready_1p us after EN, DAC code $ready_code"
set label 1 "wake bench (make plots), tt, $stamp" at screen 0.01,0.02 font ",8"
set lmargin 10
set rmargin 3
set grid
set xrange [0:$t_end]
set format x ""
set tmargin 1
set bmargin 0.5
set ytics ("READY" 0.5, "RST" 2, "EN" 3.5)
set yrange [-0.3:4.8]
set key off
plot '$out/wake_1p.dat' using 1:(\$2*0.9+3.0) with steps lw 2 lc rgb 'dark-green', \\
     '' using 1:(\$3*0.9+1.5) with steps lw 2 lc rgb 'dark-red', \\
     '' using 1:(\$4*0.9) with steps lw 2 lc rgb 'blue'
unset label 1
set ytics auto
set yrange [-4:68]
set ytics 0,16,64
set ylabel "DAC code"
plot '$out/wake_1p.dat' using 1:5 with steps lw 2 lc rgb 'purple'
set ytics $a_step
set yrange [$a_lo:$a_hi]
set format x "%g"
set format y "%.3f"
set bmargin 3.5
set xlabel "time (us)" offset 0,0.5
set ylabel "V"
set key top right horizontal
plot '$out/wake_1p.dat' using 1:6 with lines lw 1.5 lc rgb 'black' title "AOUT (start-up clipped)", \\
     '' using 1:7 with lines lw 1 dt 2 lc rgb 'orange' title "VTH"
unset multiplot
}]
        puts "plot: $pngs/wake_tt.png (1 pF case: READY at $ready_at us, $t_ready_1p us after EN, code $ready_code; t_ready_us $t_ready)"
    }
}

# ---------------------------------------------------------------------------
# Figures page (markdown)
# ---------------------------------------------------------------------------
if {[llength $problems]} {
    foreach p $problems { puts stderr "make plots: $p" }
    puts stderr "make plots: $doc left as it was"
    exit 1
}
set tree "commit $commit"
if {[llength $dirty]} { append tree " with uncommitted changes to [join $dirty {, }]" }
# the core as the runs simulated it
set core_words "its schematic"
set net $out/rise/netlists/core.spice
if {[file exists $net] && [string match -nocase "*extracted*" [lindex [split [slurp $net] \n] 0]]} {
    set core_words "its C-only extraction (build/layout/core_sim.spice)"
}
set md {}
lappend md "Generated by `make plots` (scripts/plot.tcl) on $tree, $date, with the plots in doc/plots/; do not edit."
lappend md ""
lappend md "# Plots"
lappend md ""
lappend md "The rise and wake plots come from runs that `make plots` made at tt (typical transistors, 1.20 V,"
lappend md "27 C), with the core as $core_words and the other blocks as schematics; the ENC plot"
lappend md "comes from the table of `make enc-map` (doc/enc_map.md). Each plot names its run in a footnote."
lappend md ""
lappend md "## 1. Rise time"
lappend md ""
lappend md "The AOUT step for a 15k e- pulse (rise bench, tt): 10-90% in $rise(tr1) ns at 1 pF, code 0, and"
lappend md "$rise(tr5) ns at 5 pF, code 7."
lappend md ""
lappend md {![AOUT step at 1 pF and 5 pF](plots/rise_tt.png)}
lappend md ""
lappend md "## 2. ENC map"
lappend md ""
lappend md "ENC at AOUT through a 20 ns CR-RC against Cd, one line for each Rg code, the code that"
lappend md "blocks/rg_codes.tcl assigns to each Cd circled (figures in doc/enc_map.md). The lines overlap:"
lappend md "the codes lie within $spread e- of each other at every Cd."
lappend md ""
lappend md {![ENC against Cd and Rg code](plots/enc_map_tt.png)}
lappend md ""
lappend md "## 3. Wake-up"
lappend md ""
lappend md "EN, RST, READY, the DAC code and AOUT from power-up through the calibration to the 1.5k and 15k e-"
lappend md "pulses, Cd = 1 pF, code 0 (wake bench, tt): READY $wake(t_1p) us after EN with DAC code $wake(code);"
lappend md "the bench's figure t_ready_us, the worse of its 1 pF and 5 pF cases, is $wake(t_ready) us. While RST"
lappend md "is high the logic alternates the DAC between its end codes (rtl/cal_sar.sv); the AOUT panel is"
lappend md "scaled to the settled baseline, so the start-up excursion is clipped."
lappend md ""
lappend md {![wake-up timeline](plots/wake_tt.png)}
lappend md ""
lappend md "## 4. Core layout"
lappend md ""
lappend md "The drawn core (charge amplifier and third stage), made by `make core-png` from layout/core.tcl."
lappend md ""
lappend md {![core layout](../layout/core.png)}
spit $doc "[join $md \n]\n"
puts "make plots: $pngs/rise_tt.png $pngs/enc_map_tt.png $pngs/wake_tt.png, $doc"
