# waveform measurements on ngspice wrdata tables

namespace eval measure {}

# table written with wr_singlescale and wr_vecnames: a header line, then one row a time point
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two rows"
    }
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "measure: $path has no header of vector names"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "measure: $path line $number has [llength $line] fields, not [llength $names]"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field]} {
                error "measure: $path line $number: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no vector '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

proc measure::check_pair {times values} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "measure: a waveform needs two points at least"
    }
}

# times where the waveform crosses level, by linear interpolation; edge is rise or fall
proc measure::crossings {times values level edge} {
    check_pair $times $values
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not '$edge'"
    }
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous_v < $level && $v >= $level}]
        set down [expr {$previous_v > $level && $v <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

proc measure::differences {list} {
    set result {}
    foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
        lappend result [expr {$b - $a}]
    }
    return $result
}

proc measure::mean {list} {
    if {[llength $list] == 0} {
        error "measure: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
}

# sample standard deviation
proc measure::sigma {list} {
    if {[llength $list] < 2} {
        error "measure: sigma needs two values at least"
    }
    set mean [mean $list]
    set sum 0.0
    foreach x $list {
        set sum [expr {$sum + ($x - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $list] - 1))}]
}

# the count periods between rising crossings after the first skip crossings
proc measure::periods {times values level skip count} {
    set rises [crossings $times $values $level rise]
    if {[llength $rises] < $skip + $count + 1} {
        error "measure: [llength $rises] rising crossings, $skip + $count + 1 needed"
    }
    return [differences [lrange $rises $skip [expr {$skip + $count}]]]
}

# high time over period, in percent, averaged over count whole periods after skip rising crossings
proc measure::duty {times values level skip count} {
    set rises [lrange [crossings $times $values $level rise] $skip end]
    set falls [crossings $times $values $level fall]
    if {[llength $rises] < $count + 1} {
        error "measure: [llength $rises] rising crossings after $skip, [expr {$count + 1}] needed"
    }
    set high 0.0
    set index 0
    for {set n 0} {$n < $count} {incr n} {
        set start [lindex $rises $n]
        set end [lindex $rises [expr {$n + 1}]]
        while {$index < [llength $falls] && [lindex $falls $index] <= $start} {
            incr index
        }
        set fall [lindex $falls $index]
        if {$fall eq "" || $fall >= $end} {
            error "measure: no falling crossing between rising ones at $start and $end"
        }
        set high [expr {$high + $fall - $start}]
    }
    set span [expr {[lindex $rises $count] - [lindex $rises 0]}]
    return [expr {100.0 * $high / $span}]
}

# edges that swing from at or below low to at or above high (or back), ending within from..to
proc measure::full_edges {times values low high from to} {
    check_pair $times $values
    if {$low >= $high} {
        error "measure: low level $low is not below high level $high"
    }
    set state ""
    set count 0
    foreach t $times v $values {
        if {$v <= $low} {
            set now low
        } elseif {$v >= $high} {
            set now high
        } else {
            continue
        }
        if {$state ne "" && $now ne $state && $t >= $from && $t <= $to} {
            incr count
        }
        set state $now
    }
    return $count
}

proc measure::window {times values from to} {
    check_pair $times $values
    set result {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend result $v
        }
    }
    if {[llength $result] == 0} {
        error "measure: no point between $from and $to"
    }
    return $result
}

proc measure::peak_to_peak {times values from to} {
    set part [window $times $values $from $to]
    return [expr {[tcl::mathfunc::max {*}$part] - [tcl::mathfunc::min {*}$part]}]
}

# value at time t by linear interpolation
proc measure::value_at {times values t} {
    check_pair $times $values
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t is outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# values at other time points, such as those of a second run
proc measure::resample {times values targets} {
    set result {}
    foreach t $targets {
        lappend result [value_at $times $values $t]
    }
    return $result
}

# largest absolute difference of two waveforms on the same time points, from..to
proc measure::max_difference {times first second from to} {
    check_pair $times $first
    check_pair $times $second
    set largest {}
    foreach t $times a $first b $second {
        if {$t >= $from && $t <= $to} {
            set difference [expr {abs($a - $b)}]
            if {$largest eq {} || $difference > $largest} {
                set largest $difference
            }
        }
    }
    if {$largest eq {}} {
        error "measure: no point between $from and $to"
    }
    return $largest
}

# the bits of data at each strobe time where valid is high, read against level
proc measure::bits {times data valid strobes level} {
    set result {}
    foreach t $strobes {
        if {[value_at $times $valid $t] > $level} {
            lappend result [expr {[value_at $times $data $t] > $level ? 1 : 0}]
        }
    }
    return $result
}

# the lesser of the counts of ones and zeros
proc measure::minority {bits} {
    set ones 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "measure: '$bit' is not a bit"
        }
        incr ones $bit
    }
    return [expr {min($ones, [llength $bits] - $ones)}]
}

# figures that a run printed as name = number, the last one of a name kept
proc measure::printed {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc measure::check_numbers {values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
}

# median of a list, the mean of the middle two for an even count
proc measure::median {list} {
    if {[llength $list] == 0} {
        error "measure: median of nothing"
    }
    check_numbers $list
    set sorted [lsort -real $list]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# first time within from..to where the magnitude reaches level, interpolated;
# empty if it never does
proc measure::reach_time {times values level from to} {
    check_pair $times $values
    check_numbers $times
    check_numbers $values
    check_numbers [list $level $from $to]
    if {$level <= 0} {
        error "measure: level $level is not positive"
    }
    if {$from >= $to} {
        error "measure: window $from..$to is empty"
    }
    set seen 0
    set previous_t {}
    foreach t $times v $values {
        if {$t < $from || $t > $to} {
            continue
        }
        set size [expr {abs($v)}]
        incr seen
        if {$size >= $level} {
            if {$previous_t eq {}} {
                return $t
            }
            return [expr {$previous_t + ($level - $previous_size) * ($t - $previous_t) / ($size - $previous_size)}]
        }
        set previous_t $t
        set previous_size $size
    }
    if {$seen == 0} {
        error "measure: no point between $from and $to"
    }
    return {}
}

# largest of ln(|value| / size) / (t - start) over from..to, the growth rate of a
# difference that was size at start
proc measure::largest_growth {times values start size from to} {
    check_pair $times $values
    check_numbers $times
    check_numbers $values
    check_numbers [list $start $size $from $to]
    if {$size <= 0} {
        error "measure: starting size $size is not positive"
    }
    if {$from <= $start} {
        error "measure: window starts at $from, not after the start at $start"
    }
    set largest {}
    foreach t $times v $values {
        if {$t < $from || $t > $to || $v == 0} {
            continue
        }
        set growth [expr {log(abs($v) / $size) / ($t - $start)}]
        if {$largest eq {} || $growth > $largest} {
            set largest $growth
        }
    }
    if {$largest eq {}} {
        error "measure: no nonzero point between $from and $to"
    }
    return $largest
}

# growth of a difference of size at start: ln(level / size) over the time it takes
# to reach level within the window, and a flag that it did
proc measure::kick_growth {times values start size level window delay} {
    check_numbers [list $start $size $level $window $delay]
    if {$delay <= 0 || $delay >= $window} {
        error "measure: delay $delay is not within the window of $window"
    }
    set end [expr {$start + $window}]
    set crossing [reach_time $times $values $level $start $end]
    if {$crossing ne {}} {
        return [list [expr {log($level / $size) / ($crossing - $start)}] 1]
    }
    # a difference that never reached level is rated no faster than one that reached
    # it at the end of the window, because early excursions would read as fast growth
    set largest [largest_growth $times $values $start $size [expr {$start + $delay}] $end]
    return [list [expr {min($largest, log($level / $size) / $window)}] 0]
}
