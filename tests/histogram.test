package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl histogram.tcl]

test histogram-known {bins start on a multiple of the width and hold every value} -body {
    histogram::bins {487 512 455.5 460 499.9 500 541} 20
} -result {440.0 {1 1 2 2 0 1}}

test histogram-single {one value gives one bin} -body {
    histogram::bins {7} 2
} -result {6.0 1}

test histogram-garbled {a value that is not a number is refused} -body {
    histogram::bins {487 5l2 455} 20
} -returnCodes error -result {histogram: '5l2' is not a number}

test histogram-width {a width of zero is refused} -body {
    histogram::bins {1 2 3} 0
} -returnCodes error -result {histogram: bin width '0' is not a positive number}

test histogram-empty {an empty list is refused} -body {
    histogram::bins {} 1
} -returnCodes error -result {histogram: no values}

cleanupTests
