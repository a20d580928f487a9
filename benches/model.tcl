source [file join [file dirname [info script]] core.tcl]
source [file join $root benches ring_post.tcl]
source [file join $root benches model_blocks.tcl]

set started [clock milliseconds]
set params [fit_point corner $env(SIGNOFF_HEADER) [expr {$vdd / 2.0}]]
dict for {name value} $params {
    puts "$name = $value"
}
puts "wall_s = [expr {([clock milliseconds] - $started) / 1000.0}]"
