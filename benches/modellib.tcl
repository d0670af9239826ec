# ---------------------------------------------------------------------------
# modellib.tcl  Fits of the model's parameters, and its rise
# ---------------------------------------------------------------------------

namespace eval modellib {
    variable pi 3.14159265358979
}

# ---------------------------------------------------------------------------
# Complex numbers as {re im}
# ---------------------------------------------------------------------------
proc modellib::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc modellib::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} { error "division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc modellib::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc modellib::dot {a b} {
    set sum 0.0
    foreach x $a y $b { set sum [expr {$sum + $x * $y}] }
    return $sum
}
proc modellib::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# ---------------------------------------------------------------------------
# Table of numbers: one header line, then rows of ncols numbers
# ---------------------------------------------------------------------------
proc modellib::read_table {path ncols} {
    if {![file readable $path]} { error "$path is missing" }
    set f [open $path]; set lines [split [string trim [read $f]] \n]; close $f
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $ncols} { error "$path: expected $ncols numbers, got '$line'" }
        foreach v $row {
            if {![string is double -strict $v]} { error "$path: not a number in '$line'" }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} { error "$path holds no data" }
    return $rows
}

# Frequency and the complex transfer num/den, columns counted from 0 (re, then im).
proc modellib::transfer {rows num den} {
    set out {}
    foreach row $rows {
        set n [list [lindex $row $num] [lindex $row [expr {$num + 1}]]]
        set d [list [lindex $row $den] [lindex $row [expr {$den + 1}]]]
        lappend out [lindex $row 0] [cdiv $n $d]
    }
    return $out
}

proc modellib::points_in {fh fmin fmax} {
    set out {}
    foreach {f h} $fh {
        if {$f >= $fmin && $f <= $fmax} { lappend out $f $h }
    }
    if {[llength $out] < 4} { error "fewer than two points between $fmin and $fmax Hz" }
    return $out
}

# Value at the point nearest to f (log scale).
proc modellib::nearest {fh f} {
    set best {}
    foreach {fi h} $fh {
        set d [expr {abs(log($fi / $f))}]
        if {$best eq {} || $d < $best} { set best $d; set out $h }
    }
    return $out
}

# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------
# One pole: H = H0 / (1 + s/p), H0 real (sign included). H0/H - 1 = s/p, least squares in 1/p.
proc modellib::fit_pole {fh h0 fmin fmax} {
    variable pi
    set num 0.0; set den 0.0
    foreach {f h} [points_in $fh $fmin $fmax] {
        set w [expr {2 * $pi * $f}]
        set y [csub [cdiv [list $h0 0.0] $h] {1.0 0.0}]
        set num [expr {$num + $w * [lindex $y 1]}]
        set den [expr {$den + $w * $w}]
    }
    set q [expr {$num / $den}]
    if {$q <= 0.0} { error "no pole: the phase leads between $fmin and $fmax Hz" }
    return [expr {1.0 / $q}]
}

# Integrator with a zero: H = wu/s (1 + s/wz). s H = wu + s wu/wz.
proc modellib::fit_integrator {fh fmin fmax} {
    variable pi
    set sum_re 0.0; set n 0; set num 0.0; set den 0.0
    foreach {f h} [points_in $fh $fmin $fmax] {
        set w [expr {2 * $pi * $f}]
        set sh [cmul [list 0.0 $w] $h]
        set sum_re [expr {$sum_re + [lindex $sh 0]}]
        incr n
        set num [expr {$num + $w * [lindex $sh 1]}]
        set den [expr {$den + $w * $w}]
    }
    set wu [expr {$sum_re / $n}]
    set k  [expr {$num / $den}]
    if {$wu <= 0.0} { error "no integrator between $fmin and $fmax Hz" }
    set wz [expr {$k > 0.0 ? $wu / $k : 1e30}]
    return [list $wu $wz]
}

# Input node with 1 A AC drawn out of IN: -1 = s (Cd + Cin) vin + (vin - vout)(1/Rf + s Cf).
# Rf from the lowest frequency, then Cin and Cf by least squares over the band.
proc modellib::fit_input {rows cd fmin fmax} {
    variable pi
    set first [lindex $rows 0]
    set u0 [expr {[lindex $first 1] - [lindex $first 5]}]
    if {$u0 == 0.0} { error "no DC drop across Rf" }
    set g [expr {-1.0 / $u0}]
    if {$g <= 0.0} { error "Rf comes out negative: check the sign of the injection" }
    set rf [expr {1.0 / $g}]
    # rows of the real system Cin x1 + Cf x2 = r, real and imaginary parts apart
    set x1 {}; set x2 {}; set r {}
    foreach row $rows {
        set f [lindex $row 0]
        if {$f < $fmin || $f > $fmax} continue
        set s   [list 0.0 [expr {2 * $pi * $f}]]
        set vin [list [lindex $row 1] [lindex $row 2]]
        set u   [csub $vin [list [lindex $row 5] [lindex $row 6]]]
        set sv  [cmul $s $vin]
        set su  [cmul $s $u]
        lappend x1 {*}$sv
        lappend x2 {*}$su
        lappend r [expr {-1.0 - $cd * [lindex $sv 0] - $g * [lindex $u 0]}] \
                  [expr {-$cd * [lindex $sv 1] - $g * [lindex $u 1]}]
    }
    if {[llength $r] < 4} { error "fewer than two points between $fmin and $fmax Hz" }
    # The two columns are close to parallel (vin is vout over the loop gain), so they are
    # orthogonalised first: normal equations lose the difference.
    set c [expr {[dot $x1 $x2] / [dot $x1 $x1]}]
    set q {}
    foreach a $x1 b $x2 { lappend q [expr {$b - $c * $a}] }
    set cf [expr {[dot $q $r] / [dot $q $q]}]
    set rest {}
    foreach a $x2 y $r { lappend rest [expr {$y - $cf * $a}] }
    set cin [expr {[dot $x1 $rest] / [dot $x1 $x1]}]
    if {$cf <= 0.0 || $cin < 0.0} { error "input network fit failed: Cf $cf, Cin $cin" }
    return [list $rf $cf $cin]
}

# ---------------------------------------------------------------------------
# 10-90% rise of a positive step after t0: pairs {t v}, baseline at t0, peak after
# ---------------------------------------------------------------------------
proc modellib::rise_10_90 {tv t0} {
    set base {}
    set peak {}
    foreach {t v} $tv {
        if {$t <= $t0} { set base $v } elseif {$peak eq {} || $v > $peak} { set peak $v }
    }
    if {$base eq {} || $peak eq {}} { error "no samples before and after $t0" }
    set amp [expr {$peak - $base}]
    if {$amp <= 0.0} { error "no rising step after $t0" }
    set out {}
    foreach level {0.1 0.9} {
        set y [expr {$base + $level * $amp}]
        set tp {}; set vp {}
        set found {}
        foreach {t v} $tv {
            if {$t > $t0 && $vp ne {} && $vp < $y && $v >= $y} {
                set found [expr {$tp + ($y - $vp) * ($t - $tp) / ($v - $vp)}]
                break
            }
            set tp $t; set vp $v
        }
        if {$found eq {}} { error "no crossing of the $level level" }
        lappend out $found
    }
    return [expr {[lindex $out 1] - [lindex $out 0]}]
}
