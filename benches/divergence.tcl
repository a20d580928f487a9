source [file join [file dirname [info script]] core.tcl]

# two runs at the typical code, the second with x moved by about 1 mV at 5 us
# a 35 nA pulse of 10 ns puts 0.35 fC on the 0.35 pF of x
set kick 5e-6
set stop 8e-6
set vectors {v(xcore.xchaos.x) v(xcore.xchaos.xb)}
run_deck plain [core_body plain 7 $stop {} $vectors]
run_deck kicked [core_body kicked 7 $stop "ikick 0 xcore.xchaos.x pulse(0 35n $kick 1n 1n 10n 1)" $vectors]

proc state_x {name} {
    global dir stop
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
lassign [state_x plain] t x
lassign [state_x kicked] tk xk
set xk [measure::resample $tk $xk $t]

# chaos grows the difference to the attractor's size within 2 us, a cycle keeps it near 1 mV
set before [measure::max_difference $t $x $xk 0 $kick]
set after [measure::max_difference $t $x $xk [expr {$kick + 2e-6}] $stop]
puts [format "x_difference_before_mv = %.4f" [expr {$before * 1e3}]]
puts [format "x_divergence_mv = %.1f" [expr {$after * 1e3}]]
