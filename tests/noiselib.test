# ---------------------------------------------------------------------------
# noiselib.test  Known answers for the noise grouping
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches noiselib.tcl]

set cases [file join [file dirname [info script]] cases]
proc slurp {path} { set f [open $path]; set text [read $f]; close $f; return $text }
proc near {value expected tol} { expr {abs($value - $expected) <= $tol * abs($expected)} }

proc channel_groups {text} {
    lassign [noiselib::parse_netlist $text] subckts top
    set devices {}
    foreach instance $top { lappend devices {*}[noiselib::flatten $subckts $instance] }
    return [list $devices [noiselib::classify $devices x1 in]]
}

# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------
test raw-known {values by name} -body {
    set raw [noiselib::read_raw $cases/noise_small.raw]
    list [dict get $raw v(onoise_total)] [dict get $raw enc_e] [dict size $raw]
} -result {5.000000000000000e-03 2.500000000000000e+02 4}

test raw-missing {a missing file fails} -body {
    noiselib::read_raw $cases/no_such.raw
} -returnCodes error -match glob -result {*missing}

test raw-count {more variables announced than given fails} -body {
    noiselib::read_raw $cases/noise_count.raw
} -returnCodes error -match glob -result {*5 variables*}

test raw-garbled {a value that is no number fails} -body {
    noiselib::read_raw $cases/noise_garbled.raw
} -returnCodes error -match glob -result {*no number}

test raw-cut {a file cut before its values fails} -body {
    noiselib::read_raw $cases/noise_cut.raw
} -returnCodes error -match glob -result {*Values*}

# ---------------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------------
test flatten-nets {ports take the caller's nets, inner nodes the instance's path} -body {
    lassign [noiselib::parse_netlist [slurp $cases/noise_channel.spice]] subckts top
    set devices [noiselib::flatten $subckts [lindex $top 0]]
    set out {}
    foreach device $devices {
        lassign $device path model nets
        if {$path in {x1.xcore.xcsa.xm2 x1.xshf.xm2 x1.xcore.xcsa.xrf2}} { lappend out $path $nets }
    }
    set out
} -result {x1.xcore.xcsa.xm2 {x1.xcore.xcsa.x1 x1.xcore.xcsa.vbpf vdd vdd} x1.xcore.xcsa.xrf2 {x1.xcore.xcsa.rfm in 0} x1.xshf.xm2 {vdd x1.xshf.ls aout 0}}

test flatten-ports {an instance with the wrong node count fails} -body {
    lassign [noiselib::parse_netlist ".subckt a p q\nXR p q 0 rppd w=1u l=1u\n.ends a\nX1 n1 a"] subckts top
    noiselib::flatten $subckts [lindex $top 0]
} -returnCodes error -match glob -result {*2 ports*}

test parse-open {a subcircuit left open fails} -body {
    noiselib::parse_netlist ".subckt a p q\nXR p q 0 rppd w=1u l=1u\n"
} -returnCodes error -match glob -result {*not closed}

# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------
test groups-known {each device of the small channel in its group} -body {
    lassign [channel_groups [slurp $cases/noise_channel.spice]] devices groups
    set out {}
    foreach path {xcore.xcsa.xrf1 xcore.xcsa.xrf2 xcore.xcsa.xm1a xcore.xcsa.xm1b xcore.xcsa.xmd1
                  xcore.xcsa.xm2 xcore.xcsa.xm4 xcore.xcsa.xrfl xcore.xcsa.xcfl xcore.xcsa.xmfn
                  xcore.xcsa.xmfd xcore.xcsa.xrr1 xcore.xcsa.xrr2 xcore.xcsa.xcf xcore.xcsa.xm3
                  xcore.xm5 xbias.xmp0 xshf.xm1 xshf.xm2} {
        lappend out [dict get $groups x1.$path]
    }
    lappend out [dict get $groups xdrv.xn0]
} -result {rf rf s1 s1 core_other loads loads line_filter line_filter line_filter line_filter core_other core_other core_other core_other core_other bias_lines shifter shifter other}

test groups-flat {a flat core, as extracted, gives the same groups} -body {
    set text [slurp $cases/noise_channel.spice]
    set flat ".subckt core in csaout vbp vdd vss
X0 x1 in vss vss sg13_lv_nmos w=5u l=0.15u m=16
X1 x1 a/G vdd vdd sg13_lv_pmos w=4u l=0.5u m=60
X2 vbp a/G vss rhigh l=24u w=0.5u
X3 in r1/R2 vss rhigh l=24u w=0.5u
X4 r1/R2 r2/R1 vss rhigh l=24u w=0.5u
X5 r2/R1 csaout vss rhigh l=24u w=0.5u
X6 a/G vdd cap_cmim l=20u w=20u
X7 csaout x1 vdd vdd sg13_lv_pmos w=5u l=0.13u m=24
C1 r1/R2 vss 2f
.ends core"
    regsub {\.subckt core .*?\.ends core} $text $flat text
    lassign [channel_groups $text] devices groups
    set out {}
    foreach k {0 1 2 3 4 5 6 7} { lappend out [dict get $groups x1.xcore.x$k] }
    set out
} -result {s1 loads line_filter rf rf rf line_filter core_other}

test groups-no-filter {a core without the load-line filter fails} -body {
    set text [string map {"XRFL  vbp   vbpf" "XRFL  vbpx  vbpf"} [slurp $cases/noise_channel.spice]]
    channel_groups $text
} -returnCodes error -match glob -result {no single resistor chain*}

test groups-no-rf {a core without an rhigh chain from IN to CSAOUT fails} -body {
    set text [string map {"XRF2  rfm   in" "XRF2  rfm   inx"} [slurp $cases/noise_channel.spice]]
    channel_groups $text
} -returnCodes error -match glob -result {no rhigh chain*}

# ---------------------------------------------------------------------------
# Shares
# ---------------------------------------------------------------------------
test shares-known {3 and 4 mV of a 5 mV total share 36 and 64 %, in both orders} -body {
    set groups [dict create a rf b s1]
    set out {}
    foreach {va vb} {3e-3 4e-3 4e-3 3e-3} {
        set s [noiselib::shares [dict create a $va b $vb] $groups 5e-3]
        lappend out [format %.2f [dict get $s rf]] [format %.2f [dict get $s s1]] [dict get $s loads]
    }
    set out
} -result {0.36 0.64 0.0 0.64 0.36 0.0}

test shares-from-raw {the raw file's device totals give the shares} -body {
    lassign [channel_groups [slurp $cases/noise_channel.spice]] devices groups
    set raw [noiselib::read_raw $cases/noise_small.raw]
    set few {}
    foreach device $devices {
        if {[lindex $device 0] in {x1.xcore.xcsa.xrf1 x1.xcore.xcsa.xm1a}} { lappend few $device }
    }
    set s [noiselib::shares [noiselib::device_noise $raw $few] $groups [dict get $raw v(onoise_total)]]
    list [near [dict get $s rf] 0.36 1e-9] [near [dict get $s s1] 0.64 1e-9]
} -result {1 1}

test shares-sum {devices that do not add up to the total fail} -body {
    noiselib::shares [dict create a 3e-3 b 4e-3] [dict create a rf b s1] 10e-3
} -returnCodes error -match glob -result {*adds up*}

test shares-ungrouped {a device without a group fails} -body {
    noiselib::shares [dict create a 3e-3 c 4e-3] [dict create a rf b s1] 5e-3
} -returnCodes error -match glob -result {c has no group}

test noise-missing {a device without its total in the raw file fails} -body {
    lassign [channel_groups [slurp $cases/noise_channel.spice]] devices groups
    noiselib::device_noise [noiselib::read_raw $cases/noise_small.raw] $devices
} -returnCodes error -match glob -result {no noise total*}

cleanupTests
