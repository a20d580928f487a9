# Chaotic band of the chaos oscillator in its main parameter a = Cx / Cz.
# Each point is a copy of the schematic with the z capacitors scaled, run
# through the divergence bench by a scratch configuration under build/.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl files.tcl]

set factors {0.85 0.90 0.95 1.00 1.05 1.10 1.15}
set corners {tt ss_cold ff_hot}
set jobs 3
set threshold 100.0
set work [file join build chaos_band]

file delete -force $work
file mkdir $work
set schematic [files::slurp spice/sonchaos_chaos.spice]
set config [files::slurp signoff/sonchaos.toml]
set parts [files::slurp signoff/parts/benches.toml]
file copy signoff/sonchaos.limits.toml [file join $work sonchaos.limits.toml]

# nominal a from the unit counts of the state capacitors
set units_x [regexp -all -line {^xcx[0-9]+ } $schematic]
set units_z [regexp -all -line {^xcz[0-9]+ } $schematic]
if {$units_x == 0 || $units_z == 0} {
    puts stderr "chaos_band: no x or z state capacitors found in spice/sonchaos_chaos.spice"
    exit 1
}
set nominal [expr {double($units_x) / $units_z}]

# a scaled by k means every z capacitor scaled by 1/k in area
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

set queue {}
foreach factor $factors {
    set tag [format "a%03d" [expr {round($factor * 100)}]]
    set netlist [file join $work chaos_$tag.spice]
    files::spill $netlist [scaled_copy $schematic $factor]
    set part [file join $work benches_$tag.toml]
    # the band is a schematic sweep, so the drawn chaos block is left out
    files::spill $part [string map [list {"spice/sonchaos_chaos.spice"} "\"$netlist\"" \
        "\nlayout = \"build/layout/sonchaos_chaos/sonchaos_chaos.gds\"" ""] $parts]
    set text [string map [list \
        {"signoff/sonchaos.limits.toml"} "\"[file join $work sonchaos.limits.toml]\"" \
        {"signoff/parts/benches.toml"} "\"$part\""] $config]
    # one configuration a run, because signoff empties a configuration's run folder
    foreach corner $corners {
        files::spill [file join $work band_${tag}_$corner.toml] $text
        lappend queue [list $factor $tag $corner]
    }
}

# three benches at a time, each one ngspice run after the other
set running 0
array set result {}

proc finish {channel factor corner} {
    global running result
    append result(log,$factor,$corner) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    if {[regexp {x_divergence_mv=([-0-9.eE+]+)} $result(log,$factor,$corner) -> value]} {
        set result($factor,$corner) $value
    } else {
        set result($factor,$corner) failed
    }
    incr running -1
}

proc launch {} {
    global queue running jobs work
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job factor tag corner
        set channel [open "|signoff sim [file join $work band_${tag}_$corner.toml] divergence --corner $corner --samples 0 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $channel $factor $corner]
        incr running
    }
}

launch
while {$running > 0 || [llength $queue] > 0} {
    vwait running
    launch
}

# table and the held range at each corner
puts [format "nominal a = %.4f (Cx / Cz, %d and %d units)" $nominal $units_x $units_z]
puts ""
set header "| factor | a |"
set rule "|---|---|"
foreach corner $corners {
    append header " $corner |"
    append rule "---|"
}
puts $header
puts $rule
foreach factor $factors {
    set row [format "| %.2f | %.3f |" $factor [expr {$factor * $nominal}]]
    foreach corner $corners {
        append row " $result($factor,$corner) |"
    }
    puts $row
}
puts ""
set failures 0
foreach corner $corners {
    set held {}
    foreach factor $factors {
        set value $result($factor,$corner)
        if {[string is double -strict $value] && $value >= $threshold} {
            lappend held $factor
        } else {
            incr failures
        }
    }
    if {[llength $held] == [llength $factors]} {
        puts "$corner: chaotic at every factor from [lindex $factors 0] to [lindex $factors end]"
    } elseif {[llength $held] == 0} {
        puts "$corner: chaotic at no factor"
    } else {
        puts "$corner: chaotic at [join $held {, }]"
    }
}
exit [expr {$failures > 0}]
