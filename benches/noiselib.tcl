# ---------------------------------------------------------------------------
# noiselib.tcl  Output noise of the channel grouped by source
# ---------------------------------------------------------------------------

namespace eval noiselib {
    # kit devices that make noise, and the name of the noise source inside each
    variable sources {
        sg13_lv_nmos {n nsg13_lv_nmos}
        sg13_lv_pmos {n nsg13_lv_pmos}
        rppd         {n nr1}
        rhigh        {n nr1}
        cap_cmim     {r r1}
    }
    variable groups {rf s1 loads line_filter bias_lines shifter core_other other}
}

# ---------------------------------------------------------------------------
# ngspice ASCII raw file of one point: vector name -> value
# ---------------------------------------------------------------------------
proc noiselib::read_raw {path} {
    if {![file readable $path]} { error "$path is missing" }
    set f [open $path]; set text [read $f]; close $f
    set vars [string first "\nVariables:\n" $text]
    set vals [string first "\nValues:\n" $text]
    if {$vars < 0 || $vals < $vars} { error "$path: no Variables and Values sections" }
    if {![regexp -line {^No\. Variables: (\d+)$} $text -> count]} { error "$path: no variable count" }
    if {![regexp -line {^No\. Points: 1$} $text]} { error "$path: not a single point" }
    set names {}
    foreach line [split [string range $text [expr {$vars + 12}] [expr {$vals - 1}]] \n] {
        if {[string trim $line] eq ""} continue
        set fields [split [string trimleft $line \t] \t]
        if {[llength $fields] < 3 || ![string is integer -strict [lindex $fields 0]]} {
            error "$path: garbled variable line '$line'"
        }
        lappend names [lindex $fields 1]
    }
    set values [regexp -all -inline {\S+} [string range $text [expr {$vals + 9}] end]]
    if {[lindex $values 0] ne "0"} { error "$path: the values do not start at point 0" }
    set values [lrange $values 1 end]
    if {[llength $names] != $count || [llength $values] != $count} {
        error "$path: $count variables, [llength $names] names and [llength $values] values"
    }
    set out [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value]} { error "$path: '$value' of $name is no number" }
        dict set out $name $value
    }
    return $out
}

# ---------------------------------------------------------------------------
# Netlist: subcircuits and top-level instances
# ---------------------------------------------------------------------------
# Returns {subckts top}: subckts maps a lower-case name to {ports instances}; an instance is
# {name nodes model}, lower case. Only X lines are kept, since the kit's devices and the blocks
# are all subcircuits; R, C, V and controlled sources make no noise in these benches.
proc noiselib::parse_netlist {text} {
    set text [string map [list "\r" ""] $text]
    regsub -all {\n\+} $text " " text
    set subckts [dict create]
    set top {}
    set current ""
    foreach line [split [string tolower $text] \n] {
        regsub {\s[;$].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set tokens [regexp -all -inline {\S+} $line]
        set head [lindex $tokens 0]
        if {$head eq ".subckt"} {
            if {$current ne ""} { error "subcircuit $current is not closed before [lindex $tokens 1]" }
            set current [lindex $tokens 1]
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {$token eq "params:" || [string first = $token] >= 0} break
                lappend ports $token
            }
            dict set subckts $current [list $ports {}]
            continue
        }
        if {$head eq ".ends"} {
            if {$current eq ""} { error ".ends outside a subcircuit" }
            set current ""
            continue
        }
        if {[string index $head 0] ne "x"} continue
        set last [llength $tokens]
        for {set i 1} {$i < [llength $tokens]} {incr i} {
            if {[string first = [lindex $tokens $i]] >= 0} { set last $i; break }
        }
        if {$last < 3} { error "instance line without nodes and model: '$line'" }
        set instance [list $head [lrange $tokens 1 [expr {$last - 2}]] [lindex $tokens [expr {$last - 1}]]]
        if {$current eq ""} {
            lappend top $instance
        } else {
            lassign [dict get $subckts $current] ports instances
            lappend instances $instance
            dict set subckts $current [list $ports $instances]
        }
    }
    if {$current ne ""} { error "subcircuit $current is not closed" }
    return [list $subckts $top]
}

# A node's net name: the one it is bound to, ground as 0, else the node under scope (the top
# level's own name where scope is empty).
proc noiselib::net {node bound scope} {
    if {[dict exists $bound $node]} { return [dict get $bound $node] }
    if {$node in {0 gnd}} { return 0 }
    return [expr {$scope eq "" ? $node : "$scope.$node"}]
}

# Leaf devices under one instance: a list of {path model nets}, nets named as ngspice names them
# (path.node inside a subcircuit, the caller's net on a port, ground as 0).
proc noiselib::flatten {subckts instance {prefix ""} {map {}}} {
    lassign $instance name nodes model
    set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
    set nets {}
    foreach node $nodes { lappend nets [net $node $map $prefix] }
    if {![dict exists $subckts $model]} { return [list [list $path $model $nets]] }
    lassign [dict get $subckts $model] ports instances
    if {[llength $ports] != [llength $nets]} {
        error "$path: $model has [llength $ports] ports, the instance [llength $nets] nodes"
    }
    set inner [dict create]
    foreach port $ports net $nets { dict set inner $port $net }
    set out {}
    foreach child $instances {
        # a child's own nodes are named under this instance's path
        lassign $child cname cnodes cmodel
        set cnets {}
        foreach node $cnodes { lappend cnets [net $node $inner $path] }
        set resolved [dict create]
        foreach node $cnodes net $cnets { dict set resolved $node $net }
        lappend out {*}[flatten $subckts [list $cname $cnodes $cmodel] $path $resolved]
    }
    return $out
}

# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------
# devices: {path model nets} under the channel instance `top` (x1). The core is read by its
# connections, so that its schematic and its flat extraction give the same groups:
#   rf           rhigh chains from IN to CSAOUT
#   line_filter  the resistor chain from the core's vbp port to the loads' gate line (vbpf), and
#                every switch, dummy and capacitor on vbp or vbpf
#   loads        PMOS with their gate on vbpf
#   s1           NMOS with their gate on IN
#   core_other   the rest of the core
#   bias_lines   the bias block;  shifter  the shifter and follower;  other  the rest
# in: the net of the channel's IN port at the top level.
proc noiselib::classify {devices top in} {
    variable sources
    set core "$top.xcore"
    set csaout "$top.csaout"
    set vbp "$top.vbp"

    # terminals of every noisy device on each net (a resistor's body terminal left out)
    set touches [dict create]
    set segments [dict create]
    foreach device $devices {
        lassign $device path model nets
        if {![dict exists $sources $model]} continue
        if {$model in {rppd rhigh}} {
            set nets [lrange $nets 0 1]
            if {[string match $core.* $path]} { dict set segments $path $nets }
        }
        foreach net $nets { dict lappend touches $net $path }
    }

    # the core's resistor chains: segments joined on nets that nothing else touches
    set root [dict create]
    dict for {path nets} $segments { dict set root $path $path }
    set inner {}
    dict for {net paths} $touches {
        if {[llength $paths] != 2} continue
        lassign $paths a b
        if {![dict exists $segments $a] || ![dict exists $segments $b] || $a eq $b} continue
        lappend inner $net
        dict set root [chain_root $root $a] [chain_root $root $b]
    }
    set ends [dict create]
    set kinds [dict create]
    foreach device $devices {
        lassign $device path model nets
        if {![dict exists $segments $path]} continue
        set r [chain_root $root $path]
        dict lappend kinds $r $model
        foreach net [dict get $segments $path] {
            if {$net ni $inner} { dict lappend ends $r $net }
        }
    }

    # the line filter's chain and the loads' gate line; Rf's chains
    set vbpf ""
    set filter {}
    set rf {}
    dict for {r nets} $ends {
        if {[llength $nets] != 2} continue
        if {$vbp in $nets} {
            lappend filter $r
            set vbpf [lindex $nets [expr {[lindex $nets 0] eq $vbp}]]
        }
        if {[lsort $nets] eq [lsort [list $in $csaout]] && [lsort -unique [dict get $kinds $r]] eq "rhigh"} {
            lappend rf $r
        }
    }
    if {[llength $filter] != 1 || $vbpf eq $vbp} { error "no single resistor chain from $vbp in the core" }
    if {![llength $rf]} { error "no rhigh chain from $in to $csaout in the core" }

    set out [dict create]
    foreach device $devices {
        lassign $device path model nets
        if {![dict exists $sources $model]} continue
        if {[string match $top.xbias.* $path]} {
            set group bias_lines
        } elseif {[string match $top.xshf.* $path]} {
            set group shifter
        } elseif {![string match $core.* $path]} {
            set group other
        } elseif {[dict exists $segments $path]} {
            set r [chain_root $root $path]
            set group [expr {$r in $filter ? "line_filter" : ($r in $rf ? "rf" : "core_other")}]
        } elseif {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            lassign $nets d g s
            if {$model eq "sg13_lv_pmos" && $g eq $vbpf && $d ne $s} {
                set group loads
            } elseif {$d in [list $vbp $vbpf] || $s in [list $vbp $vbpf]} {
                set group line_filter
            } elseif {$model eq "sg13_lv_nmos" && $g eq $in && $d ne $s} {
                set group s1
            } else {
                set group core_other
            }
        } elseif {$vbpf in $nets} {
            set group line_filter
        } else {
            set group core_other
        }
        dict set out $path $group
    }
    return $out
}

proc noiselib::chain_root {root path} {
    while {[dict get $root $path] ne $path} { set path [dict get $root $path] }
    return $path
}

# ---------------------------------------------------------------------------
# Shares
# ---------------------------------------------------------------------------
# Each device's integrated output noise (V rms) from the raw file, by its total's name.
proc noiselib::device_noise {raw devices} {
    variable sources
    set out [dict create]
    foreach device $devices {
        lassign $device path model nets
        if {![dict exists $sources $model]} continue
        lassign [dict get $sources $model] kind element
        set name "v(onoise_total_$kind.$path.$element)"
        if {![dict exists $raw $name]} { error "no noise total $name in the raw file" }
        dict set out $path [dict get $raw $name]
    }
    return $out
}

# Power share of each group in the total; the device powers must add up to the total within
# 5 %, or the noise run's contributions cannot be read as shares.
proc noiselib::shares {noise membership total} {
    variable groups
    if {![string is double -strict $total] || $total <= 0} { error "no positive total noise" }
    set power [dict create]
    foreach g $groups { dict set power $g 0.0 }
    set sum 0.0
    dict for {path v} $noise {
        if {![dict exists $membership $path]} { error "$path has no group" }
        set g [dict get $membership $path]
        dict set power $g [expr {[dict get $power $g] + $v * $v}]
        set sum [expr {$sum + $v * $v}]
    }
    set t2 [expr {$total * $total}]
    if {abs($sum - $t2) > 0.05 * $t2} {
        error [format "the devices' noise adds up to %.4g V rms against a total of %.4g V rms" [expr {sqrt($sum)}] $total]
    }
    set out [dict create]
    dict for {g p} $power { dict set out $g [expr {$p / $t2}] }
    return $out
}
