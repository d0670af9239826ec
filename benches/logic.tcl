# ---------------------------------------------------------------------------
# logic.tcl  Calibration logic: self-checking bench and reset test
# ---------------------------------------------------------------------------
# Figures: failures (model/tb_logic.sv, every scenario), reset_unknowns (model/tb_reset.sv).

set root [file normalize [file join [file dirname [info script]] ..]]
set dir  $::env(SIGNOFF_DIR)
source [file join $root benches logiclib.tcl]
cd $dir
set start [clock milliseconds]
set kit  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# ---------------------------------------------------------------------------
# Scenarios: name, seed, offset (V), then more plusargs
# ---------------------------------------------------------------------------
# Offsets inside the DAC's +/-12.8 mV, both signs; the railed ones far beyond it.
set scenarios {
    wake         1    0.0        {+phase=2.0}
    wake         2    3.3e-3     {+phase=0.5}
    wake         3    -5.1e-3    {+phase=5.0}
    wake         4    9.7e-3     {+phase=7.5}
    wake         5    -10.9e-3   {+phase=1.0}
    wake         6    -0.9e-3    {+phase=9.9}
    wake         7    6.1e-3     {+phase=4.9}
    wake         8    -12.0e-3   {+phase=2.0}
    quiet        1    2.3e-3     {}
    quiet        1    -6.7e-3    {}
    quiet        1    11.1e-3    {}
    quiet        1    -11.7e-3   {}
    quiet        1    0.13e-3    {}
    drop_reset   9    1.5e-3     {}
    drop_coarse  10   -2.7e-3    {}
    drop_final   11   4.4e-3     {}
    drop_vote    12   -7.9e-3    {}
    rail_hi      1    50e-3      {}
    rail_lo      1    -50e-3     {}
    bypass       13   2.0e-3     {}
    bypass       14   -50e-3     {}
    slow         15   0.0        {+v_inj=6e-3 +tau_inj=500e-9}
    slow         16   1.0e-3     {+v_inj=-8e-3 +tau_inj=400e-9}
    slow         17   -2.0e-3    {+v_inj=3e-3 +tau_inj=200e-9}
    slow         18   0.5e-3     {+v_inj=20e-3 +tau_inj=300e-9}
}

# ---------------------------------------------------------------------------
# Build: the model's bench and the reset test, from the sources
# ---------------------------------------------------------------------------
# The kit's cells print "sorry: ifnone ..." for their specify blocks, which -gno-specify
# leaves out: only the exit code and the output file judge a build.
proc build {top files} {
    global dir kit
    set out [file join $dir $top.vvp]
    file delete $out
    if {[catch {logiclib::run [file join $dir $top.build.log] iverilog -g2012 -gno-specify \
            -s $top -o $out {*}$files $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v} msg]
        || ![file exists $out]} {
        puts stderr "logic: building $top: $msg"; exit 1
    }
    return $out
}
set tb_logic [build tb_logic [list $root/model/tb_logic.sv $root/model/logic_ref.sv \
    $root/model/nuthatch.sv $root/rtl/cal_sar.sv]]
set tb_reset [build tb_reset [list $root/model/tb_reset.sv $root/rtl/cal_sar.sv]]

# ---------------------------------------------------------------------------
# Self-checking bench: one run a scenario
# ---------------------------------------------------------------------------
set failures 0
set k 0
foreach {name seed offset extra} $scenarios {
    set log [file join $dir [format "logic_%02d_%s.log" [incr k] $name]]
    if {[catch {
        set text [logiclib::run $log vvp -n $tb_logic +scenario=$name +seed=$seed \
            +offset=$offset {*}$extra]
        set n [logiclib::count $text failures]
    } msg]} {
        puts stderr "logic: scenario $name seed $seed: $msg"; exit 1
    }
    incr failures $n
    regexp -line {^tb_logic: (.*)$} $text -> summary
    puts "[format %-12s $name] $n failed: $summary"
    foreach line [lrange [regexp -all -inline -line {^FAIL .*$} $text] 0 4] { puts "    $line" }
}

# ---------------------------------------------------------------------------
# Reset test: every wake-up must reach READY, or it tested little
# ---------------------------------------------------------------------------
set log [file join $dir reset.log]
if {[catch {
    set text    [logiclib::run $log vvp -n $tb_reset]
    set unknown [logiclib::count $text reset_unknowns]
    set readies [logiclib::count $text readies]
    set edges   [logiclib::count $text edges]
} msg]} {
    puts stderr "logic: reset test: $msg"; exit 1
}
if {$readies != 8} { puts stderr "logic: reset test: $readies of 8 wake-ups reached READY"; exit 1 }
puts "reset test: $edges CLK edges, 16 wake-ups (8 to READY), $unknown unknown outputs"
foreach line [lrange [regexp -all -inline -line {^UNKNOWN .*$} $text] 0 4] { puts "    $line" }

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
puts "run time: [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
puts "failures = $failures"
puts "reset_unknowns = $unknown"
