# ---------------------------------------------------------------------------
# rg_codes.tcl  Rg code table of the third stage
# ---------------------------------------------------------------------------
# Ranges in pF, lower bound included, upper excluded; code 7 ends at 5 pF. Set by speed:
# the phase margin stays above 69 deg at every code and Cd (stability bench).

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
