# ---------------------------------------------------------------------------
# enc.tcl  make enc: ENC at one point
# ---------------------------------------------------------------------------

lassign $argv cd rg
set cmd [list signoff sim signoff/nuthatch.toml noise --corner tt --at cd=$cd \
    --at b0=[expr {$rg & 1}] --at b1=[expr {($rg >> 1) & 1}] --at b2=[expr {($rg >> 2) & 1}]]
puts "running: $cmd"
# signoff sim exits non-zero at any point but 1 pF, code 0, where the row's own figure
# (enc_1p_e) is not printed; the run log is judged here instead: no enc_e in it is a failure.
catch {exec {*}$cmd 2>@1} out
set logs [glob -nocomplain build/signoff/nuthatch.sim.noise/spec/noise/tt*/run.log]
if {[llength $logs] != 1} { puts stderr "make enc: expected one run log, found [llength $logs]"; exit 1 }
set f [open [lindex $logs 0]]; set text [read $f]; close $f
foreach name {gain_v_per_e onoise_total enc_e} {
    if {![regexp -line "^(?:\\w+\\.)*$name\\s*=\\s*(\\S+)" $text -> v($name)]} {
        puts stderr "make enc: no $name in [lindex $logs 0]"; exit 1
    }
}
puts [format "ENC at Cd = %s, Rg code %s, tt, 20 ns CR-RC: %.0f e- rms (shaper noise %.1f uV rms, gain %.3f uV/e-); run %s" \
    $cd $rg $v(enc_e) [expr {$v(onoise_total)*1e6}] [expr {$v(gain_v_per_e)*1e6}] [lindex $logs 0]]
