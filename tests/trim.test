package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim.tcl]

# counter reads of a slow oscillator whose frequency at each code is given, 16 periods of a 50 MHz clock
proc reads_of {frequencies code reads} {
    set frequency [lindex $frequencies $code]
    if {$frequency == 0} {
        return [lrepeat $reads 2047]
    }
    return [lrepeat $reads [expr {round(16 * 50e6 / $frequency)}]]
}

proc scaled {base} {
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$base * (18 + $code) / 18.0}}
}

test trim-rising {frequency rising with the code: the code at exactly 2 MHz is kept} -body {
    set result [trim::search [list reads_of [scaled 1.5e6]]]
    list [dict get $result code] [format %.4f [expr {[dict get $result frequencies 6] * 1e-6}]]
} -result {6 2.0000}

test trim-falling {frequency falling with the code picks the same way} -body {
    set frequencies [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {2.5e6 - 1e5 * $code}}]
    dict get [trim::search [list reads_of $frequencies]] code
} -result 5

test trim-nearest-high {the nearer of two codes wins when it lies above the target} -body {
    set frequencies [lreplace [lrepeat 16 1.0e6] 3 4 1.95e6 2.04e6]
    dict get [trim::search [list reads_of $frequencies]] code
} -result 4

test trim-nearest-low {and when it lies below} -body {
    set frequencies [lreplace [lrepeat 16 1.0e6] 3 4 1.96e6 2.05e6]
    dict get [trim::search [list reads_of $frequencies]] code
} -result 3

test trim-average {eight reads are averaged} -body {
    format %.1f [trim::frequency {399 401 399 401 399 401 399 401}]
} -result 2000000.0

test trim-saturated {a saturated code is never kept} -body {
    set frequencies [lreplace [lrepeat 16 1.0e6] 0 1 0 0]
    set result [trim::search [list reads_of $frequencies]]
    list [dict get $result code] [dict get $result frequencies 0]
} -result {2 0.0}

test trim-all-saturated {a search with every code saturated fails} -body {
    trim::search [list reads_of [lrepeat 16 0]]
} -returnCodes error -result {trim: every code saturated the counter}

test trim-short-reads {a code read fewer times than eight fails} -body {
    trim::frequency {400 400 400}
} -returnCodes error -result {trim: 3 counter reads, 8 expected}

test trim-garbled-read {a read that is not a count fails} -body {
    trim::frequency {400 400 400 4x0 400 400 400 400}
} -returnCodes error -match glob -result {*'4x0' is not a count*}

test trim-range {reads outside 1 to 2047 fail} -body {
    list [catch {trim::frequency {0 400 400 400 400 400 400 400}}] [catch {trim::frequency {2048 400 400 400 400 400 400 400}}]
} -result {1 1}

cleanupTests
