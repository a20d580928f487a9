# every figure of a signoff run of a crossings configuration, a table for each bench with a row
# for each point, written as markdown

source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl files.tcl]

proc fail {message} {
    puts stderr "crossings_table: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {files::slurp $path} text]} {
        fail $text
    }
    return $text
}

# blocks of a TOML file as {table fields}, the top level first; only flat keys are read
proc toml_blocks {path} {
    set blocks {}
    set table {}
    set fields {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
            lappend blocks [list $table $fields]
            set table $name
            set fields {}
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?|true|false|\[.*\])$} $line -> key value]} {
            dict set fields $key $value
            continue
        }
        fail "$path line $number cannot be read: $line"
    }
    lappend blocks [list $table $fields]
    return $blocks
}

# a string, or an array of strings
proc strings {value} {
    if {[string index $value 0] ne "\["} {
        return [list $value]
    }
    return [lmap item [regexp -all -inline {"[^"]*"} $value] {string trim $item \"}]
}

proc limit_text {fields} {
    set low [expr {[dict exists $fields min] ? [dict get $fields min] : ""}]
    set high [expr {[dict exists $fields max] ? [dict get $fields max] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    } elseif {$low ne ""} {
        return "at least $low"
    } elseif {$high ne ""} {
        return "at most $high"
    }
    return ""
}

proc number {value} {
    return [format %.5g $value]
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/crossings_table.tcl RUN_FOLDER CONFIG.toml COMMIT OUT.md"
    exit 2
}
lassign $argv run config commit out
if {[string trim $commit] eq ""} {
    fail "no commit given for the run"
}
if {![file isdirectory $run]} {
    fail "$run is not a run folder"
}

# points, rows and drawn blocks of the configuration
set points {}
set rows {}
set includes {}
foreach block [toml_blocks $config] {
    lassign $block table fields
    switch -- $table {
        "" {
            if {[dict exists $fields include]} {
                set includes [strings [dict get $fields include]]
            }
        }
        corner {
            foreach key {name process vdd temp} {
                if {![dict exists $fields $key]} {
                    fail "a corner of $config has no $key"
                }
            }
            dict set points [dict get $fields name] $fields
        }
        spec {
            foreach key {name figure} {
                if {![dict exists $fields $key]} {
                    fail "a spec row of $config has no $key"
                }
            }
            lappend rows $fields
        }
    }
}
if {[dict size $points] == 0} {
    fail "$config holds no corner"
}
set drawn {}
foreach part $includes {
    foreach block [toml_blocks $part] {
        lassign $block table fields
        if {$table eq "cell" && [dict exists $fields layout]} {
            lappend drawn [dict get $fields name]
        }
    }
}

# verdict
set report [slurp [file join $run report.json]]
if {![regexp {"verdict"\s*:\s*"([^"]*)"} $report -> verdict] || $verdict ni {PASS OPEN FAIL PARTIAL}} {
    fail "no verdict in [file join $run report.json]"
}

# signoff's own summary of each row
set summary_path [file join $run spec table.md]
set summary [split [string trim [slurp $summary_path]] \n]
if {[lindex $summary 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
    fail "$summary_path does not start with signoff's row header"
}
if {![regexp {^\|(---\|){8}$} [lindex $summary 1]] || [llength $summary] < 3} {
    fail "$summary_path holds no row under its header"
}
set summary_rows {}
foreach line [lrange $summary 2 end] {
    set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    if {[llength $cells] != 8 || [string index $line 0] ne "|" || [string index $line end] ne "|"} {
        fail "$summary_path has a row that cannot be read: $line"
    }
    lassign $cells about limit worst unit where least greatest status
    set name ""
    foreach row $rows {
        if {([dict exists $row about] && [dict get $row about] eq $about) || [dict get $row name] eq $about} {
            set name [dict get $row name]
        }
    }
    if {$name eq ""} {
        fail "$summary_path names a row that $config does not hold: $about"
    }
    lappend summary_rows [list $name $limit "$worst[expr {$unit eq "" ? "" : " $unit"}]" $where $status]
}

# figures printed as name = number by each run
set figures {}
foreach folder [lsort [glob -nocomplain -type d [file join $run spec * *]]] {
    set point [file tail $folder]
    set bench [file tail [file dirname $folder]]
    if {![dict exists $points $point]} {
        fail "$folder is the run of no corner of $config"
    }
    dict set figures $bench $point {}
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {[file exists $path]} {
            dict for {name value} [measure::printed [slurp $path]] {
                dict set figures $bench $point $name $value
            }
        }
    }
}
if {[dict size $figures] == 0} {
    fail "no bench runs under [file join $run spec]"
}

# benches in the order of the rows, then any other
set benches {}
foreach row $rows {
    set bench [lindex [split [dict get $row figure] .] 0]
    if {[dict exists $figures $bench] && $bench ni $benches} {
        lappend benches $bench
    }
}
foreach bench [lsort [dict keys $figures]] {
    if {$bench ni $benches} {
        lappend benches $bench
    }
}

set written ""
if {[regexp {^# written by (\S+)} [slurp $config] -> generator]} {
    set written " (written by $generator)"
}
set extracted [expr {[llength $drawn] ? "[join $drawn {, }] from extracted layout and every other block from its schematic" : "every block from its schematic"}]
set lines [list "# Crossings" "" \
    "Generated by scripts/crossings_table.tcl from \`signoff run $config\`$written at commit $commit, whose verdict was $verdict. Netlists: $extracted. A dash marks a figure that the run did not print, and a figure that a row judges has the row's limit beside its name." ""]

lappend lines "## Points" "" "| point | process | supply (V) | temperature (C) | passives |" "|---|---|---|---|---|"
dict for {name fields} $points {
    set passives typical
    if {[dict exists $fields res]} {
        set passives "res [dict get $fields res], cap [expr {[dict exists $fields cap] ? [dict get $fields cap] : "typical"}]"
    }
    lappend lines "| $name | [dict get $fields process] | [dict get $fields vdd] | [dict get $fields temp] | $passives |"
}
lappend lines ""

lappend lines "## Rows" "" "| row | limit | worst | where | status |" "|---|---|---|---|---|"
foreach row $summary_rows {
    lappend lines "| [join $row { | }] |"
}
lappend lines ""

set silent {}
foreach bench $benches {
    set names {}
    dict for {point printed} [dict get $figures $bench] {
        if {[dict size $printed] == 0} {
            lappend silent "$bench at $point"
        }
        foreach name [dict keys $printed] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    if {![llength $names]} {
        continue
    }
    set headers {}
    foreach name $names {
        set limits {}
        foreach row $rows {
            set text [limit_text $row]
            if {[dict get $row figure] eq "$bench.$name" && $text ne ""} {
                lappend limits $text
            }
        }
        lappend headers [expr {[llength $limits] ? "$name ([join $limits {; }])" : $name}]
    }
    lappend lines "## $bench" "" "| point | [join $headers { | }] |" "|---[string repeat {|---} [llength $names]]|"
    foreach point [dict keys $points] {
        set row "| $point |"
        foreach name $names {
            if {[dict exists $figures $bench $point $name]} {
                append row " [number [dict get $figures $bench $point $name]] |"
            } else {
                append row " - |"
            }
        }
        lappend lines $row
    }
    lappend lines ""
}
if {[llength $silent]} {
    lappend lines "These runs printed no figure, and their logs are in the run folder: [join $silent {, }]." ""
}

files::spill $out [join $lines \n]
puts "crossings_table: [llength $benches] benches at [dict size $points] points, verdict $verdict, written to $out"
