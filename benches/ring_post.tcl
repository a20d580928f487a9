source [file join [file dirname [info script]] .. tcl measure.tcl]

# the duty loop settles in the first 1.3 us, then forty periods are measured at VDD/2 on the sampler's D pin
proc ring_figures {path vdd} {
    set table [measure::read_table $path]
    set t [measure::column $table time]
    set fast [measure::column $table v(fast)]
    set level [expr {$vdd / 2.0}]
    set skip 0
    foreach rise [measure::crossings $t $fast $level rise] {
        if {$rise >= 1300e-9} {
            break
        }
        incr skip
    }
    set period [measure::mean [measure::periods $t $fast $level $skip 40]]
    set duty [measure::duty $t $fast $level $skip 40]
    return [dict create period_ns [expr {$period * 1e9}] freq_mhz [expr {1e-6 / $period}] duty_pct $duty]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    set figures [ring_figures [file join $env(SIGNOFF_DIR) ring.dat] $env(SIGNOFF_VDD)]
    puts [format "freq_mhz = %.3f" [dict get $figures freq_mhz]]
    puts [format "period_ns = %.5f" [dict get $figures period_ns]]
    puts [format "duty_pct = %.3f" [dict get $figures duty_pct]]
}
