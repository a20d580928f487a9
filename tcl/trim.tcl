# production trim: every code read through the period counter, the code nearest the target kept

namespace eval trim {
    variable target 2e6
    variable clock 50e6
    variable periods 16
    variable reads 8
    variable saturated 2047
}

# slow frequency from counter reads at one code; a saturated read means slow below the counter's range
proc trim::frequency {counts} {
    variable clock
    variable periods
    variable reads
    variable saturated
    if {[llength $counts] != $reads} {
        error "trim: [llength $counts] counter reads, $reads expected"
    }
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 1 || $count > $saturated} {
            error "trim: counter read '$count' is not a count from 1 to $saturated"
        }
        if {$count == $saturated} {
            return 0.0
        }
    }
    return [expr {$periods * $clock * $reads / double([tcl::mathop::+ {*}$counts])}]
}

# read_counts is a command prefix called with a code and a number of reads,
# returning that many counter values taken at the code
proc trim::search {read_counts} {
    variable target
    variable reads
    set frequencies [dict create]
    set chosen {}
    for {set code 0} {$code < 16} {incr code} {
        set frequency [frequency [{*}$read_counts $code $reads]]
        dict set frequencies $code $frequency
        if {$frequency > 0 && ($chosen eq {} || abs($frequency - $target) < abs([dict get $frequencies $chosen] - $target))} {
            set chosen $code
        }
    }
    if {$chosen eq {}} {
        error "trim: every code saturated the counter"
    }
    return [dict create code $chosen frequencies $frequencies]
}
