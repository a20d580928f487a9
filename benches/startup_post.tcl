source [file join [file dirname [info script]] .. tcl measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.dat]]
set vdd $env(SIGNOFF_VDD)
set t [measure::column $table time]

# the ramp itself can carry slow through a full edge, so only 3 to 5 us counts
set slow [measure::column $table v(slow)]
set edges [measure::full_edges $t $slow [expr {0.1 * $vdd}] [expr {0.9 * $vdd}] 3e-6 5e-6]

set chaos [measure::column $table chaos_x]
set swing [measure::peak_to_peak $t $chaos 4e-6 5e-6]

set comp [measure::window $t [measure::column $table comp] 3e-6 5e-6]

puts [format "chaos_pp_mv = %.1f" [expr {1000 * $swing}]]
puts "slow_full_edges = $edges"
puts [format "comp_low_v = %.3f" [tcl::mathfunc::min {*}$comp]]

# the chaos oscillator's state loads, from 3 to 5 us
set margin {}
foreach state {x xb y yb z zb} {
    lappend margin {*}[measure::window $t [measure::column $table margin_$state] 3e-6 5e-6]
}
puts [format "chaos_load_margin_mv = %.1f" [expr {1000 * [tcl::mathfunc::min {*}$margin]}]]
