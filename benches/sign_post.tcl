source [file join [file dirname [info script]] .. tcl measure.tcl]

# the current into z is g x plus the sign step; g comes from 0.1 to 0.2 V of x,
# where the sign stage has long finished switching and the x pair is still linear
set table [measure::read_table [file join $env(SIGNOFF_DIR) sign.dat]]
set x [measure::column $table x_diff]
set current [measure::column $table into_z]
set slope [expr {([measure::value_at $x $current 0.2] - [measure::value_at $x $current 0.1]) / 0.1}]
set sign [lmap position $x value $current {expr {$value - $slope * $position}}]

set high [measure::value_at $x $sign -0.2]
set low [measure::value_at $x $sign 0.2]
set step [expr {$high - $low}]
if {$step <= 0} {
    puts stderr "sign_post: the sign step has the wrong polarity ($step A)"
    exit 1
}
set start [measure::crossings $x $sign [expr {$high - 0.1 * $step}] fall]
set end [measure::crossings $x $sign [expr {$high - 0.9 * $step}] fall]
if {[llength $start] != 1 || [llength $end] != 1} {
    puts stderr "sign_post: the sign stage does not switch once between -0.2 and 0.2 V"
    exit 1
}
set width [expr {[lindex $end 0] - [lindex $start 0]}]

# one unit of the jerk equation is the x that the x pair needs for half the step
set unit [expr {$step / 2 / $slope}]
puts [format "sign_step_ua = %.3f" [expr {$step * 1e6}]]
puts [format "sign_unit_mv = %.1f" [expr {$unit * 1e3}]]
puts [format "sign_transition_mv = %.2f" [expr {$width * 1e3}]]
puts [format "sign_transition_pct = %.2f" [expr {100 * $width / (2 * $unit)}]]
