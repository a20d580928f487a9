source [file join [file dirname [info script]] core.tcl]
source [file join $root benches ring_post.tcl]
source [file join $root benches model_run.tcl]

set typical_code 7
set skip 4
set count 64
set search_count 32

# ring run at this corner, the ring bench as it is
run_deck ring [bench_deck ring.sp]
set ring [ring_figures [file join $dir ring.dat] $vdd]
set ring_period [dict get $ring period_ns]

# production trim search on the model, fitted at 1.8 V and 27 C with this corner's models
set search [model_trim_search [model_ring_params $ring]]
set code [dict get $search code]

# the chosen code on transistors at the trim point, for the drift with the code held
set point_periods [lrange [slow_periods point $code [expr {$settle + ($skip + $search_count + 4) / 1.4e6}] [expr {$skip + $search_count}] trim] $skip end]
set point_frequency [expr {1.0 / [measure::mean $point_periods]}]

# trimmed run at the corner, long enough for 4 + 64 periods at 1.5 MHz
set periods [lrange [slow_periods trimmed $code [expr {$settle + ($skip + $count + 7) / 1.5e6}] [expr {$skip + $count}]] $skip end]
set mean [measure::mean $periods]
set sigma [measure::sigma $periods]

# untrimmed run at the typical code
if {$code == $typical_code} {
    set untrimmed $mean
} else {
    set untrimmed [measure::mean [lrange [slow_periods untrimmed $typical_code [expr {$settle + 16 / 1.2e6}] 12] 4 end]]
}

dict for {tried frequency} [dict get $search frequencies] {
    puts [format "model_code${tried}_mhz = %.4f" [expr {$frequency * 1e-6}]]
}
puts "trim_code = $code"
puts [format "slow_freq_mhz = %.4f" [expr {1e-6 / $mean}]]
puts [format "slow_freq_untrimmed_mhz = %.4f" [expr {1e-6 / $untrimmed}]]
puts [format "point_freq_mhz = %.4f" [expr {$point_frequency * 1e-6}]]
puts [format "drift_pct = %.2f" [expr {100.0 * (1.0 / $mean - $point_frequency) / $point_frequency}]]
puts [format "sigma_ns = %.3f" [expr {$sigma * 1e9}]]
puts [format "sigma_pct = %.2f" [expr {100.0 * $sigma / $mean}]]
puts [format "ring_period_ns = %.5f" $ring_period]
puts [format "sigma_fast_periods = %.3f" [expr {$sigma * 1e9 / $ring_period}]]
puts [format "ratio_fast_slow = %.2f" [expr {$mean * 1e9 / $ring_period}]]
puts [format "model_cpu_s = %.1f" $model_cpu]
