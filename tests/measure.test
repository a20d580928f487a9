package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
set cases [file join $root tests cases]

# trapezoid square wave: period, high fraction, 10 ps edges, 1.8 V
proc square {period high cycles step} {
    set times {}
    set values {}
    set edge 10e-12
    for {set n 0} {$n < $cycles} {incr n} {
        set start [expr {$n * $period}]
        foreach {offset level} [list 0 0.0 $edge 1.8 [expr {$high * $period}] 1.8 [expr {$high * $period + $edge}] 0.0] {
            lappend times [expr {$start + $offset}]
            lappend values $level
        }
    }
    return [list $times $values]
}

proc sine {frequency amplitude duration points} {
    set times {}
    set values {}
    for {set n 0} {$n <= $points} {incr n} {
        set t [expr {$duration * $n / $points}]
        lappend times $t
        lappend values [expr {$amplitude * sin(2 * acos(-1) * $frequency * $t)}]
    }
    return [list $times $values]
}

test crossings-rise-sine {rising zero crossings of a 1 MHz sine sit at whole microseconds} -body {
    lassign [sine 1e6 1.0 10e-6 10000] t v
    set rises [measure::crossings $t $v 0.0 rise]
    list [llength $rises] [format %.4f [expr {[lindex $rises 1] * 1e6}]]
} -result {9 2.0000}

test crossings-fall-sine {falling crossings sit half a period later, so a swapped edge shows} -body {
    lassign [sine 1e6 1.0 10e-6 10000] t v
    format %.4f [expr {[lindex [measure::crossings $t $v 0.0 fall] 0] * 1e6}]
} -result 0.5000

test crossings-bad-edge {an unknown edge name fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test periods-square {a 5 ns square wave has 5 ns periods, not 10 or 2.5} -body {
    lassign [square 5e-9 0.5 20 0] t v
    set periods [measure::periods $t $v 0.9 2 10]
    list [llength $periods] [format %.4f [expr {[measure::mean $periods] * 1e9}]]
} -result {10 5.0000}

test periods-too-few {asking for more periods than the wave has fails} -body {
    lassign [square 5e-9 0.5 5 0] t v
    measure::periods $t $v 0.9 2 10
} -returnCodes error -match glob -result {*rising crossings*}

test duty-thirty {a 30% wave reads 30%, and its inverse 70%} -body {
    lassign [square 5e-9 0.3 50 0] t v
    set inverse {}
    foreach x $v {
        lappend inverse [expr {1.8 - $x}]
    }
    list [format %.2f [measure::duty $t $v 0.9 5 40]] [format %.2f [measure::duty $t $inverse 0.9 5 40]]
} -result {30.00 70.00}

test duty-too-few {duty over more periods than recorded fails} -body {
    lassign [square 5e-9 0.3 10 0] t v
    measure::duty $t $v 0.9 5 40
} -returnCodes error -match glob -result {*needed*}

test mean-sigma {mean and sample sigma of known values} -body {
    list [measure::mean {2 4 4 4 5 5 7 9}] [format %.4f [measure::sigma {2 4 4 4 5 5 7 9}]]
} -result {5.0 2.1381}

test sigma-one {sigma of a single value fails} -body {
    measure::sigma {3}
} -returnCodes error -match glob -result {*two values*}

test full-edges-counts-rail-to-rail {partial swings are not edges, and the window is kept} -body {
    set t {0 1 2 3 4 5 6 7 8}
    set v {0.0 1.8 0.0 1.0 0.0 1.8 1.0 1.8 0.0}
    list [measure::full_edges $t $v 0.18 1.62 0 8] [measure::full_edges $t $v 0.18 1.62 3 8]
} -result {4 2}

test full-edges-ramp {a supply ramp that carries the output up is one edge, at its own time} -body {
    set t {0 0.5 1.0 2.0 3.0 4.0}
    set v {0.0 0.9 1.8 1.8 0.0 1.8}
    list [measure::full_edges $t $v 0.18 1.62 0 5] [measure::full_edges $t $v 0.18 1.62 2.5 5]
} -result {3 2}

test full-edges-levels {levels in the wrong order fail} -body {
    measure::full_edges {0 1} {0 1} 1.6 0.2 0 1
} -returnCodes error -match glob -result {*not below*}

test peak-to-peak-window {peak to peak counts only the window} -body {
    measure::peak_to_peak {0 1 2 3 4} {5.0 0.0 0.25 0.75 -3.0} 1 3
} -result 0.75

test value-at {linear interpolation between points} -body {
    measure::value_at {0 1 2} {0.0 1.0 3.0} 1.5
} -result 2.0

test value-outside {a time outside the waveform fails} -body {
    measure::value_at {0 1 2} {0.0 1.0 3.0} 2.5
} -returnCodes error -match glob -result {*outside*}

test bits-valid-only {bits are read only where valid is high} -body {
    set t {0 1 2 3 4 5}
    set data {1.8 1.8 0.0 0.0 1.8 0.0}
    set valid {0.0 1.8 1.8 0.0 1.8 1.8}
    measure::bits $t $data $valid {0 1 2 3 4 5} 0.9
} -result {1 0 1 0}

test minority-both-orders {the lesser count, whichever value is rarer} -body {
    list [measure::minority {1 1 1 0}] [measure::minority {0 0 0 1}] [measure::minority {0 1 1 0 0}] [measure::minority {}]
} -result {1 1 2 0}

test minority-not-bit {a value other than 0 or 1 fails} -body {
    measure::minority {0 1 2}
} -returnCodes error -match glob -result {*not a bit*}

test resample-known {a ramp resampled at midpoints gives the midpoint values} -body {
    measure::resample {0 1 2 3} {0 10 20 40} {0.5 2.5 3}
} -result {5.0 30.0 40}

test resample-outside {a time past the end of the source fails} -body {
    measure::resample {0 1 2} {0 1 2} {1 2.5}
} -returnCodes error -match glob -result {*outside*}

test max-difference-both-signs {the larger difference wins whichever run is higher} -body {
    list [measure::max_difference {0 1 2 3} {0 0.5 0 0} {0 0 -0.8 0} 0 3] \
        [measure::max_difference {0 1 2 3} {0 0 -0.8 0} {0 0.5 0 0} 0 3]
} -result {0.8 0.8}

test max-difference-window {points outside the window are ignored} -body {
    measure::max_difference {0 1 2 3} {0 5 0 1} {0 0 0 0} 2 3
} -result 1

test max-difference-lengths {waveforms of unequal length fail} -body {
    measure::max_difference {0 1 2} {0 1 2} {0 1} 0 2
} -returnCodes error -match glob -result {*times against*}

test max-difference-empty {an empty window fails} -body {
    measure::max_difference {0 1 2} {0 1 2} {0 1 2} 5 6
} -returnCodes error -match glob -result {*no point*}

test read-table-ok {a wrdata table reads by vector name} -body {
    set table [measure::read_table [file join $cases table_ok.dat]]
    list [dict keys $table] [lindex [measure::column $table v(fast)] 1]
} -result {{time v(fast) v(slow)} 9.000000000000000e-01}

test read-table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {*cannot read*}

test read-table-garbled {a garbled number fails} -body {
    measure::read_table [file join $cases table_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test read-table-truncated {a cut-off last row fails} -body {
    measure::read_table [file join $cases table_truncated.dat]
} -returnCodes error -match glob -result {*fields*}

test read-table-no-header {a table without names fails} -body {
    measure::read_table [file join $cases table_noheader.dat]
} -returnCodes error -match glob -result {*header*}

test column-missing {asking for a vector that is not there fails} -body {
    measure::column [measure::read_table [file join $cases table_ok.dat]] v(ring)
} -returnCodes error -match glob -result {*no vector*}

test printed-figures {name = number lines are figures and the last of a name is kept} -body {
    set handle [open [file join $cases figures.log]]
    set figures [measure::printed [read $handle]]
    close $handle
    set figures
} -result {slow_freq_mhz 1.9700 sigma_pct 17.8 trim_step_low 1.2e+00 drift_pct 0.25}

test printed-none {a log without figures gives none} -body {
    measure::printed "ngspice done\nno figures here\n"
} -result {}

cleanupTests
