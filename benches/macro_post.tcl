source [file join [file dirname [info script]] .. tcl measure.tcl]

# the bit window in seconds
if {[llength $argv] != 2} {
    puts stderr "macro_post: give the window's start and stop in seconds"
    exit 2
}
lassign $argv from stop
if {![string is double -strict $from] || ![string is double -strict $stop] || $from >= $stop} {
    puts stderr "macro_post: '$from' to '$stop' is no window"
    exit 2
}

set table [measure::read_table [file join $env(SIGNOFF_DIR) macro.dat]]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set t [measure::column $table time]

# bits are read mid-cycle, at the falling clk edges, after start-up
set strobes {}
foreach edge [measure::crossings $t [measure::column $table v(clk)] $level fall] {
    if {$edge >= $from} {
        lappend strobes $edge
    }
}
set bits [measure::bits $t [measure::column $table v(rnd)] [measure::column $table v(rnd_valid)] $strobes $level]

set slow [measure::column $table v(xdut.slow)]
set periods [llength [measure::crossings [measure::window $t $t $from $stop] [measure::window $t $slow $from $stop] $level rise]]

puts "bits = [llength $bits]"
puts "minority_bits = [measure::minority $bits]"
puts "slow_rising_edges = $periods"
puts "sampled [join $bits {}]"
