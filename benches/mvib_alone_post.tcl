source [file join [file dirname [info script]] .. tcl measure.tcl]

# ten periods after 4 us, at VDD/2
set table [measure::read_table [file join $env(SIGNOFF_DIR) mvib_alone.dat]]
set t [measure::column $table time]
set slow [measure::column $table v(slow)]
set rises [lmap edge [measure::crossings $t $slow [expr {$env(SIGNOFF_VDD) / 2.0}] rise] {
    expr {$edge >= 4e-6 ? $edge : [continue]}
}]
if {[llength $rises] < 11} {
    puts stderr "mvib_alone: [llength $rises] rising edges of slow from 4 to 12 us, 11 needed"
    exit 1
}
set period [measure::mean [measure::differences [lrange $rises 0 10]]]
puts [format "freq_mhz = %.4f" [expr {1e-6 / $period}]]
