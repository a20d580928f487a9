# the whole crossing grid as a signoff configuration of its own, written into build/ so that
# `make signoff` (every file in signoff/) never runs it

source [file join [file dirname [info script]] .. tcl files.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/crossings_grid.tcl OUT.toml"
    exit 2
}
set out [lindex $argv 0]
if {[file extension $out] ne ".toml"} {
    puts stderr "crossings_grid: $out does not end in .toml"
    exit 2
}

# process and the passives that follow it
set processes {tt {} ss high ff low sf {} fs {}}
set temperatures {cold -20 hot 85}
set supplies {low 1.62 high 1.98}

# the main configuration's own corners
set taken {ss_cold_low ff_hot_high}

# name process vdd temp passives
set points {}
foreach {process passives} $processes {
    foreach {heat temp} $temperatures {
        foreach {level vdd} $supplies {
            set name ${process}_${heat}_$level
            if {$name ni $taken} {
                lappend points [list $name $process $vdd $temp $passives]
            }
        }
    }
}
lappend points {ss_trim ss 1.8 27 high} {ff_trim ff 1.8 27 low}
lappend points {ss_cold_passives_low ss 1.62 -20 low} {ff_hot_passives_high ff 1.98 85 high}

# name figure min max unit about
set rows {
    {startup_chaos startup.chaos_pp_mv 100 {} mV
        "chaotic state peak to peak in the last microsecond of the 5 us after the supply ramp, transistors"}
    {startup_slow startup.slow_full_edges 2 {} {}
        "slow output edges that swing rail to rail from 3 to 5 us after the supply ramp, transistors"}
    {loop_stability stability.phase_margin_deg 60 {} deg
        "lowest phase margin of the feedback loops in the macro, transistors"}
    {chaos_divergence divergence.x_divergence_mv 100 {} mV
        "largest difference of the differential state x between two transistor runs, from 2 to 3 us after one of them was moved by about 1 mV"}
    {chaos_growth divergence.growth_per_us 1.6 {} 1/us
        "median over the kicks of the rate at which a 1 mV difference of x grows to 30 mV, transistors"}
    {ring_duty ring.duty_pct 49 51 %
        "ring duty cycle at the sampler D pin, transistors"}
    {ring_frequency ring.freq_mhz 150 300 MHz
        "sampled ring frequency at the sampler D pin, transistors"}
    {trim_step_low trim_span.trim_step_low 1.24 1.50 {}
        "slow frequency at code 7 over code 0, 64 periods each, with the chaos running"}
    {trim_step_high trim_span.trim_step_high 1.20 1.45 {}
        "slow frequency at code 15 over code 7, 64 periods each, with the chaos running"}
}

set text "# written by scripts/crossings_grid.tcl for `make crossings`; do not edit\n"
append text "kind = \"models\"\nkit = \"sky130\"\ninclude = \"signoff/parts/benches.toml\"\n\n"
append text "\[models\]\nno_liberty = \"the macro is judged by its analog benches, a real-number model and the logic's own benches, not by timing tables\"\n\n"

foreach point $points {
    lassign $point name process vdd temp passives
    append text "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    if {$passives ne ""} {
        append text "res = \"$passives\"\ncap = \"$passives\"\n"
    }
    append text "\n"
}

foreach row $rows {
    lassign $row name figure min max unit about
    append text "\[\[spec\]\]\nname = \"$name\"\nfigure = \"$figure\"\nmin = $min\n"
    if {$max ne ""} {
        append text "max = $max\n"
    }
    if {$unit ne ""} {
        append text "unit = \"$unit\"\n"
    }
    append text "about = \"$about\"\n\n"
}

file mkdir [file dirname $out]
files::spill $out [string trimright $text \n]\n
puts "crossings_grid: [llength $points] points, [llength $rows] rows in $out"
