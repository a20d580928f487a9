source [file join [file dirname [info script]] core.tcl]
source [file join $root benches ring_post.tcl]

# provisional trim codes, one a corner, until the trim search on the model exists
set codes {tt 7 ss_cold 15 ff_hot 1}
set typical_code 7
if {![dict exists $codes $corner]} {
    fail "no trim code for corner $corner"
}
set code [dict get $codes $corner]
set skip 4
set count 64

# ring run at this corner, the ring bench as it is
set handle [open [file join $root benches ring.sp]]
set ring [join [lrange [split [read $handle] \n] 1 end] \n]
close $handle
regsub {\.end\s*$} [string trimright $ring] {} ring
run_deck ring $ring
set ring_period [dict get [ring_figures [file join $dir ring.dat] $vdd] period_ns]

# trimmed run, long enough for 4 + 64 periods at 1.5 MHz
set periods [lrange [slow_periods trimmed $code [expr {$settle + 75 / 1.5e6}] [expr {$skip + $count}]] $skip end]
set mean [measure::mean $periods]
set sigma [measure::sigma $periods]

# untrimmed run at the typical code
if {$code == $typical_code} {
    set untrimmed $mean
} else {
    set untrimmed [measure::mean [lrange [slow_periods untrimmed $typical_code [expr {$settle + 16 / 1.2e6}] 12] 4 end]]
}

puts "trim_code = $code"
puts [format "slow_freq_mhz = %.4f" [expr {1e-6 / $mean}]]
puts [format "slow_freq_untrimmed_mhz = %.4f" [expr {1e-6 / $untrimmed}]]
puts [format "sigma_ns = %.3f" [expr {$sigma * 1e9}]]
puts [format "ring_period_ns = %.5f" $ring_period]
puts [format "sigma_fast_periods = %.3f" [expr {$sigma * 1e9 / $ring_period}]]
puts [format "ratio_fast_slow = %.2f" [expr {$mean * 1e9 / $ring_period}]]
