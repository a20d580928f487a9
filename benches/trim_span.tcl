source [file join [file dirname [info script]] core.tcl]

# slow frequency at the lowest, typical and highest codes; a multivibrator
# pulled by the chaos would not follow the code
set figures {}
foreach code {0 7 15} {
    set periods [lrange [slow_periods code$code $code [expr {$settle + 20 / 1.0e6}] 16] 4 end]
    dict set figures $code [expr {1e-6 / [measure::mean $periods]}]
}
foreach code {0 7 15} {
    puts [format "slow_freq_code${code}_mhz = %.4f" [dict get $figures $code]]
}
puts [format "trim_ratio = %.4f" [expr {[dict get $figures 15] / [dict get $figures 0]}]]
