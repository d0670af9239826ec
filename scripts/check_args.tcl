# ---------------------------------------------------------------------------
# check_args.tcl  Argument checks of the Makefile
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. blocks rg_codes.tcl]
set corners {tt ss_1p08_m20 ss_1p08_85 ff_1p32_m20 ff_1p32_85}
foreach {what value} $argv {
    switch -- $what {
        corner {
            if {$value ni $corners} {
                puts stderr "make: CORNER=$value is not a corner; accepted: [join $corners {, }]"
                exit 1
            }
        }
        cd {
            if {![regexp {^([0-9]+(\.[0-9]+)?)p$} $value -> pf] || $pf < 1.0 || $pf > 5.0} {
                puts stderr "make: CD=$value is not a pixel capacitance; accepted: 1p to 5p (e.g. 1p, 2.5p, 5p)"
                exit 1
            }
        }
        rg {
            if {![regexp {^[0-7]$} $value]} {
                puts stderr "make: RG=$value is not an Rg code; accepted: 0 to 7"
                exit 1
            }
        }
    }
}
