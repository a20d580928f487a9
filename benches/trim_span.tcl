source [file join [file dirname [info script]] core.tcl]

# slow frequency at the lowest, typical and highest codes, 64 periods each,
# so the step ratios show a multivibrator pulled or locked by the chaos
set skip 4
set count 64
set figures {}
foreach code {0 7 15} {
    # the run is sized for 0.8 MHz at code 0 and follows the trim law above it,
    # because code 0 at a slow hot corner runs near 1 MHz
    set floor [expr {0.8e6 * (18 + $code) / 18.0}]
    set stop [expr {$settle + ($skip + $count + 7) / $floor}]
    set periods [lrange [slow_periods code$code $code $stop [expr {$skip + $count}]] $skip end]
    dict set figures $code [expr {1e-6 / [measure::mean $periods]}]
}
foreach code {0 7 15} {
    puts [format "slow_freq_code${code}_mhz = %.4f" [dict get $figures $code]]
}
puts [format "trim_step_low = %.4f" [expr {[dict get $figures 7] / [dict get $figures 0]}]]
puts [format "trim_step_high = %.4f" [expr {[dict get $figures 15] / [dict get $figures 7]}]]
puts [format "trim_ratio = %.4f" [expr {[dict get $figures 15] / [dict get $figures 0]}]]
