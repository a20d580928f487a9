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

# a difference of size at start growing as exp(rate (t - start)), sampled every step
proc growing {size rate start duration step} {
    set times {}
    set values {}
    set points [expr {int(round($duration / $step))}]
    for {set n 0} {$n <= $points} {incr n} {
        set t [expr {$n * $step}]
        lappend times $t
        if {$t < $start} {
            lappend values 0.0
        } else {
            lappend values [expr {$size * exp($rate * ($t - $start))}]
        }
    }
    return [list $times $values]
}

test reach-time-exponential {1 mV growing at 1.6 per us reaches 30 mV ln 30 / 1.6 us after its start} -body {
    lassign [growing 1e-3 1.6e6 1e-6 5e-6 2e-9] t v
    set reached [measure::reach_time $t $v 30e-3 1e-6 5e-6]
    list [format %.3f [expr {($reached - 1e-6) * 1e6}]] [format %.3f [expr {log(30) / (($reached - 1e-6) * 1e6)}]]
} -result {2.126 1.600}

test reach-time-double-rate {twice the rate reaches the level in half the time} -body {
    lassign [growing 1e-3 3.2e6 1e-6 5e-6 2e-9] t v
    format %.3f [expr {([measure::reach_time $t $v 30e-3 1e-6 5e-6] - 1e-6) * 1e6}]
} -result 1.063

test reach-time-negative {a difference of the other sign reaches the level at the same time} -body {
    lassign [growing 1e-3 1.6e6 1e-6 5e-6 2e-9] t v
    set negative [lmap value $v {expr {-$value}}]
    format %.3f [expr {([measure::reach_time $t $negative 30e-3 1e-6 5e-6] - 1e-6) * 1e6}]
} -result 2.126

test reach-time-never {a difference that stays below the level gives no time} -body {
    lassign [growing 1e-3 0.8e6 1e-6 4e-6 2e-9] t v
    measure::reach_time $t $v 30e-3 1e-6 4e-6
} -result {}

test reach-time-window {a crossing after the window is not seen, one inside is} -body {
    set t {0 1 2 3 4}
    set v {0.0 0.01 0.02 0.01 0.05}
    list [measure::reach_time $t $v 0.03 0 3] [measure::reach_time $t $v 0.03 0 4] [measure::reach_time $t $v 0.015 2 4]
} -result {{} 3.5 2}

test reach-time-empty {a window with no point fails} -body {
    measure::reach_time {0 1 2} {0 1 2} 0.5 5 6
} -returnCodes error -match glob -result {*no point*}

test reach-time-garbled {a value that is not a number fails} -body {
    measure::reach_time {0 1 2} {0 1 x} 0.5 0 2
} -returnCodes error -match glob -result {*not a number*}

test reach-time-level {a level of zero fails} -body {
    measure::reach_time {0 1 2} {0 1 2} 0 0 2
} -returnCodes error -match glob -result {*not positive*}

test largest-growth-exponential {an exponential that never reaches 30 mV grows at its own rate} -body {
    lassign [growing 1e-3 0.8e6 1e-6 4e-6 2e-9] t v
    format %.4f [expr {[measure::largest_growth $t $v 1e-6 1e-3 1.5e-6 4e-6] * 1e-6}]
} -result 0.8000

test largest-growth-peak {the best point wins wherever it lies} -body {
    set t {0 1 2 3}
    set early {0.001 0.004 0.002 0.003}
    set late {0.001 0.002 0.002 0.027}
    list [format %.4f [measure::largest_growth $t $early 0 0.001 1 3]] \
        [format %.4f [measure::largest_growth $t $late 0 0.001 1 3]]
} -result {1.3863 1.0986}

test largest-growth-sign {a negative difference grows like a positive one} -body {
    format %.4f [measure::largest_growth {0 1 2} {0.001 -0.004 0.002} 0 0.001 1 2]
} -result 1.3863

test largest-growth-delay {points before the window are left out} -body {
    format %.4f [measure::largest_growth {0 1 2} {0.001 0.004 0.002} 0 0.001 1.5 2]
} -result 0.3466

test largest-growth-start {a window that begins at the start fails} -body {
    measure::largest_growth {0 1 2} {0.001 0.004 0.002} 0 0.001 0 2
} -returnCodes error -match glob -result {*not after*}

test largest-growth-empty {a window with no point fails} -body {
    measure::largest_growth {0 1 2} {0.001 0.004 0.002} 0 0.001 3 4
} -returnCodes error -match glob -result {*no nonzero point*}

test largest-growth-garbled {a garbled time fails} -body {
    measure::largest_growth {0 1 two} {0.001 0.004 0.002} 0 0.001 1 2
} -returnCodes error -match glob -result {*not a number*}

test median-odd-orders {the middle value whatever the order} -body {
    list [measure::median {1.1 2.9 0.4}] [measure::median {2.9 0.4 1.1}] [measure::median {0.4 1.1 2.9}]
} -result {1.1 1.1 1.1}

test median-even-orders {the mean of the middle two whatever the order, not the larger or the smaller} -body {
    list [measure::median {3.0 1.0 2.0 8.0}] [measure::median {8.0 2.0 1.0 3.0}]
} -result {2.5 2.5}

test median-outlier {one large value does not move the median} -body {
    measure::median {1.2 1.4 1.3 90.0 1.1}
} -result 1.3

test median-empty {the median of nothing fails} -body {
    measure::median {}
} -returnCodes error -match glob -result {*nothing*}

test median-garbled {a value that is not a number fails} -body {
    measure::median {1.0 nan? 2.0}
} -returnCodes error -match glob -result {*not a number*}

test kick-growth-reached {a kick growing at 1.6 per us reaches 30 mV and is rated at 1.6, twice the rate at 3.2} -body {
    lassign [growing 1e-3 1.6e6 1e-6 5e-6 2e-9] t v
    lassign [growing 1e-3 3.2e6 1e-6 5e-6 2e-9] t fast
    lassign [measure::kick_growth $t $v 1e-6 1e-3 30e-3 3e-6 0.5e-6] slow_rate slow_hit
    lassign [measure::kick_growth $t $fast 1e-6 1e-3 30e-3 3e-6 0.5e-6] fast_rate fast_hit
    list [format %.3f [expr {$slow_rate * 1e-6}]] $slow_hit [format %.3f [expr {$fast_rate * 1e-6}]] $fast_hit
} -result {1.600 1 3.200 1}

test kick-growth-slow {a kick growing at 0.8 per us never reaches 30 mV in 3 us and keeps its own rate} -body {
    lassign [growing 1e-3 0.8e6 1e-6 5e-6 2e-9] t v
    lassign [measure::kick_growth $t $v 1e-6 1e-3 30e-3 3e-6 0.5e-6] rate hit
    list [format %.3f [expr {$rate * 1e-6}]] $hit
} -result {0.800 0}

test kick-growth-excursion {an early excursion that never reaches 30 mV is rated as reaching it at the window's end} -body {
    set t {0 0.5e-6 1e-6 2e-6 3e-6}
    set v {0.001 0.001 0.012 0.002 0.003}
    lassign [measure::kick_growth $t $v 0 1e-3 30e-3 3e-6 0.5e-6] rate hit
    list [format %.4f [expr {$rate * 1e-6}]] $hit [format %.4f [expr {log(30) / 3}]]
} -result {1.1337 0 1.1337}

test kick-growth-before-delay {an excursion before the delay is left out} -body {
    set t {0 0.2e-6 0.5e-6 1e-6 3e-6}
    set v {0.001 0.025 0.001 0.002 0.002}
    lassign [measure::kick_growth $t $v 0 1e-3 30e-3 3e-6 0.5e-6] rate hit
    list [format %.4f [expr {$rate * 1e-6}]] $hit
} -result {0.6931 0}

test kick-growth-delay {a delay outside the window fails} -body {
    measure::kick_growth {0 1 2} {0.001 0.002 0.003} 0 1e-3 30e-3 2 2
} -returnCodes error -match glob -result {*not within*}

test kick-growth-garbled {a garbled difference fails} -body {
    measure::kick_growth {0 1 2 3} {0.001 0.002 bad 0.003} 0 1e-3 30e-3 3 0.5
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
