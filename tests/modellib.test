# ---------------------------------------------------------------------------
# modellib.test  Known answers for the model's fits and rise
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches modellib.tcl]

set pi 3.14159265358979
set cases [file join [file dirname [info script]] cases]

proc near {value expected tol} { expr {abs($value - $expected) <= $tol * abs($expected)} }

# f and H pairs of a transfer, 20 points a decade
proc sweep {fmin fmax body} {
    set out {}
    for {set k 0} {1} {incr k} {
        set f [expr {$fmin * pow(10.0, $k / 20.0)}]
        if {$f > $fmax * 1.0001} break
        lappend out $f [apply [list f $body] $f]
    }
    return $out
}

# ---------------------------------------------------------------------------
# One pole
# ---------------------------------------------------------------------------
test pole-known {H0/(1 + s/p) gives p back, inverting and not} -body {
    set p [expr {2 * $pi * 500e6}]
    set out {}
    foreach h0 {-1.8 0.84} {
        set fh [sweep 1e6 1e9 "modellib::cdiv {$h0 0.0} \[list 1.0 \[expr {2 * $pi * \$f / $p}\]\]"]
        lappend out [near [modellib::fit_pole $fh $h0 20e6 700e6] $p 1e-6]
    }
    set out
} -result {1 1}

test pole-double {a pole twice as high is not taken for the first} -body {
    set p [expr {2 * $pi * 1e9}]
    set fh [sweep 1e6 1e9 "modellib::cdiv {1.0 0.0} \[list 1.0 \[expr {2 * $pi * \$f / $p}\]\]"]
    near [modellib::fit_pole $fh 1.0 20e6 700e6] [expr {$p / 2}] 0.1
} -result 0

test pole-lead {a phase lead is no pole} -body {
    set p [expr {2 * $pi * 500e6}]
    set fh [sweep 1e6 1e9 "list 1.0 \[expr {2 * $pi * \$f / $p}\]"]
    modellib::fit_pole $fh 1.0 20e6 700e6
} -returnCodes error -match glob -result {no pole*}

test pole-band {a band with no points fails} -body {
    set fh [sweep 1e6 1e7 {list 1.0 0.0}]
    modellib::fit_pole $fh 1.0 20e6 700e6
} -returnCodes error -match glob -result {fewer than two points*}

# ---------------------------------------------------------------------------
# Integrator with a zero
# ---------------------------------------------------------------------------
test integrator-known {wu/s (1 + s/wz) gives wu and wz back} -body {
    set wu [expr {2 * $pi * 600e6}]
    set wz [expr {2 * $pi * 2e9}]
    set fh [sweep 1e6 1e9 "modellib::cmul \[modellib::cdiv {$wu 0.0} \[list 0.0 \[expr {2 * $pi * \$f}\]\]\] \[list 1.0 \[expr {2 * $pi * \$f / $wz}\]\]"]
    lassign [modellib::fit_integrator $fh 20e6 700e6] a b
    list [near $a $wu 1e-6] [near $b $wz 1e-6]
} -result {1 1}

test integrator-sign {an inverting integrator fails} -body {
    set fh [sweep 1e6 1e9 "modellib::cdiv {-1e9 0.0} \[list 0.0 \[expr {2 * $pi * \$f}\]\]"]
    modellib::fit_integrator $fh 20e6 700e6
} -returnCodes error -match glob -result {no integrator*}

# ---------------------------------------------------------------------------
# Input network
# ---------------------------------------------------------------------------
# Rows as the bench writes them: f, vin, x2, vout, aout (re, im), for 1 A drawn out of IN,
# an amplifier vout = -A vin with A = 1e9/s, Rf, Cf and Cin known.
proc input_rows {rf cf cin cd} {
    set pi 3.14159265358979
    set rows {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 20.0)}]
        set s [list 0.0 [expr {2 * $pi * $f}]]
        set a [modellib::cdiv {1e9 0.0} $s]
        # -1 = vin (s (cd + cin) + (1 + A)(1/rf + s cf))
        set yd [modellib::cmul $s [list [expr {$cd + $cin}] 0.0]]
        set yf [list [expr {1.0 / $rf}] [expr {[lindex $s 1] * $cf}]]
        set y  [list [expr {[lindex $yd 0] + (1.0 + [lindex $a 0]) * [lindex $yf 0] - [lindex $a 1] * [lindex $yf 1]}] \
                     [expr {[lindex $yd 1] + (1.0 + [lindex $a 0]) * [lindex $yf 1] + [lindex $a 1] * [lindex $yf 0]}]]
        set vin  [modellib::cdiv {-1.0 0.0} $y]
        set vout [modellib::cmul {-1.0 0.0} [modellib::cmul $a $vin]]
        lappend rows [list $f {*}$vin 0 0 {*}$vout 0 0]
    }
    return $rows
}

test input-known {Rf, Cf and Cin come back} -body {
    lassign [modellib::fit_input [input_rows 550e3 205e-15 0.6e-12 1e-12] 1e-12 2e6 30e6] rf cf cin
    list [near $rf 550e3 0.01] [near $cf 205e-15 0.01] [near $cin 0.6e-12 0.02]
} -result {1 1 1}

test input-swapped {Cf and Cin unequal in both orders} -body {
    lassign [modellib::fit_input [input_rows 550e3 400e-15 0.2e-12 1e-12] 1e-12 2e6 30e6] rf cf cin
    list [near $cf 400e-15 0.01] [near $cin 0.2e-12 0.05]
} -result {1 1}

test input-sign {current pushed into IN fails} -body {
    set rows {}
    foreach row [input_rows 550e3 205e-15 0.6e-12 1e-12] {
        set out [lindex $row 0]
        foreach v [lrange $row 1 end] { lappend out [expr {-$v}] }
        lappend rows $out
    }
    modellib::fit_input $rows 1e-12 2e6 30e6
} -returnCodes error -match glob -result {Rf comes out negative*}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
test table-missing {a missing file fails} -body {
    modellib::read_table [file join $cases no_such_file.dat] 9
} -returnCodes error -match glob -result {*is missing}

test table-garbled {a garbled line fails} -body {
    modellib::read_table [file join $cases garbled_ac.dat] 9
} -returnCodes error -match glob -result {*not a number*}

test table-short {a short line fails} -body {
    modellib::read_table [file join $cases short_ac.dat] 9
} -returnCodes error -match glob -result {*expected 9 numbers*}

# ---------------------------------------------------------------------------
# Rise
# ---------------------------------------------------------------------------
proc exp_step {tau t0 amp} {
    set tv {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 5e-12}]
        lappend tv $t [expr {$t <= $t0 ? 0.3 : 0.3 + $amp * (1 - exp(-($t - $t0) / $tau))}]
    }
    return $tv
}

test rise-known {an exponential step rises in tau ln 9} -body {
    set out {}
    foreach tau {1e-9 2e-9} {
        lappend out [near [modellib::rise_10_90 [exp_step $tau 2e-9 0.01] 1.99e-9] [expr {$tau * log(9)}] 0.005]
    }
    set out
} -result {1 1}

test rise-falling {a falling step fails} -body {
    modellib::rise_10_90 [exp_step 1e-9 2e-9 -0.01] 1.99e-9
} -returnCodes error -match glob -result {no rising step*}

test rise-nothing-before {no sample before the step fails} -body {
    modellib::rise_10_90 [exp_step 1e-9 2e-9 0.01] -1.0
} -returnCodes error -match glob -result {no samples*}

cleanupTests
