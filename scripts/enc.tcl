# ---------------------------------------------------------------------------
# enc.tcl  make enc: ENC at one point
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] rowlib.tcl]
lassign $argv cd rg
set cmd [list signoff sim signoff/nuthatch.toml noise --corner tt --at cd=$cd \
    --at b0=[expr {$rg & 1}] --at b1=[expr {($rg >> 1) & 1}] --at b2=[expr {($rg >> 2) & 1}]]
puts "running: $cmd"
# signoff sim exits non-zero at any point but the rows' own, where their figures are not
# printed; the run log is judged here instead: no enc_e in it is a failure.
catch {exec {*}$cmd 2>@1} out
set dirs [glob -nocomplain -type d build/signoff/nuthatch.sim.noise/spec/noise/tt*]
if {[llength $dirs] != 1} { puts $out; puts stderr "make enc: expected one run folder, found [llength $dirs]"; exit 1 }
set dir [lindex $dirs 0]
set text ""
foreach file {run.log post.log} {
    if {![file exists $dir/$file]} { puts $out; puts stderr "make enc: no $file in $dir"; exit 1 }
    set f [open $dir/$file]; append text [read $f] \n; close $f
}
foreach name {gain_v_per_e onoise_total enc_e enc_csaout_e} {
    if {![regexp -line "^(?:\\w+\\.)*$name\\s*=\\s*(\\S+)" $text -> v($name)]} {
        puts $out; puts stderr "make enc: no $name in $dir"; exit 1
    }
}
puts [format "ENC at Cd = %s, Rg code %s, tt, 20 ns CR-RC: %.0f e- rms at AOUT, %.0f e- at CSAOUT (shaper noise %.1f uV rms, gain %.3f uV/e-); run %s" \
    $cd $rg $v(enc_e) $v(enc_csaout_e) [expr {$v(onoise_total)*1e6}] [expr {$v(gain_v_per_e)*1e6}] $dir]

# By source, share of the output noise power at AOUT
puts "by source at AOUT:"
foreach group {rf s1 loads line_filter bias_lines shifter core_other other} {
    if {![regexp -line "^${group}_e = (\\S+)" $text -> e] || ![regexp -line "^${group}_pct = (\\S+)" $text -> pct]} {
        puts stderr "make enc: no share of $group in $dir/post.log"; exit 1
    }
    puts [format "  %-12s %6.1f e-  %5.1f %%" $group $e $pct]
}

# Rows: each holds at its own point only (1 pF at code 0, 5 pF at code 7)
set point [expr {$cd in {1p 1.0p} && $rg == 0 ? "1p" : ($cd in {5p 5.0p} && $rg == 7 ? "5p" : "")}]
set kept {}
foreach line [split $out \n] {
    if {[regexp {^row (enc_1p|enc_1p_stretch|enc_5p), } $line -> row]} {
        if {($row eq "enc_5p" && $point ne "5p") || ($row ne "enc_5p" && $point ne "1p")} {
            puts "$line (not judged: the row holds at its own point only)"
            continue
        }
    }
    lappend kept $line
}
rowlib::finish enc [join $kept \n] tt
