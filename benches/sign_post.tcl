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

# delay from x through the middle of the step to the sign current through it, on a 10 mV/ns ramp
set middle [expr {($high + $low) / 2}]
set centre [measure::crossings $x $sign $middle fall]
set ramp [measure::read_table [file join $env(SIGNOFF_DIR) sign_ramp.dat]]
set t [measure::column $ramp time]
set ramp_sign [lmap position [measure::column $ramp x_diff] value [measure::column $ramp into_z] {expr {$value - $slope * $position}}]
set x_through [measure::crossings $t [measure::column $ramp x_diff] [lindex $centre 0] rise]
set sign_through [measure::crossings $t $ramp_sign $middle fall]
if {[llength $centre] != 1 || [llength $x_through] != 1 || [llength $sign_through] != 1} {
    puts stderr "sign_post: the ramp does not carry x and the sign current through the step's middle once"
    exit 1
}
set delay [expr {[lindex $sign_through 0] - [lindex $x_through 0]}]

# time unit of x on its mim units alone, from the unit pair's transconductance
set schematic [file join [file dirname [info script]] .. spice sonchaos_chaos.spice]
if {[catch {open $schematic} handle]} {
    puts stderr "sign_post: cannot read $schematic"
    exit 1
}
set units [regexp -all -line {^xcx[0-9]+ } [read $handle]]
close $handle
if {[catch {open [file join $env(SIGNOFF_DIR) unit.txt]} handle]} {
    puts stderr "sign_post: the ac run wrote no unit capacitance"
    exit 1
}
set text [read $handle]
close $handle
if {$units == 0 || ![regexp {unit_ff\s*=\s*([-0-9.eE+]+)} $text -> unit_ff]} {
    puts stderr "sign_post: no x capacitor units in the schematic or no unit capacitance in unit.txt"
    exit 1
}
set time_unit [expr {$units * $unit_ff * 1e-15 / $slope}]
puts [format "sign_delay_ns = %.3f" [expr {$delay * 1e9}]]
puts [format "time_unit_ns = %.2f" [expr {$time_unit * 1e9}]]
puts [format "sign_delay_pct = %.2f" [expr {100 * $delay / $time_unit}]]
