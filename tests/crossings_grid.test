package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory crossings_grid]
source [file join $root tcl files.tcl]

proc grid {out} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root scripts crossings_grid.tcl] $out 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

# corners of the written file as name {process vdd temp res cap}
proc corners_of {path} {
    set corners {}
    foreach block [split [string map {"\n\n" \x00} [files::slurp $path]] \x00] {
        if {![string match {\[\[corner\]\]*} $block]} {
            continue
        }
        set fields {res - cap -}
        foreach {-> key value} [regexp -all -inline -line {^(\w+) = "?([^"\n]*)"?$} $block] {
            dict set fields $key $value
        }
        dict set corners [dict get $fields name] [list [dict get $fields process] [dict get $fields vdd] \
            [dict get $fields temp] [dict get $fields res] [dict get $fields cap]]
    }
    return $corners
}

test crossings-grid-points {every process at both supplies and temperatures but the main corners, the trim points and the opposite passives} -body {
    set out [file join $scratch grid.toml]
    lassign [grid $out] status output
    set corners [corners_of $out]
    list $status [dict size $corners] [dict exists $corners ss_cold_low] [dict exists $corners ff_hot_high] \
        [dict get $corners fs_hot_high] [dict get $corners ss_cold_high] [dict get $corners ff_cold_low] \
        [dict get $corners tt_hot_low] [dict get $corners sf_cold_high] \
        [dict get $corners ss_trim] [dict get $corners ff_trim] \
        [dict get $corners ss_cold_passives_low] [dict get $corners ff_hot_passives_high]
} -result {0 22 0 0 {fs 1.98 85 - -} {ss 1.98 -20 high high} {ff 1.62 -20 low low} {tt 1.62 85 - -} {sf 1.98 -20 - -} {ss 1.8 27 high high} {ff 1.8 27 low low} {ss 1.62 -20 low low} {ff 1.98 85 high high}}

test crossings-grid-rows {the rows and their bounds} -body {
    set out [file join $scratch grid.toml]
    grid $out
    set text [files::slurp $out]
    list [regexp -all {\[\[spec\]\]} $text] \
        [regexp {name = "chaos_growth"\nfigure = "divergence.growth_per_us"\nmin = 1.6\nunit = "1/us"} $text] \
        [regexp {name = "trim_step_high"\nfigure = "trim_span.trim_step_high"\nmin = 1.20\nmax = 1.45\n} $text] \
        [string match "# written by scripts/crossings_grid.tcl*" $text]
} -result {9 1 1 1}

test crossings-grid-usage {no file name, or one that is not TOML, is refused} -body {
    list [lindex [grid {}] 0] [lindex [grid [file join $scratch grid.txt]] 0] [file exists [file join $scratch grid.txt]]
} -result {2 2 0}

cleanupTests
