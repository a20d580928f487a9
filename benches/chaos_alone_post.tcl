source [file join [file dirname [info script]] .. tcl measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) chaos_alone.dat]]
set swing [measure::peak_to_peak [measure::column $table time] [measure::column $table chaos_x] 4e-6 5e-6]
puts [format "chaos_pp_mv = %.1f" [expr {1000 * $swing}]]
