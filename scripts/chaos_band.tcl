set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl files.tcl]
source [file join $root tcl measure.tcl]

set all_factors {0.85 0.90 0.95 1.00 1.05 1.10 1.15}
set all_corners {tt ss_cold ff_hot}
set threshold 1.6
set drawn_layout "build/layout/sonchaos_chaos/sonchaos_chaos.gds"
set divergence_command {"tclsh benches/divergence.tcl"}
set usage "usage: tclsh scripts/chaos_band.tcl \[schematic|drawn\] \[--factors K,...\] \[--corners CORNER,...\] \[--jobs N\] \[--c-x FF --c-z FF\]"

proc fail {message} {
    puts stderr "chaos_band: $message"
    exit 1
}

proc refuse {message} {
    global usage
    puts stderr "chaos_band: $message"
    puts stderr $usage
    exit 2
}

proc positive {text what} {
    if {![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $text] || $text <= 0} {
        refuse "$what '$text' is not a positive decimal number"
    }
    return $text
}

proc option_value {name} {
    upvar arguments arguments
    if {[llength $arguments] == 0} {
        refuse "$name needs a value"
    }
    set arguments [lassign $arguments value]
    return $value
}

# arguments
set mode schematic
set factors $all_factors
set corners $all_corners
set jobs 3
set given_x {}
set given_z {}
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        schematic - drawn {
            set mode $argument
        }
        --factors {
            set factors {}
            foreach text [split [option_value --factors] ,] {
                set factor [format %.2f [positive $text "factor"]]
                if {abs($factor - $text) > 1e-9} {
                    refuse "factor '$text' has more than two decimals"
                }
                if {$factor in $factors} {
                    refuse "factor $factor given twice"
                }
                lappend factors $factor
            }
            if {[llength $factors] == 0} {
                refuse "--factors needs at least one factor"
            }
            set factors [lsort -real $factors]
        }
        --corners {
            set corners {}
            foreach corner [split [option_value --corners] ,] {
                if {$corner ni $all_corners} {
                    refuse "unknown corner '$corner' (known: [join $all_corners {, }])"
                }
                if {$corner in $corners} {
                    refuse "corner $corner given twice"
                }
                lappend corners $corner
            }
            if {[llength $corners] == 0} {
                refuse "--corners needs at least one corner"
            }
        }
        --jobs {
            set jobs [option_value --jobs]
            if {![regexp {^[1-9][0-9]*$} $jobs]} {
                refuse "--jobs '$jobs' is not a positive whole number"
            }
        }
        --c-x {
            set given_x [positive [option_value --c-x] "--c-x"]
        }
        --c-z {
            set given_z [positive [option_value --c-z] "--c-z"]
        }
        default {
            refuse "unknown argument '$argument'"
        }
    }
}
if {($given_x eq {}) != ($given_z eq {})} {
    refuse "--c-x and --c-z go together"
}
if {$given_x ne {} && $mode ne "drawn"} {
    refuse "--c-x and --c-z belong to the drawn band"
}

set work [file join build chaos_band $mode]
file delete -force $work
file mkdir $work
set config [files::slurp signoff/sonchaos.toml]
set parts [files::slurp signoff/parts/benches.toml]
set limits [file join $work sonchaos.limits.toml]
file copy signoff/sonchaos.limits.toml $limits
foreach needed [list {"signoff/sonchaos.limits.toml"} {"signoff/parts/benches.toml"}] {
    if {[string first $needed $config] < 0} {
        fail "signoff/sonchaos.toml no longer includes $needed"
    }
}
set layout_line "\nlayout = \"$drawn_layout\""
if {[string first $layout_line $parts] < 0} {
    fail "signoff/parts/benches.toml no longer gives the chaos block the layout $drawn_layout"
}

proc tag {factor} {
    return [format "a%03d" [expr {round($factor * 100)}]]
}

proc configuration {name part} {
    global work config limits
    set path [file join $work $name.toml]
    files::spill $path [string map [list \
        {"signoff/sonchaos.limits.toml"} "\"$limits\"" \
        {"signoff/parts/benches.toml"} "\"$part\""] $config]
    return $path
}

# figures of one signoff sim run, from its output
proc run_figures {text bench corner} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner: (.*)$" $line -> list]} {
            foreach item [split $list ,] {
                if {[regexp {^\s*(\w+)=([-+0-9.eE]+)\s*$} $item -> name value]} {
                    dict set figures $name $value
                }
            }
        }
    }
    return $figures
}

set queue {}
array set a_nominal {}
array set added {}

if {$mode eq "schematic"} {
    # a scaled by k means every z capacitor scaled by 1/k in area
    set schematic [files::slurp spice/sonchaos_chaos.spice]
    set units_x [regexp -all -line {^xcx[0-9]+ } $schematic]
    set units_z [regexp -all -line {^xcz[0-9]+ } $schematic]
    if {$units_x == 0 || $units_z == 0} {
        fail "no x or z state capacitors found in spice/sonchaos_chaos.spice"
    }
    foreach corner $corners {
        set a_nominal($corner) [expr {double($units_x) / $units_z}]
    }

    proc scaled_copy {text factor} {
        global root
        set lines {}
        foreach line [split $text \n] {
            if {[regexp {^(xczb?[0-9]+ .* w=)([0-9.]+)( l=)([0-9.]+)(.*)$} $line -> head w mid l tail]} {
                set side [expr {1.0 / sqrt($factor)}]
                set line [format "%s%.4f%s%.4f%s" $head [expr {$w * $side}] $mid [expr {$l * $side}] $tail]
            }
            if {[regexp {^\.include wires/(.*)$} $line -> name]} {
                set line ".include [file join $root spice wires $name]"
            }
            lappend lines $line
        }
        return [join $lines \n]
    }

    foreach factor $factors {
        set netlist [file join $root $work chaos_[tag $factor].spice]
        files::spill $netlist [scaled_copy $schematic $factor]
        set part [file join $work benches_[tag $factor].toml]
        files::spill $part [string map [list {"spice/sonchaos_chaos.spice"} "\"$netlist\"" $layout_line ""] $parts]
        foreach corner $corners {
            set added($factor,$corner) [format "z units at %.3f of their area" [expr {1.0 / $factor}]]
            set name [tag $factor]_$corner
            lappend queue [list $factor $corner $name [configuration $name $part]]
        }
    }
} else {
    if {![file exists $drawn_layout]} {
        fail "no drawn chaos block at $drawn_layout; run make layout"
    }
    if {[string first "command = $divergence_command" $parts] < 0} {
        fail "signoff/parts/benches.toml no longer runs the divergence bench as $divergence_command"
    }
    set core_deck [files::slurp benches/core.cir]
    if {![regexp -line {^xchaos\s} $core_deck] || [string first "xcore " [files::slurp benches/core.tcl]] < 0} {
        fail "the core deck no longer places the chaos block as xcore.xchaos"
    }

    # state capacitance per corner, from the chaos_alone ac run unless given
    foreach corner $corners {
        if {$given_x ne {}} {
            set c_x($corner) $given_x
            set c_z($corner) $given_z
            continue
        }
        set out [file join $work capacitance_$corner]
        set log [file join $work capacitance_$corner.txt]
        catch {exec signoff sim signoff/sonchaos_chaos.toml chaos_alone --corner $corner --samples 0 -j 1 --out $out >& $log}
        # the run exits non-zero on its stray rows, so only missing figures fail here
        set figures [run_figures [files::slurp $log] chaos_alone $corner]
        foreach name {c_x_ff c_z_ff} {
            if {![dict exists $figures $name] || [dict get $figures $name] <= 0} {
                fail "the chaos_alone run at $corner gave no $name (see $log)"
            }
        }
        set c_x($corner) [dict get $figures c_x_ff]
        set c_z($corner) [dict get $figures c_z_ff]
        puts [format "chaos_band: %s c_x %.1f fF, c_z %.1f fF from the ac run" $corner $c_x($corner) $c_z($corner)]
    }

    # a scaled by k: capacitance cannot be taken away, so k < 1 adds to z and zb
    # and k > 1 adds to x, xb, y and yb
    foreach factor $factors {
        foreach corner $corners {
            set a_nominal($corner) [expr {$c_x($corner) / $c_z($corner)}]
            set lines {}
            if {$factor < 1} {
                set extra [expr {(1.0 / $factor - 1) * $c_z($corner)}]
                set nodes {z zb}
            } elseif {$factor > 1} {
                set extra [expr {($factor - 1) * $c_x($corner)}]
                set nodes {x xb y yb}
            } else {
                set extra 0.0
                set nodes {}
            }
            foreach node $nodes {
                lappend lines [format "cband%s xcore.xchaos.%s 0 %.3ff" $node $node $extra]
            }
            set added($factor,$corner) [expr {$nodes eq {} ? "none" : [format "%.1f fF on %s" $extra [join $nodes {, }]]}]

            # the divergence bench and the core deck it builds, copied with the band's capacitors
            set name [tag $factor]_$corner
            set copy [file join $root $work copy_$name]
            file mkdir $copy
            file copy benches [file join $copy benches]
            file copy tcl [file join $copy tcl]
            files::spill [file join $copy benches core.cir] \
                "$core_deck\n* bench capacitance of the band point\n[join $lines \n]\n"
            set part [file join $work benches_$name.toml]
            files::spill $part [string map [list $divergence_command "\"tclsh [file join $copy benches divergence.tcl]\""] $parts]
            lappend queue [list $factor $corner $name [configuration $name $part]]
        }
    }
}

# divergence runs, each in its own folder
set running 0
array set result {}

proc finish {channel job} {
    global running result work
    lassign $job factor corner name
    set output [read $channel]
    set handle [open [file join $work $name.txt] a]
    puts -nonewline $handle $output
    close $handle
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set log [file join $work run_$name spec divergence $corner command.log]
    set figures {}
    if {[file readable $log]} {
        set figures [measure::printed [files::slurp $log]]
    }
    foreach figure {growth_per_us x_divergence_mv} {
        set result($factor,$corner,$figure) failed
        if {[dict exists $figures $figure]} {
            set result($factor,$corner,$figure) [dict get $figures $figure]
        }
    }
    puts "chaos_band: $name done"
    incr running -1
}

proc launch {} {
    global queue running jobs work
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job factor corner name path
        set command [list signoff sim $path divergence --corner $corner --samples 0 -j 1 --out [file join $work run_$name]]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $channel $job]
        incr running
    }
}

puts "chaos_band: $mode band, [llength $queue] divergence runs, $jobs at a time"
launch
while {$running > 0 || [llength $queue] > 0} {
    vwait running
    launch
}

# table
puts ""
foreach corner $corners {
    puts [format "%s: nominal a = %.4f" $corner $a_nominal($corner)]
}
puts ""
puts "| factor | corner | a | added | growth_per_us | x_divergence_mv |"
puts "|---|---|---|---|---|---|"
foreach factor $factors {
    foreach corner $corners {
        puts [format "| %.2f | %s | %.4f | %s | %s | %s |" $factor $corner [expr {$factor * $a_nominal($corner)}] \
            $added($factor,$corner) $result($factor,$corner,growth_per_us) $result($factor,$corner,x_divergence_mv)]
    }
}

# held range per corner, around the nominal factor
puts ""
set failures 0
foreach corner $corners {
    set held {}
    set below {}
    set failed {}
    foreach factor $factors {
        set growth $result($factor,$corner,growth_per_us)
        if {![string is double -strict $growth]} {
            lappend failed $factor
        } elseif {$growth >= $threshold} {
            lappend held $factor
        } else {
            lappend below $factor
        }
    }
    incr failures [expr {[llength $below] + [llength $failed]}]
    set nominal [lsearch -exact -real $factors 1.0]
    if {$nominal >= 0 && [lindex $factors $nominal] in $held} {
        set low $nominal
        while {$low > 0 && [lindex $factors $low-1] in $held} {
            incr low -1
        }
        set high $nominal
        while {$high < [llength $factors] - 1 && [lindex $factors $high+1] in $held} {
            incr high
        }
        set from [lindex $factors $low]
        set to [lindex $factors $high]
        set line [format "%s: held from %.2f to %.2f (a %.4f to %.4f) at %.1f per us" $corner $from $to \
            [expr {$from * $a_nominal($corner)}] [expr {$to * $a_nominal($corner)}] $threshold]
    } elseif {[llength $held] > 0} {
        set line "$corner: no held range around 1.00; at least $threshold per us at [join $held {, }]"
    } elseif {[llength $below] > 0} {
        set line "$corner: below $threshold per us at every factor with a figure"
    } else {
        set line "$corner: nothing to judge"
    }
    if {[llength $below] > 0} {
        append line "; below at [join $below {, }]"
    }
    if {[llength $failed] > 0} {
        append line "; no figure at [join $failed {, }] (see [file join $work *.txt])"
    }
    puts $line
}
exit [expr {$failures > 0}]
