# ---------------------------------------------------------------------------
# core.tcl  Magic layout of the charge-amplifier core
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Device sizes (w per finger, l, fingers)
# ---------------------------------------------------------------------------
# S1, its dummies, S2, the loads and S3
set s1_w       5
set s1_l       0.15
set s1_nf      4
set dummy_w    5
set s2_w       5
set s2_l       0.13
set s2_nf      8
set load_w     4
set load_l     0.5
set s3_w       5
set s3_l       0.13
set s3_nf      24
set min_l      0.13

# switches and logic
set sleep_w    2
set switch_w   5
set switch_nf  16
set tg_wn      2
set tg_wp      4
set half_wn    1
set half_wp    2
set inv_wn     0.5
set inv_wp     1

# resistors (segment lengths) and capacitors (unit sides)
set unit_w     4
set unit_l     6
set base_l     2.4
set rl_w       4
set rl_l       9.6
set rz_w       2
set rz_l       1.2
set rf_w       0.5
set rf_l       24.145
set rr_w       0.5
set rr_l       13.715
set rfl_w      0.5
set rfl_l      18
set cf_w       11.5
set cfl_unit   23.45
set cc_unit    25.8

# ---------------------------------------------------------------------------
# Placement (um)
# ---------------------------------------------------------------------------
# transistor rows: centre lines and left edges
set nrow_y     42.0
set prow_y     51.5
set s1_x       5.0
set s1_gap     0.4
set load_gap   1.0
set s2_x       58.8

# Rg ladder, its switches and the logic under them
set ladder_x   60.0
set ladder_top 33.5
set slot       9.7
set switch_y   20.5
set logic_n    3.0
set logic_p    6.0
set code_x     {65.0 68.5 72.0}
set nor_x      {38.8 41.6 44.4}
set track_y    {12.0 13.0 14.0}
set rl_x       158.5

# feedback, reset and load-line filter
set fb_top     35.3
set in_rail    36.0
set out_rail   1.5
set out_x      53.0
set rf_x       15.5
set rr_x       27.5
set seg_pitch  1.5
set tg_x       {39.0 42.0}
set reset_y    31.5
set filter_y   18.0
set half_y     24.5
set rfl_x      46.0
set rfl_y      12.0

# supplies, MIM blocks and Rz
set vss_x      55.5
set vdd_x      54.0
set mim_y      58.5
set cfl_x      5.0
set cc_x       59.0
set cfl_vdd_x  {14.0 30.0 46.0}
set cfl_top_x  22.0
set cfl2_y     113.4
set cfl2_vdd_x {6.5 29.7 52.9}
set cfl2_top_x {17.3 42.1}
set ccbot_x    {66.0 76.0}
set rz_x       56.0

# ---------------------------------------------------------------------------
# Drawing procedures
# ---------------------------------------------------------------------------
set metals {m1 m2 m3 m4 m5 m6}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {n x1 y1 x2 y2 {lower 0.05} {upper 0.05}} {
    global metals
    if {$lower > 0} {
        rect [lindex $metals [expr {$n - 1}]] [expr {$x1 - $lower}] [expr {$y1 - $lower}] [expr {$x2 + $lower}] [expr {$y2 + $lower}]
    }
    rect [lindex $metals $n] [expr {$x1 - $upper}] [expr {$y1 - $upper}] [expr {$x2 + $upper}] [expr {$y2 + $upper}]
    rect via$n $x1 $y1 $x2 $y2
}

proc bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

proc pin {inst name} {
    findlabel $inst/$name
    return [lrange [box values] 0 1]
}

# Generate a device at its own place (Magic refuses a cell on an exact copy of itself),
# then move the corner of its bounding box to (x, y).
proc device {inst type x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $inst {*}$args
    select cell $inst
    set b [box values]
    move e [expr {$x - [lindex $b 0]}]um
    move n [expr {$y - [lindex $b 1]}]um
    select clear
}

# Contact columns, centre line and gate lines of a generated transistor,
# placed by its left edge and its centre line.
proc mos {inst type x yc w l nf args} {
    global geo
    device $inst $type $x [expr {$yc - $w / 2.0 - 0.5}] w $w l $l nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 {*}$args
    set label [expr {$nf == 1 ? "D" : "D0"}]
    select cell $inst
    move n [expr {$yc - [lindex [pin $inst $label] 1]}]um
    select clear
    if {$nf == 1} {
        set d [pin $inst D]
        set cols [list [lindex $d 0] [lindex [pin $inst S] 0]]
    } else {
        set d [pin $inst D0]
        set pitch [expr {[lindex [pin $inst S1] 0] - [lindex $d 0]}]
        set cols {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend cols [expr {[lindex $d 0] + $k * $pitch}]
        }
    }
    set yc [lindex $d 1]
    set h [expr {$w / 2.0}]
    set geo($inst) [dict create cols $cols yc $yc h $h \
        top [expr {$yc + $h + 0.22}] bottom [expr {$yc - $h - 0.22}] box [bbox $inst]]
}

proc geo {inst key} {
    global geo
    return [dict get $geo($inst) $key]
}

# Via1 on every other contact column (first 0 or 1), in the upper or lower half.
proc taps {inst first half} {
    set yc [geo $inst yc]
    set h [geo $inst h]
    if {$half eq "upper"} {
        set y1 [expr {$yc + 0.6}]
        set y2 [expr {$yc + $h - 0.25}]
    } else {
        set y1 [expr {$yc - $h + 0.25}]
        set y2 [expr {$yc - 0.6}]
    }
    set cols [geo $inst cols]
    for {set k $first} {$k < [llength $cols]} {incr k 2} {
        set x [lindex $cols $k]
        via 1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 0 0.05
    }
}

# Metal2 strap over one half of a row of transistors.
proc strap {first last half} {
    set yc [geo $first yc]
    set h [geo $first h]
    set x1 [expr {[lindex [geo $first cols] 0] - 0.15}]
    set x2 [expr {[lindex [geo $last cols] end] + 0.15}]
    if {$half eq "upper"} {
        rect m2 $x1 [expr {$yc + 0.5}] $x2 [expr {$yc + $h - 0.2}]
    } else {
        rect m2 $x1 [expr {$yc - $h + 0.2}] $x2 [expr {$yc - 0.5}]
    }
}

# Metal1 gate line along the top or bottom gate contacts, widened outwards.
proc gateline {side x1 x2 y} {
    if {$side eq "top"} {
        rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.22}]
    } else {
        rect m1 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.08}]
    }
}

# Substrate or well tap strip with its metal1.
proc tapstrip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    } else {
        rect nsd $x1 $y1 $x2 $y2
        rect nsc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    }
    rect m1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# Metal1 widened outwards over a resistor head, with via1 to metal2.
proc head {inst end {half 1.5}} {
    set b [geo $inst box]
    set x [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set m [expr {max($half + 0.05, 0.25)}]
    if {$end eq "top"} {
        set y [lindex $b 3]
        rect m1 [expr {$x - $half - 0.05}] [expr {$y - 0.23}] [expr {$x + $half + 0.05}] [expr {$y + 0.18}]
        rect m2 [expr {$x - $m}] [expr {$y - 0.12}] [expr {$x + $m}] [expr {$y + 0.25}]
        via 1 [expr {$x - $half}] [expr {$y - 0.07}] [expr {$x + $half}] [expr {$y + 0.13}] 0 0.05
    } else {
        set y [lindex $b 1]
        rect m1 [expr {$x - $half - 0.05}] [expr {$y - 0.18}] [expr {$x + $half + 0.05}] [expr {$y + 0.23}]
        rect m2 [expr {$x - $m}] [expr {$y - 0.25}] [expr {$x + $m}] [expr {$y + 0.12}]
        via 1 [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.07}] 0 0.05
    }
}

proc resistor {inst type x y w l} {
    global geo
    device $inst $type $x $y w $w l $l guard 0 bar 0 vias 0
    set geo($inst) [dict create box [bbox $inst]]
}

# NMOS with its gate contact up and PMOS above with its gate contact down, gates
# joined; the input lands on metal2 right of the gate.
proc pair {name x yn yp wn wp} {
    global geo min_l
    mos ${name}n sg13_lv_nmos $x $yn $wn $min_l 1 botc 0
    mos ${name}p sg13_lv_pmos [expr {$x - 0.31}] $yp $wp $min_l 1 topc 0
    set d [lindex [geo ${name}n cols] 0]
    set s [lindex [geo ${name}n cols] 1]
    set g [expr {($d + $s) / 2.0}]
    rect m1 [expr {$g - 0.13}] [expr {$yn + $wn / 2.0 + 0.3}] [expr {$g + 0.13}] [expr {$yp - $wp / 2.0 - 0.3}]
    set ym [expr {($yn + $yp) / 2.0}]
    rect m1 [expr {$g - 0.13}] [expr {$ym - 0.15}] [expr {$g + 1.0}] [expr {$ym + 0.15}]
    via 1 [expr {$g + 0.7}] [expr {$ym - 0.1}] [expr {$g + 0.9}] [expr {$ym + 0.1}] 0 0.1
    set geo($name) [dict create in [list [expr {$g + 0.8}] $ym] d $d s $s]
}

# Drain of a pair's device on metal2, source down or up to a tap strip's metal1.
proc drain {inst y} {
    set x [lindex [geo $inst cols] 0]
    via 1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0 0.05
}
proc source {inst y1 y2} {
    set x [lindex [geo $inst cols] 1]
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc inverter {name x yn yp wn wp ptap ntap} {
    global geo
    pair $name $x $yn $yp $wn $wp
    set d [dict get $geo($name) d]
    drain ${name}n $yn
    drain ${name}p $yp
    rect m2 [expr {$d - 0.15}] [expr {$yn - 0.15}] [expr {$d + 0.15}] [expr {$yp + 0.6}]
    source ${name}n $ptap $yn
    source ${name}p $yp $ntap
    dict set geo($name) out [list $d [expr {$yp + 0.4}]]
}

proc terminal {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Gate of a dummy tied to its contact columns on metal1.
proc tie {dummy} {
    global gtop
    set y [expr {[geo $dummy yc] + [geo $dummy h] - 0.2}]
    foreach x [geo $dummy cols] {
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$gtop + 0.08}]
    }
}

# Serpentine of straight segments joined head to head on metal1; the first two
# segments are joined at their feet (bottom) or at their tops (top).
proc serpentine {name type x0 ybot w l count first} {
    global geo seg_pitch
    for {set i 0} {$i < $count} {incr i} {
        resistor $name$i $type [expr {$x0 + $i * $seg_pitch}] $ybot $w $l
    }
    set odd [expr {$first eq "bottom" ? 0 : 1}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set b1 [geo $name$i box]
        set b2 [geo $name[expr {$i + 1}] box]
        if {$i % 2 == $odd} {
            set y [lindex $b1 1]
            rect m1 [expr {[lindex $b1 0] + 0.02}] [expr {$y - 0.1}] [expr {[lindex $b2 2] - 0.02}] [expr {$y + 0.23}]
        } else {
            set y [lindex $b1 3]
            rect m1 [expr {[lindex $b1 0] + 0.02}] [expr {$y - 0.23}] [expr {[lindex $b2 2] - 0.02}] [expr {$y + 0.1}]
        }
    }
}

# Supply spine on metal3 from one tap strip's metal1 to another's.
proc spine {x y1 y2} {
    rect m3 [expr {$x - 0.3}] [expr {$y1 - 0.2}] [expr {$x + 0.3}] [expr {$y2 + 0.2}]
    foreach y [list $y1 $y2] {
        via 1 [expr {$x - 0.25}] [expr {$y - 0.1}] [expr {$x + 0.25}] [expr {$y + 0.1}] 0 0.05
        via 2 [expr {$x - 0.25}] [expr {$y - 0.1}] [expr {$x + 0.25}] [expr {$y + 0.1}] 0 0.05
    }
}

# A pair's input down to y on metal3.
proc input_down {name y} {
    global geo
    lassign [dict get $geo($name) in] x yi
    via 2 [expr {$x - 0.1}] [expr {$yi - 0.1}] [expr {$x + 0.1}] [expr {$yi + 0.1}] 0
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$yi + 0.15}]
    return $x
}

# Units stand 0.1 apart, so that their TopMetal1 plates keep TM1.b, and metal5
# fills the gaps to join the bottom plates.
proc mimblock {name x0 y0 w} {
    global geo
    set pitch [expr {$w + 1.3}]
    foreach {i j} {0 0 1 0 0 1 1 1} {
        device $name$i$j cap_cmim [expr {$x0 + $i * $pitch}] [expr {$y0 + $j * $pitch}] w $w l $w
    }
    set edge [expr {2 * $pitch - 0.1}]
    rect m5 [expr {$x0 + $pitch - 0.1}] $y0 [expr {$x0 + $pitch}] [expr {$y0 + $edge}]
    rect m5 $x0 [expr {$y0 + $pitch - 0.1}] [expr {$x0 + $edge}] [expr {$y0 + $pitch}]
    set mid [expr {$pitch / 2.0}]
    rect m6 [expr {$x0 + $pitch - 2.0}] [expr {$y0 + $mid - 2.0}] [expr {$x0 + $pitch + 2.0}] [expr {$y0 + $mid + 2.0}]
    rect m6 [expr {$x0 + $pitch - 2.0}] [expr {$y0 + $pitch + $mid - 2.0}] [expr {$x0 + $pitch + 2.0}] [expr {$y0 + $pitch + $mid + 2.0}]
    rect m6 [expr {$x0 + $mid - 2.0}] [expr {$y0 + $pitch - 2.0}] [expr {$x0 + $mid + 2.0}] [expr {$y0 + $pitch + 2.0}]
    set geo($name) [dict create box [list $x0 $y0 [expr {$x0 + 2 * $pitch}] [expr {$y0 + 2 * $pitch}]]]
}

# A row of units on the same pitch, joined as in a block.
proc mimrow {name x0 y0 w count} {
    global geo
    set pitch [expr {$w + 1.3}]
    for {set i 0} {$i < $count} {incr i} {
        device $name$i cap_cmim [expr {$x0 + $i * $pitch}] $y0 w $w l $w
    }
    set mid [expr {$pitch / 2.0}]
    for {set i 1} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        rect m5 [expr {$x - 0.1}] $y0 $x [expr {$y0 + $pitch - 0.1}]
        rect m6 [expr {$x - 2.0}] [expr {$y0 + $mid - 2.0}] [expr {$x + 2.0}] [expr {$y0 + $mid + 2.0}]
    }
    set geo($name) [dict create box [list $x0 $y0 [expr {$x0 + $count * $pitch}] [expr {$y0 + $pitch}]]]
}

# Stacked vias from metal to+1 down to metal to.
proc stack {x1 y1 x2 y2 {from 4} {to 1}} {
    for {set n $to} {$n <= $from} {incr n} {
        via $n $x1 $y1 $x2 $y2 0.05 0.05
    }
}

cellname rename (UNNAMED) core

# ---------------------------------------------------------------------------
# S1: eight devices between two dummies
# ---------------------------------------------------------------------------
set x $s1_x
mos md1 sg13_lv_nmos $x $nrow_y $dummy_w $s1_l 1 botc 0
set x [expr {[lindex [geo md1 box] 2] + $s1_gap}]
foreach part {a b c d e f g h} {
    mos m1$part sg13_lv_nmos $x $nrow_y $s1_w $s1_l $s1_nf
    set x [expr {[lindex [geo m1$part box] 2] + $s1_gap}]
}
mos md2 sg13_lv_nmos $x $nrow_y $dummy_w $s1_l 1 botc 0

set yc    [geo m1a yc]
set gtop  [geo m1a top]
set gbot  [geo m1a bottom]
set xin1  [expr {[lindex [geo m1a cols] 0] - 0.13}]
set xin2  [expr {[lindex [geo m1h cols] end] + 0.13}]

# x1 above, vss below
foreach part {a b c d e f g h} {
    taps m1$part 0 upper
    taps m1$part 1 lower
}
strap m1a m1h upper
strap md1 md2 lower

# dummies: both columns to vss, and each gate tied to its columns
foreach dummy {md1 md2} {
    taps $dummy 0 lower
    taps $dummy 1 lower
    gateline top [expr {[lindex [geo $dummy cols] 0] - 0.13}] [expr {[lindex [geo $dummy cols] end] + 0.13}] $gtop
}
tie md1
tie md2

# IN: gate lines on both sides, joined on metal3
gateline top $xin1 $xin2 $gtop
gateline bottom 0 $xin2 $gbot
foreach inst {m1b m1g} {
    set x [expr {([lindex [geo $inst cols] 1] + [lindex [geo $inst cols] 2]) / 2.0}]
    rect m2 [expr {$x - 0.3}] [expr {$gtop - 0.08}] [expr {$x + 0.3}] [expr {$gtop + 0.22}]
    rect m2 [expr {$x - 0.3}] [expr {$gbot - 0.22}] [expr {$x + 0.3}] [expr {$gbot + 0.08}]
    via 1 [expr {$x - 0.1}] [expr {$gtop - 0.03}] [expr {$x + 0.1}] [expr {$gtop + 0.17}] 0
    via 2 [expr {$x - 0.1}] [expr {$gtop - 0.03}] [expr {$x + 0.1}] [expr {$gtop + 0.17}] 0
    via 1 [expr {$x - 0.1}] [expr {$gbot - 0.17}] [expr {$x + 0.1}] [expr {$gbot + 0.03}] 0
    via 2 [expr {$x - 0.1}] [expr {$gbot - 0.17}] [expr {$x + 0.1}] [expr {$gbot + 0.03}] 0
    rect m3 [expr {$x - 0.15}] [expr {$gbot - 0.22}] [expr {$x + 0.15}] [expr {$gtop + 0.22}]
}

# vss strap to the substrate taps at the dummies
foreach dummy {md1 md2} {
    set x1 [expr {[lindex [geo $dummy cols] 0] - 0.15}]
    set x2 [expr {[lindex [geo $dummy cols] end] + 0.15}]
    rect m2 $x1 [expr {$gbot - 0.85}] $x2 [expr {$yc - 0.5}]
    via 1 [expr {$x1 + 0.05}] [expr {$gbot - 0.8}] [expr {$x2 - 0.05}] [expr {$gbot - 0.6}] 0 0
}

# ---------------------------------------------------------------------------
# S1 and S2 loads: one row of PMOS on the vbpf line
# ---------------------------------------------------------------------------
mos m2 sg13_lv_pmos $s1_x $prow_y $load_w $load_l 60
mos m4 sg13_lv_pmos [expr {[lindex [geo m2 box] 2] + $load_gap}] $prow_y $load_w $load_l 24
foreach inst {m2 m4} {
    taps $inst 0 lower
    taps $inst 1 upper
    strap $inst $inst lower
}
strap m2 m4 upper

set pc    [geo m2 yc]
set ptop  [geo m2 top]
set pbot  [geo m2 bottom]
set vbpf1 [expr {[lindex [geo m2 cols] 0] - 0.13}]
set vbpf2 [expr {[lindex [geo m4 cols] end] + 0.13}]
gateline top $vbpf1 $vbpf2 $ptop
gateline bottom $vbpf1 $vbpf2 $pbot

# well taps above, reached from the vdd strap between the loads
set prow1 [expr {$s1_x - 0.6}]
set prow2 [expr {[lindex [geo m4 box] 2] + 0.6}]
tapstrip n $prow1 [expr {$ptop + 0.45}] $prow2 [expr {$ptop + 0.95}]
foreach inst {m2 m4} {
    foreach k {1 21 41} {
        set x [lindex [geo $inst cols] $k]
        if {$x eq ""} continue
        rect m2 [expr {$x - 0.15}] [expr {$pc + 0.5}] [expr {$x + 0.15}] [expr {$ptop + 0.85}]
        via 1 [expr {$x - 0.1}] [expr {$ptop + 0.6}] [expr {$x + 0.1}] [expr {$ptop + 0.8}] 0 0
    }
}

# ---------------------------------------------------------------------------
# S2
# ---------------------------------------------------------------------------
mos m3 sg13_lv_nmos $s2_x $nrow_y $s2_w $s2_l $s2_nf
taps m3 0 upper
taps m3 1 lower
strap m3 m3 upper
strap m3 m3 lower
gateline top [expr {$s2_x - 1.0}] [expr {[lindex [geo m3 cols] end] + 0.13}] [geo m3 top]
gateline bottom [expr {[lindex [geo m3 cols] 0] - 0.13}] [expr {[lindex [geo m3 cols] end] + 0.13}] [geo m3 bottom]

# sources down to the substrate taps
foreach k {1 7} {
    set x [lindex [geo m3 cols] $k]
    rect m2 [expr {$x - 0.15}] [expr {$gbot - 0.85}] [expr {$x + 0.15}] [expr {$yc - 0.5}]
    via 1 [expr {$x - 0.1}] [expr {$gbot - 0.8}] [expr {$x + 0.1}] [expr {$gbot - 0.6}] 0 0
}

# ---------------------------------------------------------------------------
# S3, on the loads' row
# ---------------------------------------------------------------------------
mos s3 sg13_lv_pmos [expr {[lindex [geo m4 box] 2] + 2.5}] $prow_y $s3_w $s3_l $s3_nf
taps s3 0 lower
taps s3 1 upper
strap s3 s3 lower
strap s3 s3 upper
set s3top [geo s3 top]
set s3bot [geo s3 bottom]
set xg [expr {[lindex [geo s3 cols] 0] - 0.7}]
set pullup_x [expr {[lindex [geo s3 box] 2] + 1.5}]
gateline top [expr {[lindex [geo s3 cols] 0] - 0.13}] [expr {$pullup_x + 0.6}] $s3top
gateline bottom [expr {$xg - 0.15}] [expr {[lindex [geo s3 cols] end] + 0.13}] $s3bot

# x2: the S2 load's strap to S3's gate
rect m2 [lindex [geo m4 cols] end] [expr {$pc - 1.8}] [expr {$xg + 0.15}] [expr {$pc - 0.5}]
rect m2 [expr {$xg - 0.15}] [expr {$s3bot - 0.22}] [expr {$xg + 0.15}] [expr {$pc - 0.5}]
via 1 [expr {$xg - 0.1}] [expr {$s3bot - 0.17}] [expr {$xg + 0.1}] [expr {$s3bot + 0.03}] 0 0

# well and taps over the whole row
set prow3 [expr {$pullup_x + 3.0}]
tapstrip n [expr {$prow2 + 0.5}] [expr {$s3top + 0.45}] $prow3 [expr {$s3top + 0.95}]
rect m1 [expr {$prow2 - 0.2}] [expr {$ptop + 0.57}] [expr {$prow2 + 0.8}] [expr {$ptop + 0.83}]
rect m1 [expr {$prow2 + 0.5}] [expr {$ptop + 0.57}] [expr {$prow2 + 0.8}] [expr {$s3top + 0.83}]
rect nwell [expr {$prow1 - 0.5}] [expr {$s3bot - 0.6}] [expr {$prow3 + 0.5}] [expr {$s3top + 1.3}]

# ---------------------------------------------------------------------------
# x1 sleep switch
# ---------------------------------------------------------------------------
mos ms1 sg13_lv_nmos [expr {[lindex [geo md2 box] 2] + 1.5}] $nrow_y 1 $min_l 1 botc 0
set ms1d [lindex [geo ms1 cols] 0]
set ms1s [lindex [geo ms1 cols] 1]
rect m1 [expr {$ms1s - 0.13}] [expr {$gbot - 0.7}] [expr {$ms1s + 0.13}] [expr {$yc - 0.3}]
via 1 [expr {$ms1d - 0.1}] [expr {$yc - 0.3}] [expr {$ms1d + 0.1}] [expr {$yc + 0.3}] 0 0.05

# substrate taps under the whole row
set row1 [expr {[lindex [geo md1 box] 0] - 0.3}]
set row2 [expr {[lindex [geo m3 box] 2] + 0.3}]
tapstrip p $row1 [expr {$gbot - 0.95}] $row2 [expr {$gbot - 0.45}]

# ---------------------------------------------------------------------------
# Rg ladder: common-centroid row, dummy unit at each end
# ---------------------------------------------------------------------------
set order {rd1 ru4 ru2 ru5 ru1 r0 ru6 ru3 ru7 rd2}
set k 0
foreach inst $order {
    set cx [expr {$ladder_x + $slot * ($k + 0.5)}]
    set l [expr {$inst eq "r0" ? $base_l : $unit_l}]
    resistor $inst rppd [expr {$cx - $unit_w / 2.0}] [expr {$ladder_top - $l - 0.86}] $unit_w $l
    set centre($inst) $cx
    incr k
}
foreach inst [lrange $order 1 end-1] {
    head $inst top
    head $inst bottom
}
set s3bus1 [expr {$centre(ru4) - 2.0}]
set s3bus2 [expr {$centre(ru7) + 2.0}]
rect m2 $s3bus1 [expr {$ladder_top - 0.12}] $s3bus2 [expr {$ladder_top + 0.5}]

# dummies: ends shorted over the body
foreach inst {rd1 rd2} {
    set b [geo $inst box]
    rect m1 [expr {[lindex $b 0] + 0.02}] [lindex $b 1] [expr {[lindex $b 0] + 0.5}] [lindex $b 3]
    rect m1 [lindex $b 0] [expr {[lindex $b 1] + 0.07}] [lindex $b 2] [expr {[lindex $b 1] + 0.23}]
    rect m1 [lindex $b 0] [expr {[lindex $b 3] - 0.23}] [lindex $b 2] [expr {[lindex $b 3] - 0.07}]
}

# ---------------------------------------------------------------------------
# Ladder switches, each below its unit
# ---------------------------------------------------------------------------
foreach unit {ru1 ru2 ru3 ru4 ru5 ru6 ru7} {
    set inst su[string index $unit end]
    mos $inst sg13_lv_pmos [expr {$centre($unit) - $slot / 2.0 + 0.31}] $switch_y $switch_w $min_l $switch_nf topc 0
    taps $inst 0 upper
    taps $inst 1 lower
    strap $inst $inst upper
    strap $inst $inst lower
    gateline bottom [expr {[lindex [geo $inst cols] 0] - 0.8}] [expr {[lindex [geo $inst cols] end] + 0.13}] [geo $inst bottom]
    set ybot [lindex [geo $unit box] 1]
    rect m2 [expr {$centre($unit) - 0.5}] [expr {$switch_y + 0.5}] [expr {$centre($unit) + 0.5}] [expr {$ybot + 0.12}]
}

# well taps below the gate lines, reached from the vdd strap
set swgate [geo su1 bottom]
set sw1 [expr {$vdd_x - 0.5}]
set sw2 [expr {$ladder_x + 10 * $slot + 0.3}]
tapstrip n $sw1 [expr {$swgate - 0.95}] $sw2 [expr {$swgate - 0.45}]
rect nwell [expr {$sw1 - 0.5}] [expr {$swgate - 1.4}] [expr {$sw2 + 0.5}] [expr {$switch_y + $switch_w / 2.0 + 0.7}]
foreach unit {ru1 ru2 ru3 ru4 ru5 ru6 ru7} {
    set inst su[string index $unit end]
    foreach k {1 15} {
        set x [lindex [geo $inst cols] $k]
        rect m2 [expr {$x - 0.15}] [expr {$swgate - 0.85}] [expr {$x + 0.15}] [expr {$switch_y - 0.5}]
        via 1 [expr {$x - 0.1}] [expr {$swgate - 0.8}] [expr {$x + 0.1}] [expr {$swgate - 0.6}] 0 0
    }
}

# base resistor and dummies to vdd at their lower heads
foreach inst {r0 rd1 rd2} {
    if {$inst eq "r0"} { head r0 bottom } else { head $inst bottom 1.0 }
    set ybot [lindex [geo $inst box] 1]
    rect m2 [expr {$centre($inst) - 0.5}] [expr {$swgate - 0.85}] [expr {$centre($inst) + 0.5}] [expr {$ybot + 0.12}]
    via 1 [expr {$centre($inst) - 0.4}] [expr {$swgate - 0.8}] [expr {$centre($inst) + 0.4}] [expr {$swgate - 0.6}] 0 0
}

# ---------------------------------------------------------------------------
# Code inverters and the sleep inverter
# ---------------------------------------------------------------------------
set ptap [expr {$logic_n - $inv_wn / 2.0 - 1.65}]
set ntap [expr {$logic_p + $inv_wp / 2.0 + 1.35}]
foreach bit {0 1 2} {
    inverter i$bit [lindex $code_x $bit] $logic_n $logic_p $inv_wn $inv_wp $ptap $ntap
}
# the sleep inverter's drain column stands under the pull-up's gate
inverter is [expr {$pullup_x + 0.565}] $logic_n $logic_p $inv_wn $inv_wp $ptap $ntap

# gates of the switches to their code lines
set gates {su1 0 su2 1 su3 1 su4 2 su5 2 su6 2 su7 2}
foreach bit {0 1 2} {
    set y [lindex $track_y $bit]
    rect m4 [expr {[lindex $code_x 0] - 1.0}] $y [expr {[lindex [geo su7 box] 2]}] [expr {$y + 0.4}]
    lassign [dict get $geo(i$bit) out] x yo
    via 2 [expr {$x - 0.1}] [expr {$logic_p + 0.3}] [expr {$x + 0.1}] [expr {$logic_p + 0.5}] 0
    rect m3 [expr {$x - 0.15}] [expr {$logic_p + 0.25}] [expr {$x + 0.15}] [expr {$y + 0.4}]
    via 3 [expr {$x - 0.1}] [expr {$y + 0.1}] [expr {$x + 0.1}] [expr {$y + 0.3}] 0.05 0.05
}
foreach {inst bit} $gates {
    set y [lindex $track_y $bit]
    set x [expr {[lindex [geo $inst cols] 0] - 0.55}]
    rect m2 [expr {$x - 0.3}] [expr {$swgate - 0.22}] [expr {$x + 0.3}] [expr {$swgate + 0.08}]
    via 1 [expr {$x - 0.1}] [expr {$swgate - 0.17}] [expr {$x + 0.1}] [expr {$swgate + 0.03}] 0 0
    via 2 [expr {$x - 0.1}] [expr {$swgate - 0.17}] [expr {$x + 0.1}] [expr {$swgate + 0.03}] 0 0.05
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$swgate + 0.08}]
    via 3 [expr {$x - 0.1}] [expr {$y + 0.1}] [expr {$x + 0.1}] [expr {$y + 0.3}] 0.05 0.05
}

# ---------------------------------------------------------------------------
# x2 sleep pull-up, right of S3: drain up to S3's upper gate line, gate from slpb
# ---------------------------------------------------------------------------
mos ms sg13_lv_pmos $pullup_x $prow_y $sleep_w $min_l 1 topc 0
set msd [lindex [geo ms cols] 0]
set mss [lindex [geo ms cols] 1]
set msg [expr {($msd + $mss) / 2.0}]
set msgy [geo ms bottom]
rect m1 [expr {$msd - 0.13}] [expr {$pc + 0.8}] [expr {$msd + 0.13}] $s3top
rect m2 [expr {$mss - 0.15}] [expr {$pc + 0.25}] [expr {$mss + 0.15}] [expr {$s3top + 0.85}]
via 1 [expr {$mss - 0.1}] [expr {$pc + 0.3}] [expr {$mss + 0.1}] [expr {$pc + 0.7}] 0 0
via 1 [expr {$mss - 0.1}] [expr {$s3top + 0.6}] [expr {$mss + 0.1}] [expr {$s3top + 0.8}] 0 0
lassign [dict get $geo(is) out] x yo
via 2 [expr {$x - 0.1}] [expr {$logic_p + 0.3}] [expr {$x + 0.1}] [expr {$logic_p + 0.5}] 0
rect m3 [expr {$x - 0.15}] [expr {$logic_p + 0.25}] [expr {$x + 0.15}] [expr {$msgy + 0.08}]
gateline bottom [expr {$msg - 0.3}] [expr {$msg + 0.3}] $msgy
rect m2 [expr {$msg - 0.3}] [expr {$msgy - 0.3}] [expr {$msg + 0.3}] [expr {$msgy + 0.13}]
via 1 [expr {$msg - 0.1}] [expr {$msgy - 0.17}] [expr {$msg + 0.1}] [expr {$msgy + 0.03}] 0 0
via 2 [expr {$msg - 0.1}] [expr {$msgy - 0.17}] [expr {$msg + 0.1}] [expr {$msgy + 0.03}] 0 0.05

# ---------------------------------------------------------------------------
# Feedback: Cf, Rf and the reset resistor hang between the IN and CSAOUT rails
# ---------------------------------------------------------------------------
rect m1 1.0 $in_rail 1.4 [expr {$gbot + 0.08}]
rect m2 0.9 $in_rail 45.0 [expr {$in_rail + 0.5}]
via 1 1.05 [expr {$in_rail + 0.15}] 1.35 [expr {$in_rail + 0.35}] 0 0
rect m2 0.9 $out_rail [expr {$out_x + 0.4}] [expr {$out_rail + 0.6}]

# Cf: bottom plate on IN, top plate down to the CSAOUT rail
set cfsize [expr {$cf_w + 1.2}]
device cf cap_cmim 1.0 [expr {$fb_top - $cfsize}] w $cf_w l $cf_w
rect m5 3.0 $fb_top 6.0 [expr {$in_rail + 0.5}]
foreach n {2 3 4} {
    via $n 3.2 [expr {$in_rail + 0.05}] 5.8 [expr {$in_rail + 0.45}] 0.05 0.05
}
rect m6 5.0 [expr {$out_rail - 0.6}] 8.0 [expr {$fb_top - $cfsize / 2.0}]
via 5 5.2 [expr {$out_rail - 0.4}] 7.8 [expr {$out_rail + 1.0}] 0.1 0.0
foreach n {2 3 4} {
    via $n 5.2 $out_rail 7.8 [expr {$out_rail + 0.6}] 0.05 0.05
}

# Rf: IN at the first segment's top, CSAOUT at the last one's foot
serpentine rf rhigh $rf_x [expr {$fb_top - $rf_l - 0.86}] $rf_w $rf_l 7 bottom
head rf0 top 0.15
set x [expr {$rf_x + $rf_w / 2.0}]
rect m2 [expr {$x - 0.2}] [expr {$fb_top - 0.12}] [expr {$x + 0.2}] [expr {$in_rail + 0.5}]
head rf6 bottom 0.15
set x [expr {$rf_x + 6 * $seg_pitch + $rf_w / 2.0}]
rect m2 [expr {$x - 0.2}] $out_rail [expr {$x + 0.2}] [expr {[lindex [geo rf6 box] 1] + 0.12}]

# reset resistor: CSAOUT at the first segment's foot, rr at the last one's top
serpentine rr rppd $rr_x [expr {$fb_top - 6.0 - $rr_l - 0.86}] $rr_w $rr_l 7 top
head rr0 bottom 0.15
set x [expr {$rr_x + $rr_w / 2.0}]
rect m2 [expr {$x - 0.2}] $out_rail [expr {$x + 0.2}] [expr {[lindex [geo rr0 box] 1] + 0.12}]
head rr6 top 0.15

# ---------------------------------------------------------------------------
# Reset and filter control: rslb = NOR(rst, slp), rsl = not rslb
# ---------------------------------------------------------------------------
pair na [lindex $nor_x 0] $logic_n $logic_p $inv_wn $inv_wp
pair nb [lindex $nor_x 1] $logic_n $logic_p $inv_wn $inv_wp
inverter nc [lindex $nor_x 2] $logic_n $logic_p $inv_wn $inv_wp $ptap $ntap
set ad [dict get $geo(na) d]
set as [dict get $geo(na) s]
set bd [dict get $geo(nb) d]
foreach inst {nan nbn} { drain $inst $logic_n }
foreach inst {nap nbp} { drain $inst $logic_p }
source nan $ptap $logic_n
source nbn $ptap $logic_n
source nbp $logic_p $ntap
via 1 [expr {$as - 0.1}] [expr {$logic_p - 0.1}] [expr {$as + 0.1}] [expr {$logic_p + 0.1}] 0 0.05
rect m2 [expr {$ad - 0.15}] [expr {$logic_n - 0.15}] [expr {$ad + 0.15}] [expr {$logic_p + 1.3}]
rect m2 [expr {$ad - 0.15}] [expr {$logic_n - 0.15}] [expr {$bd + 0.15}] [expr {$logic_n + 0.15}]
rect m2 [expr {$as - 0.15}] [expr {$logic_p - 0.15}] [expr {$bd + 0.15}] [expr {$logic_p + 0.15}]
lassign [dict get $geo(nc) in] x y
rect m2 [expr {$ad - 0.15}] [expr {$logic_p + 1.0}] [expr {$x + 0.2}] [expr {$logic_p + 1.3}]
rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$logic_p + 1.3}]

# one pair of tap strips and one well under all the logic
set lg1 [expr {[lindex $nor_x 0] - 1.5}]
set lg2 [expr {$pullup_x + 3.0}]
tapstrip p $lg1 [expr {$ptap - 0.35}] [expr {$rl_x + $rl_w + 0.5}] [expr {$ptap + 0.35}]
tapstrip n $lg1 [expr {$ntap - 0.35}] $lg2 [expr {$ntap + 0.35}]
rect nwell [expr {$lg1 - 0.5}] [expr {$logic_p - $inv_wp / 2.0 - 1.1}] [expr {$lg2 + 0.5}] [expr {$ntap + 0.75}]

# ---------------------------------------------------------------------------
# Reset switch (rr to IN), the load-line filter's switch (vbp to vbpf) and its dummies
# ---------------------------------------------------------------------------
foreach {name y} [list mr $reset_y mf $filter_y] {
    mos ${name}1 sg13_lv_nmos [lindex $tg_x 0] $y $tg_wn $min_l 1 topc 0
    mos ${name}2 sg13_lv_pmos [lindex $tg_x 1] $y $tg_wp $min_l 1 topc 0
    foreach inst [list ${name}1 ${name}2] {
        set g [expr {([lindex [geo $inst cols] 0] + [lindex [geo $inst cols] 1]) / 2.0}]
        set gy [geo $inst bottom]
        gateline bottom [expr {$g - 0.3}] [expr {$g + 0.3}] $gy
        rect m2 [expr {$g - 0.3}] [expr {$gy - 0.22}] [expr {$g + 0.3}] [expr {$gy + 0.08}]
        via 1 [expr {$g - 0.1}] [expr {$gy - 0.17}] [expr {$g + 0.1}] [expr {$gy + 0.03}] 0 0
        via 2 [expr {$g - 0.1}] [expr {$gy - 0.17}] [expr {$g + 0.1}] [expr {$gy + 0.03}] 0 0.05
        set gate($inst) $g
    }
    # own well with its tap on the left
    set wx [expr {[lindex [geo ${name}2 box] 0] - 0.8}]
    tapstrip n [expr {$wx + 0.2}] [expr {$y - 1.5}] [expr {$wx + 0.7}] [expr {$y + 1.5}]
    rect nwell [expr {$wx - 0.05}] [expr {$y - $tg_wp / 2.0 - 1.0}] [expr {[lindex [geo ${name}2 box] 2] + 0.1}] [expr {$y + $tg_wp / 2.0 + 0.7}]
    set welltap($name) [expr {$wx + 0.45}]
}

# reset switch: sources up to the IN rail, drains and the well to rr
foreach inst {mr1 mr2} {
    set sx [lindex [geo $inst cols] 1]
    rect m1 [expr {$sx - 0.13}] $reset_y [expr {$sx + 0.13}] [expr {$in_rail + 0.5}]
    via 1 [expr {$sx - 0.1}] [expr {$in_rail + 0.1}] [expr {$sx + 0.1}] [expr {$in_rail + 0.4}] 0 0
    drain $inst $reset_y
}
set x [expr {$rr_x + 6 * $seg_pitch + $rr_w / 2.0}]
rect m2 [expr {$x - 0.2}] [expr {$fb_top - 6.12}] [expr {$x + 0.2}] [expr {$reset_y + 0.2}]
rect m2 [expr {$x - 0.2}] [expr {$reset_y - 0.2}] [expr {[lindex [geo mr2 cols] 0] + 0.15}] [expr {$reset_y + 0.2}]
via 1 [expr {$welltap(mr) - 0.1}] [expr {$reset_y - 0.1}] [expr {$welltap(mr) + 0.1}] [expr {$reset_y + 0.1}] 0 0

# filter switch: vbp on the drains, vbpf on the sources; its well on vdd
foreach inst {mf1 mf2} {
    set dx [lindex [geo $inst cols] 0]
    set sx [lindex [geo $inst cols] 1]
    via 1 [expr {$dx - 0.1}] [expr {$filter_y + 0.5}] [expr {$dx + 0.1}] [expr {$filter_y + 0.7}] 0 0.05
    via 1 [expr {$sx - 0.1}] [expr {$filter_y - 0.7}] [expr {$sx + 0.1}] [expr {$filter_y - 0.5}] 0 0.05
}
rect m1 [expr {$welltap(mf) - 0.13}] $ntap [expr {$welltap(mf) + 0.13}] [expr {$filter_y - 1.2}]

# load-line filter resistor: vbp at the first foot, vbpf at the last top
serpentine rfl rhigh $rfl_x $rfl_y $rfl_w $rfl_l 3 top
head rfl0 bottom 0.15
head rfl2 top 0.15
set vbpx [expr {$rfl_x + $rfl_w / 2.0}]
set vbpfx [expr {$rfl_x + 2 * $seg_pitch + $rfl_w / 2.0}]
rect m2 [lindex [geo mf1 cols] 0] [expr {$filter_y + 0.45}] [expr {$vbpx + 0.2}] [expr {$filter_y + 0.75}]
rect m2 [lindex [geo mf1 cols] 1] [expr {$filter_y - 0.75}] [expr {$vbpfx + 0.2}] [expr {$filter_y - 0.45}]
set rfltop [lindex [geo rfl2 box] 3]
rect m2 [expr {$vbpfx - 0.2}] [expr {$filter_y - 0.75}] [expr {$vbpfx + 0.2}] [expr {$rfltop + 0.12}]

# rsl and rslb lanes on metal3, up past both switches
lassign [dict get $geo(nc) out] x y
via 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0
rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] 9.4
via 3 [expr {$x - 0.1}] 9.1 [expr {$x + 0.1}] 9.3 0.05
rect m4 [expr {$gate(mr1) - 0.15}] 9.0 [expr {$x + 0.15}] 9.4
via 3 [expr {$gate(mr1) - 0.1}] 9.1 [expr {$gate(mr1) + 0.1}] 9.3 0.05
rect m3 [expr {$gate(mr1) - 0.15}] 9.0 [expr {$gate(mr1) + 0.15}] [expr {[geo mr1 bottom] + 0.08}]
via 2 [expr {$gate(mr2) - 0.1}] [expr {$logic_p + 1.05}] [expr {$gate(mr2) + 0.1}] [expr {$logic_p + 1.25}] 0
rect m3 [expr {$gate(mr2) - 0.15}] [expr {$logic_p + 1.0}] [expr {$gate(mr2) + 0.15}] [expr {[geo mr2 bottom] + 0.08}]

# half-size dummies on vbpf, the PMOS in the switch's well
mos mfd1 sg13_lv_nmos [lindex $tg_x 0] $half_y $half_wn $min_l 1 topc 0
mos mfd2 sg13_lv_pmos [lindex $tg_x 1] $half_y $half_wp $min_l 1 botc 0
rect nwell [expr {$welltap(mf) - 0.5}] [expr {$filter_y + $tg_wp / 2.0}] [expr {[lindex [geo mfd2 box] 2] + 0.1}] [expr {$half_y + $half_wp / 2.0 + 0.7}]

# Each dummy's gate crosses to the other lane on a metal2 jog, rslb to the NMOS and rsl
# to the PMOS: a dummy stands in its own type's column but takes the other switch's gate.
set rsl  $gate(mf1)
set rslb $gate(mf2)
set y [geo mfd1 bottom]
gateline bottom [expr {$rsl - 0.3}] [expr {$rsl + 0.3}] $y
rect m2 [expr {$rsl - 0.3}] [expr {$y - 0.22}] [expr {$rslb + 0.3}] [expr {$y + 0.08}]
via 1 [expr {$rsl - 0.1}] [expr {$y - 0.17}] [expr {$rsl + 0.1}] [expr {$y + 0.03}] 0 0
via 2 [expr {$rslb - 0.1}] [expr {$y - 0.17}] [expr {$rslb + 0.1}] [expr {$y + 0.03}] 0 0.05
set y [geo mfd2 top]
gateline top [expr {$rslb - 0.3}] [expr {$rslb + 0.3}] $y
rect m2 [expr {$rsl - 0.3}] [expr {$y - 0.08}] [expr {$rslb + 0.3}] [expr {$y + 0.22}]
via 1 [expr {$rslb - 0.1}] [expr {$y - 0.03}] [expr {$rslb + 0.1}] [expr {$y + 0.17}] 0 0
via 2 [expr {$rsl - 0.1}] [expr {$y - 0.03}] [expr {$rsl + 0.1}] [expr {$y + 0.17}] 0 0.05

# both columns of both dummies on one metal2 bar to vbpf
foreach inst {mfd1 mfd2} {
    foreach x [geo $inst cols] {
        via 1 [expr {$x - 0.1}] [expr {$half_y - 0.1}] [expr {$x + 0.1}] [expr {$half_y + 0.1}] 0 0
    }
}
rect m2 [expr {[lindex [geo mfd1 cols] 0] - 0.15}] [expr {$half_y - 0.15}] [expr {$vbpfx + 0.2}] [expr {$half_y + 0.15}]

# ---------------------------------------------------------------------------
# CSAOUT: S3's drains and RL on a metal4 bus, down to the feedback rail
# ---------------------------------------------------------------------------
set ybus 35.9
set rlx2 [expr {$rl_x + $rl_w}]
rect m4 [expr {$out_x - 0.2}] $ybus [expr {$rlx2 - 1.8}] [expr {$ybus + 0.8}]
via 2 [expr {$out_x - 0.1}] [expr {$out_rail + 0.2}] [expr {$out_x + 0.1}] [expr {$out_rail + 0.4}] 0
rect m3 [expr {$out_x - 0.15}] [expr {$out_rail + 0.15}] [expr {$out_x + 0.15}] [expr {$ybus + 0.6}]
via 3 [expr {$out_x - 0.1}] [expr {$ybus + 0.3}] [expr {$out_x + 0.1}] [expr {$ybus + 0.5}] 0
foreach k {7 15 23} {
    set x [lindex [geo s3 cols] $k]
    via 2 [expr {$x - 0.1}] [expr {$pc - 1.7}] [expr {$x + 0.1}] [expr {$pc - 0.9}] 0
    rect m3 [expr {$x - 0.15}] $ybus [expr {$x + 0.15}] [expr {$pc - 0.85}]
    via 3 [expr {$x - 0.1}] [expr {$ybus + 0.3}] [expr {$x + 0.1}] [expr {$ybus + 0.5}] 0
}

# s3: S3's sources down to the ladder's bus
foreach k {3 11 19} {
    set x [lindex [geo s3 cols] $k]
    via 2 [expr {$x - 0.1}] [expr {$pc + 0.9}] [expr {$x + 0.1}] [expr {$pc + 1.7}] 0
    rect m3 [expr {$x - 0.15}] [expr {$ladder_top - 0.1}] [expr {$x + 0.15}] [expr {$pc + 1.75}]
    via 2 [expr {$x - 0.1}] [expr {$ladder_top - 0.05}] [expr {$x + 0.1}] [expr {$ladder_top + 0.4}] 0
}

# RL: CSAOUT at the top, vss at the foot
resistor rl rppd $rl_x [expr {$ladder_top - $rl_l - 0.86}] $rl_w $rl_l
head rl top
head rl bottom
set x [expr {$rl_x + $rl_w / 2.0}]
via 2 [expr {$x - 1.0}] [expr {$ladder_top - 0.05}] [expr {$x + 1.0}] [expr {$ladder_top + 0.15}] 0
rect m3 [expr {$x - 1.05}] [expr {$ladder_top - 0.1}] [expr {$x + 1.05}] [expr {$ybus + 0.8}]
via 3 [expr {$x - 1.0}] [expr {$ybus + 0.1}] [expr {$x + 1.0}] [expr {$ybus + 0.7}] 0
set yb [lindex [geo rl box] 1]
via 2 [expr {$x - 1.0}] [expr {$yb - 0.15}] [expr {$x + 1.0}] [expr {$yb + 0.05}] 0
rect m3 [expr {$x - 1.05}] [expr {$ptap - 0.2}] [expr {$x + 1.05}] [expr {$yb + 0.1}]
via 2 [expr {$x - 1.0}] [expr {$ptap - 0.1}] [expr {$x + 1.0}] [expr {$ptap + 0.1}] 0 0.05
via 1 [expr {$x - 1.0}] [expr {$ptap - 0.1}] [expr {$x + 1.0}] [expr {$ptap + 0.1}] 0 0

# ---------------------------------------------------------------------------
# Supply spines on metal3 between the tap strips
# ---------------------------------------------------------------------------
set nstrip [expr {$gbot - 0.7}]
set pstrip [expr {$ptop + 0.7}]
spine $vss_x $ptap $nstrip
spine $vdd_x $ntap $pstrip
via 1 [expr {$vdd_x - 0.25}] [expr {$swgate - 0.8}] [expr {$vdd_x + 0.25}] [expr {$swgate - 0.6}] 0 0.05
via 2 [expr {$vdd_x - 0.25}] [expr {$swgate - 0.8}] [expr {$vdd_x + 0.25}] [expr {$swgate - 0.6}] 0 0.05

# ---------------------------------------------------------------------------
# x1 and x2 between the rows
# ---------------------------------------------------------------------------
foreach inst {m1a m1c m1d m1e m1f m1h} {
    set x [expr {([lindex [geo $inst cols] 2] + [lindex [geo $inst cols] 3]) / 2.0}]
    via 2 [expr {$x - 0.1}] [expr {$yc + 0.8}] [expr {$x + 0.1}] [expr {$yc + 1.9}] 0
    rect m3 [expr {$x - 0.15}] [expr {$yc + 0.75}] [expr {$x + 0.15}] [expr {$pc - 0.75}]
    via 2 [expr {$x - 0.1}] [expr {$pc - 1.6}] [expr {$x + 0.1}] [expr {$pc - 0.8}] 0
}
foreach k {4 7} {
    set x [lindex [geo m3 cols] $k]
    via 2 [expr {$x - 0.1}] [expr {$yc + 0.8}] [expr {$x + 0.1}] [expr {$yc + 1.9}] 0
    rect m3 [expr {$x - 0.15}] [expr {$yc + 0.75}] [expr {$x + 0.15}] [expr {$pc - 0.75}]
    via 2 [expr {$x - 0.1}] [expr {$pc - 1.6}] [expr {$x + 0.1}] [expr {$pc - 0.8}] 0
}

# S2's gate from the loads' x1 strap
set x [expr {$s2_x - 0.6}]
set g2 [geo m3 top]
rect m2 [expr {$x - 0.3}] [expr {$g2 - 0.08}] [expr {$x + 0.3}] [expr {$g2 + 0.22}]
via 1 [expr {$x - 0.1}] [expr {$g2 - 0.03}] [expr {$x + 0.1}] [expr {$g2 + 0.17}] 0 0
via 2 [expr {$x - 0.1}] [expr {$g2 - 0.03}] [expr {$x + 0.1}] [expr {$g2 + 0.17}] 0 0.05
rect m3 [expr {$x - 0.15}] [expr {$g2 - 0.08}] [expr {$x + 0.15}] [expr {$pc - 0.75}]
via 2 [expr {$x - 0.1}] [expr {$pc - 1.6}] [expr {$x + 0.1}] [expr {$pc - 0.8}] 0

# x1 sleep switch: drain up to the loads' x1 strap
via 2 [expr {$ms1d - 0.1}] [expr {$yc - 0.25}] [expr {$ms1d + 0.1}] [expr {$yc + 0.25}] 0
rect m3 [expr {$ms1d - 0.15}] [expr {$yc - 0.3}] [expr {$ms1d + 0.15}] [expr {$pc - 0.75}]
via 2 [expr {$ms1d - 0.1}] [expr {$pc - 1.6}] [expr {$ms1d + 0.1}] [expr {$pc - 0.8}] 0

# vbpf up to the loads' lower gate line
set x $vbpfx
via 2 [expr {$x - 0.1}] [expr {$rfltop - 0.1}] [expr {$x + 0.1}] [expr {$rfltop + 0.1}] 0
rect m3 [expr {$x - 0.15}] [expr {$rfltop - 0.1}] [expr {$x + 0.15}] [expr {$pbot + 0.08}]
rect m2 [expr {$x - 0.3}] [expr {$pbot - 0.22}] [expr {$x + 0.3}] [expr {$pbot + 0.08}]
via 1 [expr {$x - 0.1}] [expr {$pbot - 0.17}] [expr {$x + 0.1}] [expr {$pbot + 0.03}] 0 0
via 2 [expr {$x - 0.1}] [expr {$pbot - 0.17}] [expr {$x + 0.1}] [expr {$pbot + 0.03}] 0 0

# ---------------------------------------------------------------------------
# slp: one metal4 line under the logic to the NOR, the sleep inverter and the x1 switch
# ---------------------------------------------------------------------------
set ms1g [expr {($ms1d + $ms1s) / 2.0}]
set ms1gy [geo ms1 top]
set slpx [expr {$ms1g + 0.6}]
gateline top [expr {$ms1g - 0.3}] [expr {$slpx + 0.3}] $ms1gy
rect m2 [expr {$slpx - 0.3}] [expr {$ms1gy - 0.08}] [expr {$slpx + 0.3}] [expr {$ms1gy + 0.22}]
via 1 [expr {$slpx - 0.1}] [expr {$ms1gy - 0.03}] [expr {$slpx + 0.1}] [expr {$ms1gy + 0.17}] 0 0
via 2 [expr {$slpx - 0.1}] [expr {$ms1gy - 0.03}] [expr {$slpx + 0.1}] [expr {$ms1gy + 0.17}] 0 0
rect m3 [expr {$slpx - 0.15}] 0.3 [expr {$slpx + 0.15}] [expr {$ms1gy + 0.22}]
set xs [input_down is 0.3]
rect m4 [expr {$slpx - 0.2}] 0.3 [expr {$xs + 0.2}] 0.7
foreach x [list $slpx [input_down nb 0] $xs] {
    via 3 [expr {$x - 0.1}] 0.4 [expr {$x + 0.1}] 0.6 0.05 0
}

# ---------------------------------------------------------------------------
# MIM blocks: 2 x 2 units and a row of four, bottom plates abutted, top plates on TopMetal1
# ---------------------------------------------------------------------------
mimblock cfl $cfl_x $mim_y $cfl_unit
mimblock cc $cc_x $mim_y $cc_unit

# The filter's other four units stand in a row over both blocks, not right of Cc:
# tests/faults/miller_units.patch draws its second Cc block there.
mimrow cfl2 $cfl_x $cfl2_y $cfl_unit 4

# row to the filter's block: bottom plates on metal5, top plates on TopMetal1
set y1 [lindex [geo cfl box] 3]
foreach x $cfl2_vdd_x {
    rect m5 [expr {$x - 1.0}] [expr {$y1 - 0.6}] [expr {$x + 1.0}] [expr {$cfl2_y + 0.6}]
}
foreach x $cfl2_top_x {
    rect m6 [expr {$x - 2.0}] [expr {$y1 - 4.0}] [expr {$x + 2.0}] [expr {$cfl2_y + 4.0}]
}

# load-line filter: bottom plate on the well taps (vdd), top plate on the loads' upper gate line
foreach x $cfl_vdd_x {
    rect m4 [expr {$x - 0.5}] [expr {$pstrip - 0.2}] [expr {$x + 0.5}] [expr {$mim_y + 0.55}]
    via 4 [expr {$x - 0.4}] [expr {$mim_y + 0.1}] [expr {$x + 0.4}] [expr {$mim_y + 0.45}] 0.05 0.05
    stack [expr {$x - 0.4}] [expr {$pstrip - 0.1}] [expr {$x + 0.4}] [expr {$pstrip + 0.1}] 3
}
set x $cfl_top_x
rect m6 [expr {$x - 1.3}] [expr {$mim_y - 2.7}] [expr {$x + 1.3}] [expr {$mim_y + 4.0}]
rect m5 [expr {$x - 1.3}] [expr {$mim_y - 2.7}] [expr {$x + 1.3}] [expr {$mim_y - 0.5}]
via 5 [expr {$x - 0.8}] [expr {$mim_y - 2.3}] [expr {$x + 0.8}] [expr {$mim_y - 0.9}] 0 0
rect m4 [expr {$x - 0.5}] [expr {$ptop - 0.1}] [expr {$x + 0.5}] [expr {$mim_y - 1.0}]
via 4 [expr {$x - 0.4}] [expr {$mim_y - 2.0}] [expr {$x + 0.4}] [expr {$mim_y - 1.2}] 0.05 0.05
rect m2 [expr {$x - 0.3}] [expr {$ptop - 0.08}] [expr {$x + 0.3}] [expr {$ptop + 0.22}]
stack [expr {$x - 0.3}] [expr {$ptop - 0.03}] [expr {$x + 0.3}] [expr {$ptop + 0.17}] 3

# Miller capacitor: bottom plate (x2) from the S2 load's drains, top plate (ccm) to Rz
foreach x $ccbot_x {
    via 2 [expr {$x - 0.1}] [expr {$pc - 1.6}] [expr {$x + 0.1}] [expr {$pc - 0.8}] 0
    rect m3 [expr {$x - 0.15}] [expr {$pc - 1.65}] [expr {$x + 0.15}] [expr {$mim_y + 0.5}]
    via 3 [expr {$x - 0.3}] [expr {$mim_y + 0.1}] [expr {$x + 0.3}] [expr {$mim_y + 0.45}] 0.05
    via 4 [expr {$x - 0.3}] [expr {$mim_y + 0.1}] [expr {$x + 0.3}] [expr {$mim_y + 0.45}] 0.05
}
resistor rz rppd $rz_x [expr {$pstrip + 0.9}] $rz_w $rz_l
head rz top 0.8
head rz bottom 0.8
set rzb [geo rz box]
set x [expr {$rz_x + $rz_w / 2.0}]
set y [lindex $rzb 1]
via 2 [expr {$x - 0.1}] [expr {$y - 0.13}] [expr {$x + 0.1}] [expr {$y + 0.07}] 0
rect m3 [expr {$x - 0.15}] [expr {$pc - 1.65}] [expr {$x + 0.15}] [expr {$y + 0.12}]
via 2 [expr {$x - 0.1}] [expr {$pc - 1.6}] [expr {$x + 0.1}] [expr {$pc - 0.8}] 0
set y [lindex $rzb 3]
rect m5 [expr {$x - 1.1}] [expr {$y - 0.3}] [expr {$x + 1.2}] [expr {$y + 2.6}]
stack [expr {$x - 0.5}] [expr {$y - 0.07}] [expr {$x + 0.5}] [expr {$y + 0.13}] 4 2
via 5 [expr {$x - 0.65}] [expr {$y + 0.95}] [expr {$x + 0.75}] [expr {$y + 2.05}] 0 0
rect m6 [expr {$x - 1.2}] [expr {$y + 0.4}] [expr {$cc_x + 4.0}] [expr {$y + 2.6}]

# Inner nets named for the benches (labels, not ports)
set x [expr {$rz_x + $rz_w / 2.0}]
box values [expr {$x - 0.15}]um [expr {$pc - 1.65}]um [expr {$x + 0.15}]um [expr {$pc - 1.35}]um
label x1 c m3
set x [lindex $ccbot_x 0]
box values [expr {$x - 0.15}]um [expr {$pc - 1.65}]um [expr {$x + 0.15}]um [expr {$pc - 1.35}]um
label x2 c m3

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------
set rstx [input_down na 0]
via 2 [expr {$vbpx - 0.1}] 11.85 [expr {$vbpx + 0.1}] 12.05 0
via 2 [expr {$vbpx - 0.1}] [expr {$filter_y + 0.5}] [expr {$vbpx + 0.1}] [expr {$filter_y + 0.7}] 0
rect m3 [expr {$vbpx - 0.15}] 0 [expr {$vbpx + 0.15}] [expr {$filter_y + 0.75}]
foreach bit {0 1 2} {
    set rgx($bit) [input_down i$bit 0]
}
set slpx2 [lindex [dict get $geo(nb) in] 0]

terminal in     m1 0 [expr {$gbot - 0.22}] 0.6 [expr {$gbot + 0.08}]
terminal csaout m2 0.9 $out_rail 1.5 [expr {$out_rail + 0.6}]
foreach bit {0 1 2} {
    terminal rg$bit m3 [expr {$rgx($bit) - 0.15}] 0 [expr {$rgx($bit) + 0.15}] 0.25
}
terminal vbp    m3 [expr {$vbpx - 0.15}] 0 [expr {$vbpx + 0.15}] 0.25
terminal rst    m3 [expr {$rstx - 0.15}] 0 [expr {$rstx + 0.15}] 0.25
terminal slp    m3 [expr {$slpx2 - 0.15}] 0 [expr {$slpx2 + 0.15}] 0.25
terminal vdd    m1 [expr {$prow1 + 0.12}] [expr {$pstrip - 0.13}] [expr {$prow1 + 1.0}] [expr {$pstrip + 0.13}]
terminal vss    m1 [expr {$row1 + 0.12}] [expr {$nstrip - 0.13}] [expr {$row1 + 1.0}] [expr {$nstrip + 0.13}]

gds write core.gds
writeall force

# ---------------------------------------------------------------------------
# EXTBlock and nSD over the poly resistors
# ---------------------------------------------------------------------------
# Magic writes rppd and rhigh cells without EXTBlock (111/0) and rhigh cells without
# nSD (7/0), so the GDS is rewritten with a copy of each resistor cell's pSD (14/0) on
# those layers, as the kit's own cells draw them.
proc record {type datatype data} {
    return [binary format Scc [expr {[string length $data] + 4}] $type $datatype]$data
}

proc markers {file} {
    set in [open $file rb]
    set gds [read $in]
    close $in
    set out {}
    set kind ""
    set element {}
    for {set at 0} {$at < [string length $gds]} {incr at $length} {
        binary scan $gds @${at}Sucu length type
        if {$length < 4} {
            append out [string range $gds $at end]
            break
        }
        set rec [string range $gds $at [expr {$at + $length - 1}]]
        set data [string range $rec 4 end]
        switch -- $type {
            6 { set kind [lindex [split [string trimright $data "\0"] _] 0] }
            8 { set element [list $rec]; set layer -1; continue }
            13 { binary scan $data S layer }
            14 { binary scan $data S datatype }
        }
        if {[llength $element] == 0} {
            append out $rec
            continue
        }
        lappend element $rec
        if {$type != 17} {
            continue
        }
        append out [join $element ""]
        if {$kind in {rppd rhigh} && $layer == 14 && $datatype == 0} {
            set copies [expr {$kind eq "rhigh" ? {111 7} : {111}}]
            foreach copy $copies {
                foreach r $element {
                    binary scan $r @2c t
                    append out [expr {$t == 13 ? [record 13 2 [binary format S $copy]] : $r}]
                }
            }
        }
        set element {}
    }
    set output [open $file wb]
    puts -nonewline $output $out
    close $output
}

markers core.gds
quit -noprompt
