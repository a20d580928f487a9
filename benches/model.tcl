source [file join [file dirname [info script]] core.tcl]
source [file join $root benches ring_post.tcl]
source [file join $root benches model_run.tcl]
source [file join $root tcl fips.tcl]

set started [clock milliseconds]
set blocks 100
set binding_blocks 20
set runs 2
set sigma_periods 20000
set skip 4
set count 64

# children's cpu time so far, ngspice and the model, from the kernel's account of this process
proc children_cpu {} {
    set handle [open /proc/[pid]/stat]
    set fields [lrange [regsub {^.*\) } [read $handle] {}] 0 end]
    close $handle
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# ring at the corner, the ring bench as it is
run_deck ring [bench_deck ring.sp]
set ring [ring_figures [file join $dir ring.dat] $vdd]
set ring_params [model_ring_params $ring]

# fit and trim search at 1.8 V and 27 C with the corner's models
set search [model_trim_search $ring_params]
set code [dict get $search code]

# fit at the corner and the bit streams at the chosen code
set corner_params [dict merge [fit_point corner $env(SIGNOFF_HEADER) [expr {$vdd / 2.0}]] $ring_params]
model::write_params [file join $dir corner.params] $corner_params "fitted at the $corner corner"
set arguments {}
for {set run 0} {$run < $runs} {incr run} {
    set plusargs "+params=[file join $dir corner.params] +code=$code +start=[expr {$run + 1}] +bits=[expr {$blocks / $runs * 20000}] +bits_out=[file join $dir bits$run.txt]"
    if {$run == 0} {
        append plusargs " +periods=$sigma_periods +periods_out=[file join $dir periods.txt]"
    }
    lappend arguments $plusargs
}
model_runs bits $arguments

set streams {}
for {set run 0} {$run < $runs} {incr run} {
    if {[catch {fips::read_blocks [file join $dir bits$run.txt]} result]} {
        fail $result
    }
    lappend streams {*}$result
}
if {[llength $streams] != $blocks} {
    fail "the model gave [llength $streams] blocks, $blocks expected"
}
set pokers [lmap bits $streams {fips::poker $bits}]
set first [lrange $pokers 0 $binding_blocks-1]

if {[catch {files::slurp [file join $dir periods.txt]} text]} {
    fail $text
}
set periods [split [string trim $text] \n]
if {[llength $periods] != $sigma_periods} {
    fail "periods.txt holds [llength $periods] periods, $sigma_periods expected"
}
foreach period $periods {
    if {![string is double -strict $period] || $period <= 0} {
        fail "periods.txt: '$period' is not a period"
    }
}
set model_mean [measure::mean $periods]
set model_sigma [measure::sigma $periods]

# transistor core at the corner and the chosen code, typical only
if {$corner eq "tt"} {
    set core [lrange [slow_periods core $code [expr {$settle + ($skip + $count + 7) / 1.5e6}] [expr {$skip + $count}]] $skip end]
    set core_sigma [measure::sigma $core]
}

dict for {tried frequency} [dict get $search frequencies] {
    puts [format "search_code${tried}_mhz = %.4f" [expr {$frequency * 1e-6}]]
}
puts "chosen_code = $code"
puts [format "poker_max = %.2f" [tcl::mathfunc::max {*}$first]]
puts [format "poker_min = %.2f" [tcl::mathfunc::min {*}$first]]
puts [format "poker_max_100 = %.2f" [tcl::mathfunc::max {*}$pokers]]
set monobits [lmap bits [lrange $streams 0 $binding_blocks-1] {fips::monobit $bits}]
puts "monobit_min = [tcl::mathfunc::min {*}$monobits]"
puts "monobit_max = [tcl::mathfunc::max {*}$monobits]"
puts "runs_passed = [tcl::mathop::+ {*}[lmap bits [lrange $streams 0 $binding_blocks-1] {fips::runs $bits}]]"
puts "long_run_max = [tcl::mathfunc::max {*}[lmap bits [lrange $streams 0 $binding_blocks-1] {fips::long_run $bits}]]"
puts [format "model_freq_mhz = %.4f" [expr {1e-6 / $model_mean}]]
puts [format "model_sigma_ns = %.3f" [expr {$model_sigma * 1e9}]]
puts [format "model_sigma_pct = %.2f" [expr {100 * $model_sigma / $model_mean}]]
if {$corner eq "tt"} {
    puts [format "core_sigma_ns = %.3f" [expr {$core_sigma * 1e9}]]
    puts [format "core_freq_mhz = %.4f" [expr {1e-6 / [measure::mean $core]}]]
    puts [format "sigma_error_pct = %.2f" [expr {100 * abs($model_sigma - $core_sigma) / $core_sigma}]]
}
foreach {point params} [list trim $trim_params corner $corner_params] {
    lassign [dict get $params residuals] rx ry rz
    puts [format "${point}_fit_residual_pct = %.3f" [expr {100 * max($rx, $ry, $rz)}]]
}
puts [format "model_cpu_s = %.1f" $model_cpu]
puts [format "bench_cpu_s = %.1f" [children_cpu]]
puts [format "bench_wall_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
