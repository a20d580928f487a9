# summaries printed by the logic testbenches

namespace eval testbench {}

# the one line of text that matches pattern, as a dict of names to its captured numbers
proc testbench::summary {text pattern names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- $pattern [string trim $line] -> {*}$names]} {
            set values [dict create]
            foreach name $names {
                dict set values $name [set $name]
            }
            lappend found $values
        }
    }
    if {[llength $found] == 0} {
        error "testbench: no summary line"
    }
    if {[llength $found] > 1} {
        error "testbench: [llength $found] summary lines"
    }
    return [lindex $found 0]
}

proc testbench::random_summary {text} {
    testbench::summary $text \
        {^logic_tb: (\d+) cycles checked, (\d+) bits, (\d+) counts, (\d+) saturated, (\d+) restarts, (\d+) mismatches$} \
        {cycles bits counts saturated restarts mismatches}
}

proc testbench::reset_summary {text} {
    testbench::summary $text {^reset_tb: (\d+) checks, (\d+) failures$} {checks failures}
}

# lines that report a failed check, without the summary
proc testbench::failure_lines {text prefix} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "$prefix: *" $line] && ![regexp "^$prefix: \\d" $line]} {
            lappend lines $line
        }
    }
    return $lines
}
