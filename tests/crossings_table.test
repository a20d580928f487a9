package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases crossings]
set scratch [makeDirectory crossings_table]

# run the script from the project's root; returns {status output text}
proc table {run config {commit abc1234}} {
    global root scratch
    set out [file join $scratch crossings.md]
    file delete $out
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] scripts/crossings_table.tcl $run $config $commit $out 2>@1} output options]
    cd $here
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set text [expr {[file exists $out] ? [files::slurp $out] : ""}]
    return [list $status $output $text]
}

# a copy of the case's run folder, to damage
proc run_copy {} {
    global cases scratch
    set copy [file join $scratch run]
    file delete -force $copy
    file copy [file join $cases run] $copy
    return $copy
}

proc line_of {text start} {
    foreach line [split $text \n] {
        if {[string match "$start*" $line]} {
            return $line
        }
    }
    return ""
}

source [file join $root tcl files.tcl]

test crossings-table-figures {each point's figures land in its own row, in the printed order} -body {
    lassign [table [file join $cases run] [file join $cases grid.toml]] status output text
    list $status [line_of $text "| fs_hot_high | 1 |"] [line_of $text "| ss_trim | 312.6 |"] \
        [line_of $text "| point | chaos_pp_mv"]
} -result {0 {| fs_hot_high | 1 | 8 | -0.018 |} {| ss_trim | 312.6 | 7 | -0.016 |} {| point | chaos_pp_mv (at least 100) | slow_full_edges | comp_low_v |}}

test crossings-table-missing {a figure that one point did not print is a dash, and numbers are read in any notation} -body {
    lassign [table [file join $cases run] [file join $cases grid.toml]] status output text
    list [line_of $text "| point | freq_mhz"] [line_of $text "| ss_trim | 173.6"]
} -result {{| point | freq_mhz | period_ns | duty_pct (49 to 51) |} {| ss_trim | 173.6 | - | 50.09 |}}

test crossings-table-run {the run is named by configuration, commit, verdict and extracted blocks} -body {
    lassign [table [file join $cases run] [file join $cases grid.toml] "d00f00d with local changes"] status output text
    list [string match "*`signoff run */grid.toml` at commit d00f00d with local changes, whose verdict was FAIL.*" $text] \
        [string match "*Netlists: sonchaos_chaos from extracted layout and every other block from its schematic.*" $text]
} -result {1 1}

test crossings-table-generator {a generated configuration is named with its generator} -body {
    set config [file join $scratch generated.toml]
    files::spill $config "# written by scripts/crossings_grid.tcl for a test\n[files::slurp [file join $cases grid.toml]]"
    lassign [table [file join $cases run] $config] status output text
    list $status [string match "*generated.toml` (written by scripts/crossings_grid.tcl) at commit abc1234,*" $text]
} -result {0 1}

test crossings-table-points {points with their supply, temperature and passives} -body {
    lassign [table [file join $cases run] [file join $cases grid.toml]] status output text
    list [line_of $text "| fs_hot_high | fs"] [line_of $text "| ss_trim | ss"]
} -result {{| fs_hot_high | fs | 1.98 | 85 | typical |} {| ss_trim | ss | 1.8 | 27 | res high, cap high |}}

test crossings-table-rows {signoff's row summary under the rows' names} -body {
    lassign [table [file join $cases run] [file join $cases grid.toml]] status output text
    list [line_of $text "| startup_chaos"] [line_of $text "| ring_duty"]
} -result {{| startup_chaos | at least 100 | 1 mV | fs_hot_high | missed |} {| ring_duty | at least 49, at most 51 | 50.09 % | ss_trim | met |}}

test crossings-table-silent {a run that printed nothing is listed} -body {
    set run [run_copy]
    files::spill [file join $run spec ring ss_trim post.log] "Error: no convergence\n"
    lassign [table $run [file join $cases grid.toml]] status output text
    list $status [line_of $text "| ss_trim | - |"] [line_of $text "These runs"]
} -result {0 {| ss_trim | - | - | - |} {These runs printed no figure, and their logs are in the run folder: ring at ss_trim.}}

test crossings-table-no-report {a run without report.json fails} -body {
    set run [run_copy]
    file delete [file join $run report.json]
    lassign [table $run [file join $cases grid.toml]] status output text
    list $status [string match "*cannot read*report.json*" $output] $text
} -result {1 1 {}}

test crossings-table-verdict {a report without a known verdict fails} -body {
    set run [run_copy]
    files::spill [file join $run report.json] "{\"verdict\": \"MAYBE\"}\n"
    lassign [table $run [file join $cases grid.toml]] status output text
    list $status [string match "*no verdict*" $output]
} -result {1 1}

test crossings-table-summary-header {a row summary with another header fails} -body {
    set run [run_copy]
    set path [file join $run spec table.md]
    files::spill $path [string map {"| Status |" "| State |"} [files::slurp $path]]
    lassign [table $run [file join $cases grid.toml]] status output text
    list $status [string match "*row header*" $output]
} -result {1 1}

test crossings-table-summary-empty {a row summary with no row fails} -body {
    set run [run_copy]
    set path [file join $run spec table.md]
    files::spill $path [join [lrange [split [files::slurp $path] \n] 0 1] \n]\n
    lassign [table $run [file join $cases grid.toml]] status output text
    list $status [string match "*holds no row*" $output]
} -result {1 1}

test crossings-table-summary-row {a cut summary row fails} -body {
    set run [run_copy]
    set path [file join $run spec table.md]
    files::spill $path [string map {"| 50.001 | 50.09 | met |" "| 50.001"} [files::slurp $path]]
    lassign [table $run [file join $cases grid.toml]] status output text
    list $status [string match "*cannot be read*" $output]
} -result {1 1}

test crossings-table-foreign-row {a summary row that the configuration does not hold fails} -body {
    set run [run_copy]
    set path [file join $run spec table.md]
    files::spill $path [string map {"ring duty cycle" "ring duty ratio"} [files::slurp $path]]
    lassign [table $run [file join $cases grid.toml]] status output text
    list $status [string match "*does not hold*" $output]
} -result {1 1}

test crossings-table-foreign-point {a run folder of a point that the configuration does not hold fails} -body {
    set run [run_copy]
    file mkdir [file join $run spec startup ss_cold_sample_1]
    lassign [table $run [file join $cases grid.toml]] status output text
    list $status [string match "*ss_cold_sample_1 is the run of no corner*" $output]
} -result {1 1}

test crossings-table-garbled-config {a configuration line that cannot be read fails} -body {
    set config [file join $scratch garbled.toml]
    files::spill $config [string map {"temp = 85" "temp: 85"} [files::slurp [file join $cases grid.toml]]]
    lassign [table [file join $cases run] $config] status output text
    list $status [string match "*line * cannot be read: temp: 85*" $output]
} -result {1 1}

test crossings-table-corner-key {a corner without its temperature fails} -body {
    set config [file join $scratch corner.toml]
    files::spill $config [string map {"temp = 27\n" ""} [files::slurp [file join $cases grid.toml]]]
    lassign [table [file join $cases run] $config] status output text
    list $status [string match "*corner * has no temp*" $output]
} -result {1 1}

test crossings-table-commit {an empty commit fails} -body {
    lassign [table [file join $cases run] [file join $cases grid.toml] ""] status output text
    list $status [string match "*no commit*" $output]
} -result {1 1}

test crossings-table-usage {a wrong argument count is a usage error} -body {
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] scripts/crossings_table.tcl [file join $cases run] 2>@1} output options]
    cd $here
    list [lindex [dict get $options -errorcode] 2] [string match "usage:*" $output]
} -result {2 1}

cleanupTests
