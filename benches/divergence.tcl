source [file join [file dirname [info script]] core.tcl]

# two runs at the typical code, the second with x moved by about 1 mV at 5 us
# a 25 nA pulse of 10 ns puts 0.25 fC on the 0.25 pF of x
set kick 5e-6
set stop 8e-6
set vectors {v(xchaos.x) v(xchaos.xb)}
run_deck plain [core_body plain 7 $stop {} $vectors]
run_deck kicked [core_body kicked 7 $stop "ikick 0 xchaos.x pulse(0 25n $kick 1n 1n 10n 1)" $vectors]

proc state_x {name} {
    global dir
    set table [measure::read_table [file join $dir $name.dat]]
    set t [measure::column $table time]
    set x {}
    foreach p [measure::column $table v(xchaos.x)] n [measure::column $table v(xchaos.xb)] {
        lappend x [expr {$p - $n}]
    }
    return [list $t $x]
}
lassign [state_x plain] t x
lassign [state_x kicked] tk xk

# the kicked run at the plain run's time points
proc resample {from values to} {
    set result {}
    set i 0
    set last [expr {[llength $from] - 1}]
    foreach time $to {
        while {$i < $last - 1 && [lindex $from [expr {$i + 1}]] < $time} {
            incr i
        }
        set t0 [lindex $from $i]
        set t1 [lindex $from [expr {$i + 1}]]
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        lappend result [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v0}]
    }
    return $result
}
if {[lindex $tk end] < $stop * 0.999 || [lindex $t end] < $stop * 0.999} {
    fail "a run stopped before [expr {$stop * 1e6}] us"
}
set xk [resample $tk $xk $t]

# chaos has grown the difference to the attractor's size 2 us after the kick, a cycle keeps it near 1 mV
set before 0
set after 0
foreach time $t a $x b $xk {
    set difference [expr {abs($a - $b)}]
    if {$time < $kick && $difference > $before} {
        set before $difference
    }
    if {$time >= $kick + 2e-6 && $difference > $after} {
        set after $difference
    }
}
puts [format "x_difference_before_mv = %.4f" [expr {$before * 1e3}]]
puts [format "x_divergence_mv = %.1f" [expr {$after * 1e3}]]
