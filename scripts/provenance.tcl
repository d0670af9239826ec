# ---------------------------------------------------------------------------
# provenance.tcl  Commit, date and changed inputs of a record
# ---------------------------------------------------------------------------

# Returns {commit date dirty}: the short hash of HEAD, today's date, and the inputs (paths under
# git) that differ from HEAD.
proc provenance {inputs} {
    set commit [exec git rev-parse --short HEAD]
    set date   [clock format [clock seconds] -format %Y-%m-%d]
    set dirty  {}
    foreach line [split [exec git status --porcelain --untracked-files=no -- {*}$inputs] \n] {
        if {[string trim $line] ne ""} { lappend dirty [lindex $line end] }
    }
    return [list $commit $date $dirty]
}
