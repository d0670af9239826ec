# ---------------------------------------------------------------------------
# rowlib.tcl  Which rows of a bench run bind the user's target
# ---------------------------------------------------------------------------
# The make targets that run one bench at one corner (wake, enc, model-check) exit non-zero only
# when a row of the specification that binds at that corner is missed or not measured. Stretch
# rows and the project's own rows are printed as missed, and a row limited to other corners is
# printed as not judged there. The verdict of each row is signoff's own line.

namespace eval rowlib {}

# The specification's rows from the locked limits file: name -> {stretch corners}, corners
# empty for a row that holds at every corner.
proc rowlib::locked_rows {path} {
    if {![file readable $path]} { error "$path is missing" }
    set f [open $path]; set text [read $f]; close $f
    set rows [dict create]
    set name ""
    foreach line [concat [split $text \n] {{[[end]]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$name ne ""} { dict set rows $name [list $stretch $corners] }
            set name ""
            set inspec [expr {$line eq {[[spec]]}}]
            set stretch 0
            set corners {}
            continue
        }
        if {![info exists inspec] || !$inspec} continue
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> n]} { set name $n }
        if {[regexp {^stretch\s*=\s*(true|false)} $line -> s]} { set stretch [expr {$s eq "true"}] }
        if {[regexp {^corners\s*=\s*\[(.*)\]} $line -> list]} {
            set corners [regexp -all -inline {[^\s",]+} $list]
        }
    }
    if {![dict size $rows]} { error "$path holds no \[\[spec\]\] row" }
    return $rows
}

# Judge signoff's row lines at one corner: returns {lines misses}, lines being what to print
# and misses the binding rows that were missed or not measured. own holds the project's rows
# (the same form), whose corner lists are honoured as well.
proc rowlib::judge {output corner rows {own {}}} {
    set lines {}
    set misses {}
    set seen 0
    foreach line [split $output \n] {
        if {![string match "row *" $line]} continue
        if {![regexp {^row (\S+), (met|missed|not measured)\M(.*)$} $line -> row verdict rest]} {
            error "unread row line '$line'"
        }
        incr seen
        if {![dict exists $rows $row]} {
            set kind "the project's own row"
            if {[dict exists $own $row]} {
                set corners [lindex [dict get $own $row] 1]
                if {[llength $corners] && $corner ni $corners} {
                    lappend lines "$line (not judged: the project's row holds at [join $corners {, }] only)"
                    continue
                }
            }
        } else {
            lassign [dict get $rows $row] stretch corners
            if {[llength $corners] && $corner ni $corners} {
                lappend lines "$line (not judged: the row holds at [join $corners {, }] only)"
                continue
            }
            set kind [expr {$stretch ? "stretch row" : "row of the specification"}]
        }
        lappend lines "$line ($kind)"
        if {$verdict ne "met" && $kind eq "row of the specification"} { lappend misses $row }
    }
    if {!$seen} { error "no row line in the bench's output" }
    return [list $lines $misses]
}

# Print the judged rows of a make target's run and exit 1 on a binding miss, or when the rows
# cannot be judged; log names the run's full output for the message.
proc rowlib::finish {who output corner {log ""}} {
    set see [expr {$log eq "" ? "" : " (see $log)"}]
    if {[catch {rowlib::judge $output $corner [rowlib::locked_rows signoff/nuthatch.limits.toml] \
                    [rowlib::locked_rows signoff/nuthatch.toml]} result]} {
        puts $output; puts stderr "make $who: $result$see"; exit 1
    }
    lassign $result lines misses
    foreach line $lines { puts $line }
    if {[llength $misses]} {
        puts stderr "make $who: missed or not measured at $corner: [join $misses {, }]$see"; exit 1
    }
}
