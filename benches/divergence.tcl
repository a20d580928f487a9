source [file join [file dirname [info script]] core.tcl]

# kick instants in us, after start-up and over 13 to 15 scroll periods
# the difference grows in bursts, so the kicks must span several of them
set instants {3.48 4.24 5.0 5.76 6.52 7.28 8.04 8.8}
if {![info exists env(SIGNOFF_SEED)]} {
    fail "SIGNOFF_SEED is not set; run this bench through signoff"
}
set seed $env(SIGNOFF_SEED)
if {$seed eq ""} {
    set kicks $instants
} elseif {[string is digit -strict $seed] && $seed > 0} {
    set kicks [lmap index {0 2 4 6} {lindex $instants $index}]
} else {
    fail "SIGNOFF_SEED is '$seed', neither empty (a corner run) nor a sample number"
}

# x_divergence_mv keeps the single kick at 5 us and its window 2 to 3 us after it
set divergence_kick 5.0
set window 3e-6
set growth_delay 0.5e-6
set settle_kick 20e-9
set level 30e-3
set stop [expr {([lindex $kicks end] * 1e-6) + $window}]
set vectors {v(xcore.xchaos.x) v(xcore.xchaos.xb)}

# a 10 ns pulse of 31 nA moves the drawn x (about 0.31 pf) by about 1 mV
# every run carries every kick source, so that all runs share their breakpoints
# and stay identical up to their own kick
proc kick_sources {kicked} {
    global kicks
    set lines {}
    foreach instant $kicks {
        set amplitude [expr {$instant eq $kicked ? "31n" : "0"}]
        lappend lines "ikick[string map {. p} $instant] 0 xcore.xchaos.x pulse(0 $amplitude ${instant}u 1n 1n 10n 1)"
    }
    return [join $lines \n]
}

proc run_core {name kicked stop} {
    global vectors cpu
    set body [core_body $name 7 $stop [kick_sources $kicked] $vectors]
    run_deck $name [string map [list .endc "rusage time\n.endc"] $body]
    set handle [open $name.log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        fail "the $name run printed no analysis time"
    }
    set cpu [expr {$cpu + $seconds}]
}

proc state_x {name stop} {
    global dir
    set table [measure::read_table [file join $dir $name.dat]]
    set t [measure::column $table time]
    if {[lindex $t end] < $stop * 0.999} {
        fail "the $name run stopped at [lindex $t end] s"
    }
    set x {}
    foreach p [measure::column $table v(xcore.xchaos.x)] n [measure::column $table v(xcore.xchaos.xb)] {
        lappend x [expr {$p - $n}]
    }
    return [list $t $x]
}

# plain run
set cpu 0.0
run_core plain {} $stop
lassign [state_x plain $stop] t x

# scroll rate of the plain run from 2 us, one peak of x a turn, 10 mV of hysteresis
set peaks 0
set rising 1
set extreme {}
foreach time $t value $x {
    if {$time < 2e-6} {
        continue
    }
    if {$extreme eq {}} {
        set extreme $value
    } elseif {$rising && $value > $extreme} {
        set extreme $value
    } elseif {$rising && $value < $extreme - 0.01} {
        incr peaks
        set rising 0
        set extreme $value
    } elseif {!$rising && $value < $extreme} {
        set extreme $value
    } elseif {!$rising && $value > $extreme + 0.01} {
        set rising 1
        set extreme $value
    }
}
set scroll_mhz [expr {$peaks / ([lindex $t end] - 2e-6) * 1e-6}]

# kicked copies, one after another
set growths {}
set reached 0
set before_largest 0.0
set number 0
foreach instant $kicks {
    incr number
    set kick [expr {$instant * 1e-6}]
    set end [expr {$kick + $window}]
    set name kick$number
    run_core $name $instant $end
    lassign [state_x $name $end] tk xk

    set times {}
    foreach time $t {
        if {$time <= [lindex $tk end]} {
            lappend times $time
        }
    }
    set reference [lrange $x 0 [llength $times]-1]
    set moved [measure::resample $tk $xk $times]
    set difference [lmap a $reference b $moved {expr {$b - $a}}]

    # the runs match before the kick, and the kick moves x by about 1 mV; its rate starts from its own size,
    # because bench capacitance on the states (the band) and the corner's mim move it
    set before [measure::max_difference $times $reference $moved 0 $kick]
    set size [expr {abs([measure::value_at $times $difference [expr {$kick + $settle_kick}]])}]
    if {$before > 1e-6} {
        fail [format "kick %d: x differs by %.4f mV before the kick" $number [expr {$before * 1e3}]]
    }
    if {$size < 0.5e-3 || $size > 2.0e-3} {
        fail [format "kick %d moved x by %.3f mV, not about 1 mV" $number [expr {$size * 1e3}]]
    }
    set before_largest [expr {max($before_largest, $before)}]

    # within one scroll period a difference follows the local stretch of the orbit,
    # so a kick that stays below 30 mV is rated from half a microsecond on
    lassign [measure::kick_growth $times $difference $kick $size $level $window $growth_delay] growth hit
    incr reached $hit
    lappend growths [expr {$growth * 1e-6}]

    puts [format "kick%d_us = %.2f" $number $instant]
    puts [format "kick%d_size_mv = %.3f" $number [expr {$size * 1e3}]]
    puts [format "kick%d_growth_per_us = %.3f" $number [expr {$growth * 1e-6}]]
    puts [format "kick%d_reached = %d" $number $hit]

    if {$instant == $divergence_kick} {
        set divergence [measure::max_difference $times $reference $moved [expr {$kick + 2e-6}] $end]
    }
}
if {![info exists divergence]} {
    fail "no kick at $divergence_kick us for x_divergence_mv"
}

puts [format "x_difference_before_mv = %.4f" [expr {$before_largest * 1e3}]]
puts [format "x_divergence_mv = %.1f" [expr {$divergence * 1e3}]]
puts "kicks = [llength $kicks]"
puts "kicks_reached = $reached"
puts [format "growth_per_us = %.3f" [measure::median $growths]]
puts [format "scroll_mhz = %.3f" $scroll_mhz]
puts [format "ngspice_cpu_s = %.1f" $cpu]
