# FIPS 140-1 statistical tests on 20,000-bit blocks

namespace eval fips {
    variable block_bits 20000
}

proc fips::check_block {bits} {
    variable block_bits
    if {[string length $bits] != $block_bits} {
        error "fips: a block holds [string length $bits] bits, $block_bits expected"
    }
    if {![regexp {^[01]+$} $bits]} {
        error "fips: a block holds characters other than 0 and 1"
    }
}

# one block a line, nothing else in the file
proc fips::read_blocks {path} {
    variable block_bits
    if {![file readable $path]} {
        error "fips: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "fips: no block in $path"
    }
    set blocks {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[catch {check_block $line} message]} {
            error "$message (line $number of $path)"
        }
        lappend blocks $line
    }
    return $blocks
}

# the first bit of a nibble is its most significant
proc fips::nibble_counts {bits} {
    check_block $bits
    set counts [lrepeat 16 0]
    for {set index 0} {$index < [string length $bits]} {incr index 4} {
        set value [expr 0b[string range $bits $index [expr {$index + 3}]]]
        lset counts $value [expr {[lindex $counts $value] + 1}]
    }
    return $counts
}

proc fips::poker {bits} {
    set sum 0
    foreach count [nibble_counts $bits] {
        incr sum [expr {$count * $count}]
    }
    set nibbles [expr {[string length $bits] / 4}]
    return [expr {16.0 / $nibbles * $sum - $nibbles}]
}

proc fips::monobit {bits} {
    check_block $bits
    return [expr {[string length $bits] - [string length [string map {1 {}} $bits]]}]
}

# runs of ones and of zeros by length 1 to 6, the last bin holding 6 and longer
proc fips::run_counts {bits} {
    check_block $bits
    set counts [dict create 0 [lrepeat 6 0] 1 [lrepeat 6 0]]
    foreach run [regexp -all -inline {0+|1+} $bits] {
        set bin [expr {min([string length $run], 6) - 1}]
        set value [string index $run 0]
        set list [dict get $counts $value]
        lset list $bin [expr {[lindex $list $bin] + 1}]
        dict set counts $value $list
    }
    return $counts
}

# runs test: every bin of both values inside its interval
proc fips::runs {bits} {
    set intervals {{2267 2733} {1079 1421} {502 748} {223 402} {90 223} {90 223}}
    set counts [run_counts $bits]
    foreach value {0 1} {
        foreach count [dict get $counts $value] interval $intervals {
            lassign $interval low high
            if {$count < $low || $count > $high} {
                return 0
            }
        }
    }
    return 1
}

proc fips::long_run {bits} {
    check_block $bits
    set longest 0
    foreach run [regexp -all -inline {0+|1+} $bits] {
        set longest [expr {max($longest, [string length $run])}]
    }
    return $longest
}
