source [file join [file dirname [info script]] core.tcl]
source [file join $root benches ring_post.tcl]

set typical_code 7
set target 2e6
set skip 4
set count 64
set search_count 32

# i0 in units of the trim step, as the bias block scales it
set offset_units 18

# ring run at this corner, the ring bench as it is
run_deck ring [bench_deck ring.sp]
set ring_period [dict get [ring_figures [file join $dir ring.dat] $vdd] period_ns]

# trim search on transistors at 1.8 V and 27 C with this corner's models
# provisional: it stands in for the search on the model, which does not exist yet
proc search_frequency {code} {
    global settle skip search_count searched
    if {![dict exists $searched $code]} {
        set periods [lrange [slow_periods search$code $code [expr {$settle + ($skip + $search_count + 4) / 1.4e6}] [expr {$skip + $search_count}] trim] $skip end]
        dict set searched $code [expr {1.0 / [measure::mean $periods]}]
    }
    return [dict get $searched $code]
}
set searched {}
set first [search_frequency $typical_code]
set guess [expr {round($target / $first * ($offset_units + $typical_code) - $offset_units)}]
set guess [expr {min(15, max(0, $guess))}]
search_frequency $guess
set side [expr {[search_frequency $guess] < $target ? 1 : -1}]
if {$guess + $side >= 0 && $guess + $side <= 15} {
    search_frequency [expr {$guess + $side}]
}
set code {}
dict for {tried frequency} $searched {
    if {$code eq {} || abs($frequency - $target) < abs([dict get $searched $code] - $target)} {
        set code $tried
    }
}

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

dict for {tried frequency} $searched {
    puts [format "search_code${tried}_mhz = %.4f" [expr {$frequency * 1e-6}]]
}
puts "trim_code = $code"
puts [format "slow_freq_mhz = %.4f" [expr {1e-6 / $mean}]]
puts [format "slow_freq_untrimmed_mhz = %.4f" [expr {1e-6 / $untrimmed}]]
puts [format "drift_pct = %.2f" [expr {100.0 * (1.0 / $mean - [dict get $searched $code]) / [dict get $searched $code]}]]
puts [format "sigma_ns = %.3f" [expr {$sigma * 1e9}]]
puts [format "sigma_pct = %.2f" [expr {100.0 * $sigma / $mean}]]
puts [format "ring_period_ns = %.5f" $ring_period]
puts [format "sigma_fast_periods = %.3f" [expr {$sigma * 1e9 / $ring_period}]]
puts [format "ratio_fast_slow = %.2f" [expr {$mean * 1e9 / $ring_period}]]
