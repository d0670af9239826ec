# ---------------------------------------------------------------------------
# cellnet.tcl  The logic's mapped netlist as kit-cell SPICE
# ---------------------------------------------------------------------------
# yosys maps rtl/cal_sar.sv to the kit's cells (the typical Liberty); each module of its JSON
# netlist becomes a .subckt of the kit's transistor-level cells, with the port order of the kit's
# SPICE file. Constant bits go to the cell rails.

package require json

namespace eval cellnet {
    variable lib   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    variable spice $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
}

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------
# Hierarchy kept: a module of its own stays a .subckt of its own.
proc cellnet::synth {sources top dir} {
    variable lib
    set ys [file join $dir synth.ys]
    set f [open $ys w]
    puts $f "read_liberty -lib $lib"
    puts $f "read_slang --keep-hierarchy $sources"
    puts $f "synth -top $top"
    puts $f "dfflibmap -liberty $lib"
    puts $f "abc -liberty $lib"
    puts $f "opt_clean"
    puts $f "stat -liberty $lib"
    puts $f "write_json [file join $dir $top.json]"
    close $f
    if {[catch {exec yosys -q -l [file join $dir synth.log] $ys} err]} {
        error "yosys stopped (synth.log in $dir): [lindex [split $err \n] 0]"
    }
    return [file join $dir $top.json]
}

# ---------------------------------------------------------------------------
# Kit cells: pin order
# ---------------------------------------------------------------------------
proc cellnet::pins {} {
    variable spice
    set f [open $spice]; set text [read $f]; close $f
    set pins {}
    foreach {- name ports} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $text] {
        dict set pins $name [string trim $ports]
    }
    return $pins
}

# ---------------------------------------------------------------------------
# JSON to SPICE
# ---------------------------------------------------------------------------
# rails: module -> {power ground} of its instances' rails where a module sits on a rail other
# than its parent's (the switched domain); such a rail becomes an extra port of the top. A
# module's name is matched as a prefix: yosys names a kept module after its instance.
# drop: instance names left out, each with the net its output is tied to instead.
proc cellnet::spice {json {rails {}} {drop {}}} {
    set f [open $json]; set data [json::json2dict [read $f]]; close $f
    set pins [pins]
    set modules [dict get $data modules]
    set out ""
    set counts {}
    dict for {mname m} $modules {
        if {[dict exists $m attributes blackbox] || [dict exists $m attributes lib_blackbox]} continue
        # public names first; a hidden net is n<bit>
        set names {}
        dict for {nname n} [dict get $m netnames] {
            if {[dict exists $n hide_name] && [dict get $n hide_name]} continue
            set w [llength [dict get $n bits]]
            set i 0
            foreach bit [dict get $n bits] {
                if {[string is integer -strict $bit] && ![dict exists $names $bit]} {
                    set name [expr {$w > 1 ? "${nname}_$i" : $nname}]
                    dict set names $bit [regsub -all {[^A-Za-z0-9_]} $name _]
                }
                incr i
            }
        }
        set net [list apply {{names bit} {
            if {$bit in {0 x z}} { return VSS }
            if {$bit eq "1"} { return VDD }
            if {[dict exists $names $bit]} { return [dict get $names $bit] }
            return n$bit
        }} $names]
        # a port on a net that another port already names (PWR is EN) gets a 0 V link
        set ports {}
        set links ""
        dict for {pname p} [dict get $m ports] {
            set w [llength [dict get $p bits]]
            set i 0
            foreach bit [dict get $p bits] {
                set node [{*}$net $bit]
                if {$node in $ports || $node in {VDD VSS}} {
                    set alias [expr {$w > 1 ? "${pname}_$i" : $pname}]
                    append links "Vlink_$alias $alias $node 0\n"
                    set node $alias
                }
                lappend ports $node
                incr i
            }
        }
        set extra {}
        dict for {sub r} $rails {
            foreach rail $r { if {$rail ni {VDD VSS} && $rail ni $extra} { lappend extra $rail } }
        }
        set body $links
        set n 0
        dict for {iname c} [dict get $m cells] {
            set type [dict get $c type]
            set conn [dict get $c connections]
            if {[dict exists $drop $iname]} {
                set tie [dict get $drop $iname]
                dict for {pin dir} [dict get $c port_directions] {
                    if {$dir ne "output"} continue
                    set o [{*}$net [lindex [dict get $conn $pin] 0]]
                    append body "* $iname ($type) left out, its output $o tied to $tie\nVtie_$iname $o $tie 0\n"
                }
                continue
            }
            incr n
            if {[dict exists $modules $type] && ![dict exists $modules $type attributes blackbox]} {
                set sub [dict get $modules $type]
                set args {}
                dict for {pname p} [dict get $sub ports] {
                    foreach bit [dict get $conn $pname] { lappend args [{*}$net $bit] }
                }
                set r {VDD VSS}
                dict for {key rail} $rails { if {[string match $key* $type]} { set r $rail } }
                append body "X$n $args $r [regsub -all {[^A-Za-z0-9_]} $type _]\n"
                continue
            }
            if {![dict exists $pins $type]} { error "$type is not in the kit's SPICE netlist" }
            set args {}
            foreach pin [dict get $pins $type] {
                if {$pin in {VDD VSS}} { lappend args $pin; continue }
                if {![dict exists $conn $pin]} { error "$iname ($type): pin $pin unconnected" }
                lappend args [{*}$net [lindex [dict get $conn $pin] 0]]
            }
            dict incr counts $type
            append body "X$n $args $type\n"
        }
        set top [expr {[dict exists $m attributes top] ? " (top)" : ""}]
        set extra [expr {[llength $extra] && [dict exists $m attributes top] ? $extra : {}}]
        append out "* $mname$top: $n instances\n"
        set sname [regsub -all {[^A-Za-z0-9_]} $mname _]
        append out ".subckt $sname $ports $extra VDD VSS\n$body.ends $sname\n\n"
    }
    return [list $out $counts]
}
