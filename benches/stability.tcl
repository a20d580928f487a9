source [file join [file dirname [info script]] core.tcl]

# each loop in a run of its own, so the chaos need not run through the duty loop's transient
run_deck replica [bench_deck replica_loop.sp]
run_deck duty [bench_deck duty_loop.sp]
set figures [dict merge [printed replica] [printed duty]]
foreach name {replica_phase_margin_deg unity_gain_mhz dc_loop_gain_db duty_phase_margin_deg duty_unity_gain_mhz duty_dc_loop_gain_db duty_plant_gain} {
    if {![dict exists $figures $name]} {
        fail "no $name in the loop runs"
    }
    puts "$name = [dict get $figures $name]"
}
puts [format "phase_margin_deg = %.3f" [expr {min([dict get $figures replica_phase_margin_deg], [dict get $figures duty_phase_margin_deg])}]]
