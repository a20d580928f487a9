source [file join [file dirname [info script]] .. tcl measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) macro.dat]]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set t [measure::column $table time]

# bits are read mid-cycle, at the falling clk edges, after start-up
set strobes {}
foreach edge [measure::crossings $t [measure::column $table v(clk)] $level fall] {
    if {$edge >= 5e-6} {
        lappend strobes $edge
    }
}
set bits [measure::bits $t [measure::column $table v(rnd)] [measure::column $table v(rnd_valid)] $strobes $level]

set slow [measure::column $table v(xdut.slow)]
set periods [llength [measure::crossings [measure::window $t $t 5e-6 15e-6] [measure::window $t $slow 5e-6 15e-6] $level rise]]

puts "bits = [llength $bits]"
puts "minority_bits = [measure::minority $bits]"
puts "slow_rising_edges = $periods"
puts "sampled [join $bits {}]"
