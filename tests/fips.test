package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl fips.tcl]
set cases [file join $root tests cases]

# nibble patterns repeated to a block
proc block {args} {
    set bits {}
    while {[string length $bits] < 20000} {
        foreach pattern $args {
            append bits $pattern
        }
    }
    return [string range $bits 0 19999]
}

proc counting_block {} {
    set bits {}
    for {set n 0} {$n < 5000} {incr n} {
        append bits [format %04b [expr {$n % 16}]]
    }
    return $bits
}

# bits_truncated.txt and bits_garbled.txt hold the counting block as their first line; the second
# line of one is its first 12,000 bits, of the other the block with bit 7000 made an x

test poker-constant {a constant stream gives exactly 75,000} -body {
    list [fips::poker [block 0000]] [fips::poker [block 1111]]
} -result {75000.0 75000.0}

test poker-counting {a repeating 0 to 15 count gives exactly 0.0128 (eight values 313 times, eight 312)} -body {
    format %.6f [fips::poker [counting_block]]
} -result 0.012800

test poker-half {two nibble values in equal numbers give 35,000} -body {
    fips::poker [block 0101 1010]
} -result 35000.0

test nibble-order {the first bit of a nibble is its most significant} -body {
    set counts [fips::nibble_counts [block 0001 0001 0001 1000 1000]]
    list [lindex $counts 1] [lindex $counts 8]
} -result {3000 2000}

test nibble-order-reversed {the same counts swap with the nibbles read the other way} -body {
    set counts [fips::nibble_counts [block 1000 1000 1000 0001 0001]]
    list [lindex $counts 1] [lindex $counts 8]
} -result {2000 3000}

test poker-short {a block that is not 20,000 bits long fails} -body {
    fips::poker [string range [counting_block] 0 19995]
} -returnCodes error -match glob -result {*19996 bits, 20000 expected*}

test poker-garbled {a block with another character fails} -body {
    fips::poker [string replace [counting_block] 100 100 2]
} -returnCodes error -match glob -result {*other than 0 and 1*}

test monobit-count {monobit counts the ones} -body {
    list [fips::monobit [block 0001]] [fips::monobit [block 0111]]
} -result {5000 15000}

test runs-lengths {runs of each length and value are counted, six and longer together} -body {
    set counts [fips::run_counts [block 0 1 00 11 0000000 111]]
    list [dict get $counts 0] [dict get $counts 1]
} -result {{1250 1250 0 0 0 1250} {1250 1250 1250 0 0 0}}

test runs-verdict {a counting block fails the runs test} -body {
    fips::runs [counting_block]
} -result 0

test long-run {the longest run is found in either value} -body {
    list [fips::long_run [block 0000000000 1]] [fips::long_run [block 011111 0]]
} -result {10 5}

test read-truncated {a truncated file fails} -body {
    fips::read_blocks [file join $cases bits_truncated.txt]
} -returnCodes error -match glob -result {*12000 bits, 20000 expected (line 2 of*}

test read-garbled {a garbled file fails} -body {
    fips::read_blocks [file join $cases bits_garbled.txt]
} -returnCodes error -match glob -result {*other than 0 and 1 (line 2 of*}

test read-missing {a missing file fails} -body {
    fips::read_blocks [file join $cases no_such_bits.txt]
} -returnCodes error -match glob -result {fips: cannot read*}

test read-good {a whole block is read back} -setup {
    set path [makeFile [counting_block] good_bits.txt]
} -body {
    set blocks [fips::read_blocks $path]
    list [llength $blocks] [format %.4f [fips::poker [lindex $blocks 0]]]
} -cleanup {
    removeFile good_bits.txt
} -result {1 0.0128}

cleanupTests
