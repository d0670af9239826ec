# rg_codes.tcl: the Rg code table of the third stage, code -> range of pixel capacitance.
#
# One file, read by the stability bench (benches/stability.tcl), the Makefile's checks of CD and
# RG, and the datasheet. Code 0 (largest Rg, lowest third-stage gain) serves the smallest pixels,
# where the feedback factor is largest; each higher code adds open-loop gain for a larger pixel,
# so the loop crossover and the rise time stay near the 1 pF figures. Ranges are in pF, lower
# bound included, upper bound excluded except for code 7, which ends at 5 pF.
#
# Chosen from the loop-gain sweep of the schematic at tt (csa + stage3 + shifter, Cd 1-5 pF,
# every code): the phase margin stays above 69 deg at every code and Cd, so the table is set by
# speed alone, in steps of 0.5 pF (see docs/failures.md and the stability bench's output).

namespace eval rg_codes {
    # code {lowest Cd in pF} {highest Cd in pF}
    variable table {
        0 1.0 1.5
        1 1.5 2.0
        2 2.0 2.5
        3 2.5 3.0
        4 3.0 3.5
        5 3.5 4.0
        6 4.0 4.5
        7 4.5 5.0
    }
    # The Cd grid of the stability bench, pF: 1 to 5 in 0.25 pF steps.
    variable grid {1.0 1.25 1.5 1.75 2.0 2.25 2.5 2.75 3.0 3.25 3.5 3.75 4.0 4.25 4.5 4.75 5.0}

    # The code assigned to a pixel capacitance (pF); an error outside 1-5 pF.
    proc code_for {cd} {
        variable table
        foreach {code lo hi} $table {
            if {$cd >= $lo && ($cd < $hi || ($code == 7 && $cd <= $hi))} { return $code }
        }
        error "Cd = $cd pF is outside the table (1 to 5 pF)"
    }

    # The lowest Cd (pF) that a code serves.
    proc lowest {code} {
        variable table
        foreach {c lo hi} $table { if {$c == $code} { return $lo } }
        error "no Rg code $code (0 to 7)"
    }
}
