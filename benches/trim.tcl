source [file join [file dirname [info script]] core.tcl]
source [file join $root benches ring_post.tcl]
source [file join $root benches model_run.tcl]

run_deck ring [bench_deck ring.sp]
set ring [ring_figures [file join $dir ring.dat] $vdd]
set search [model_trim_search [model_ring_params $ring]]

dict for {code frequency} [dict get $search frequencies] {
    puts [format "model_code${code}_mhz = %.4f" [expr {$frequency * 1e-6}]]
}
puts "chosen_code = [dict get $search code]"
puts [format "model_cpu_s = %.1f" $model_cpu]
