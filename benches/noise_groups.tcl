# ---------------------------------------------------------------------------
# noise_groups.tcl  The noise bench's output noise by source
# ---------------------------------------------------------------------------
# Runs after each run of benches/noise.sp, in its folder's files: the deck (run.sp), its cells
# and the two noise runs' integrated plots (noise_aout.raw, noise_csaout.raw).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches noiselib.tcl]
set dir $::env(SIGNOFF_DIR)

proc slurp {path} {
    if {![file readable $path]} { puts stderr "noise_groups: $path is missing"; exit 1 }
    set f [open $path]; set text [read $f]; close $f
    return $text
}

# ---------------------------------------------------------------------------
# Devices and their groups
# ---------------------------------------------------------------------------
if {[catch {
    lassign [noiselib::parse_netlist "[slurp $dir/cells.spice]\n[slurp $dir/run.sp]"] subckts top
    set devices {}
    foreach instance $top { lappend devices {*}[noiselib::flatten $subckts $instance] }
    set groups [noiselib::classify $devices x1 in]
} message]} { puts stderr "noise_groups: $message"; exit 1 }

# ---------------------------------------------------------------------------
# Shares at AOUT and at CSAOUT
# ---------------------------------------------------------------------------
foreach {out file enc_name} {aout noise_aout.raw enc_e csaout noise_csaout.raw enc_csaout_e} {
    if {[catch {
        set raw [noiselib::read_raw $dir/$file]
        foreach name [list v(onoise_total) $enc_name] {
            if {![dict exists $raw $name]} { error "no $name in $file" }
        }
        set share($out) [noiselib::shares [noiselib::device_noise $raw $devices] $groups [dict get $raw v(onoise_total)]]
        set enc($out) [dict get $raw $enc_name]
    } message]} { puts stderr "noise_groups: $message"; exit 1 }
}
foreach g $noiselib::groups {
    puts [format "%s_e = %.2f" $g [expr {sqrt([dict get $share(aout) $g]) * $enc(aout)}]]
    puts [format "%s_pct = %.2f" $g [expr {100.0 * [dict get $share(aout) $g]}]]
    puts [format "csaout_%s_pct = %.2f" $g [expr {100.0 * [dict get $share(csaout) $g]}]]
}
