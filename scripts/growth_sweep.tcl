set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl files.tcl]
source [file join $root tcl measure.tcl]

set units {1.0 0.7 0.5}
set depths {1.0 1.25 1.5}
set all_corners {tt ss_cold ff_hot ff_cold}
set benches {trim_span jitter divergence}
set work [file join build growth_sweep]
set out [file join doc growth-sweep.md]
set usage "usage: tclsh scripts/growth_sweep.tcl \[--corners CORNER,...\] \[UNIT:DEPTH ...\]"

proc fail {message} {
    puts stderr "growth_sweep: $message"
    exit 1
}

# an error in a run's handler would leave the loop waiting for ever
proc bgerror {message} {
    puts stderr "growth_sweep: $message"
    exit 1
}

proc refuse {message} {
    global usage
    puts stderr "growth_sweep: $message"
    puts stderr $usage
    exit 2
}

# factors in hundredths, so that each point has a tag of its own
proc factor {text what} {
    if {![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $text]} {
        refuse "$what factor '$text' is not a plain decimal number"
    }
    scan $text %f value
    set hundredths [expr {$value * 100.0}]
    if {$hundredths <= 0} {
        refuse "$what factor '$text' is not positive"
    }
    if {abs($hundredths - round($hundredths)) > 1e-6} {
        refuse "$what factor '$text' has more than two decimals"
    }
    return [expr {round($hundredths)}]
}

proc number {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return [expr {$text eq "" ? "0" : $text}]
}

# arguments
set corners $all_corners
set points {}
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments argument]
    switch -glob -- $argument {
        --corners {
            if {[llength $arguments] == 0} {
                refuse "--corners needs a list of corners"
            }
            set arguments [lassign $arguments list]
            set corners {}
            foreach corner [split $list ,] {
                if {$corner ni $all_corners} {
                    refuse "unknown corner '$corner' (known: [join $all_corners {, }])"
                }
                if {$corner in $corners} {
                    refuse "corner $corner given twice"
                }
                lappend corners $corner
            }
        }
        -* {
            refuse "unknown option $argument"
        }
        default {
            set pair [split $argument :]
            if {[llength $pair] != 2} {
                refuse "point '$argument' is not UNIT:DEPTH"
            }
            lassign $pair unit depth
            set point [list [factor $unit "time-unit"] [factor $depth "depth"]]
            if {$point in $points} {
                refuse "point $argument given twice"
            }
            lappend points $point
        }
    }
}
if {[llength $points] == 0} {
    foreach unit $units {
        foreach depth $depths {
            lappend points [list [factor $unit "time-unit"] [factor $depth "depth"]]
        }
    }
}

set jobs 8
if {[info exists env(SWEEP_JOBS)]} {
    if {![regexp {^[1-9][0-9]*$} $env(SWEEP_JOBS)]} {
        refuse "SWEEP_JOBS is '$env(SWEEP_JOBS)', not a positive whole number"
    }
    set jobs $env(SWEEP_JOBS)
}

# commit of the sources read
if {[catch {exec git rev-parse --short HEAD} commit]} {
    fail "no git commit: $commit"
}
if {[catch {exec git diff --quiet HEAD -- . ":(exclude)$out"}]} {
    append commit " with local changes"
}

# state capacitors of the chaos oscillator
set chaos [files::slurp spice/sonchaos_chaos.spice]
set state_pattern {^xc(x|xb|y|yb|z|zb)[0-9]+\s}
set cap_pattern {^(xc(?:x|xb|y|yb|z|zb)[0-9]+\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=)([0-9.]+)(\s+l=)([0-9.]+)(\s.*)?$}
array set count {x 0 xb 0 y 0 yb 0 z 0 zb 0}
set sizes {}
foreach line [split $chaos \n] {
    if {![regexp $state_pattern $line -> state]} {
        continue
    }
    if {![regexp $cap_pattern $line -> head w mid l tail] || [regexp {\sm=} $tail]} {
        fail "spice/sonchaos_chaos.spice: '$line' is not one sky130_fd_pr__cap_mim_m3_1 unit with w and l"
    }
    incr count($state)
    set size "[number $w] [number $l]"
    if {$size ni $sizes} {
        lappend sizes $size
    }
}
foreach state {x xb y yb z zb} {
    if {$count($state) == 0} {
        fail "spice/sonchaos_chaos.spice holds no xc${state}N state capacitor"
    }
}
foreach {true complement} {x xb y yb z zb} {
    if {$count($true) != $count($complement)} {
        fail "spice/sonchaos_chaos.spice: $count($true) units on $true against $count($complement) on $complement"
    }
}
if {[llength $sizes] != 1} {
    fail "spice/sonchaos_chaos.spice: the state capacitors come in [llength $sizes] sizes ([join $sizes {, }] um), one expected"
}
lassign [lindex $sizes 0] unit_w unit_l

# the output pair's tail in the bias
set bias [files::slurp spice/sonchaos_bias.spice]
set tail_pattern {^(xmnma\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__nfet_01v8\s+)w=([0-9.]+)\s+l=([0-9.]+)(?:\s+nf=([0-9]+))?\s+ad=([0-9.]+)\s+as=([0-9.]+)\s+pd=([0-9.]+)\s+ps=([0-9.]+)(\s.*)?$}
set tail_lines [regexp -all -line {^xmnma\s} $bias]
if {$tail_lines != 1} {
    fail "spice/sonchaos_bias.spice holds $tail_lines xmnma lines, one expected"
}
regexp -line {^xmnma\s.*$} $bias tail_line
if {![regexp $tail_pattern $tail_line -> tail_head tail_w tail_l tail_nf tail_ad tail_as tail_pd tail_ps tail_rest]} {
    fail "spice/sonchaos_bias.spice: '$tail_line' is not an nfet with w, l, nf, ad, as, pd and ps"
}
if {$tail_nf eq ""} {
    set tail_nf 1
}

# junctions as the schematics draw them: 0.29 um of diffusion on each finger's side,
# the drain on the inner strips and the source on the outer ones
proc junctions {w nf} {
    set finger [expr {double($w) / $nf}]
    if {$nf % 2} {
        set drains [expr {($nf + 1) / 2}]
        set sources $drains
    } else {
        set drains [expr {$nf / 2}]
        set sources [expr {$nf / 2 + 1}]
    }
    set area [expr {$finger * 0.29}]
    set perimeter [expr {2 * ($finger + 0.29)}]
    return [list [expr {$drains * $area}] [expr {$sources * $area}] [expr {$drains * $perimeter}] [expr {$sources * $perimeter}]]
}

foreach drawn [list $tail_ad $tail_as $tail_pd $tail_ps] derived [junctions $tail_w $tail_nf] name {ad as pd ps} {
    if {abs($drawn - $derived) > 0.006} {
        fail "spice/sonchaos_bias.spice: xmnma has $name=$drawn, not the [number $derived] that w=$tail_w nf=$tail_nf gives"
    }
}

# copies of the schematics
proc absolute_includes {text} {
    global root
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(\.include\s+)(\S+)\s*$} $line -> head path] && [file pathtype $path] eq "relative"} {
            set line "$head[file join $root spice $path]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc chaos_copy {hundredths} {
    global chaos state_pattern cap_pattern
    set side [expr {sqrt($hundredths / 100.0)}]
    set lines {}
    foreach line [split $chaos \n] {
        if {[regexp $state_pattern $line]} {
            regexp $cap_pattern $line -> head w mid l tail
            set line "$head[number [expr {$w * $side}]]$mid[number [expr {$l * $side}]]$tail"
        }
        lappend lines $line
    }
    return [absolute_includes [join $lines \n]]
}

proc bias_copy {hundredths} {
    global bias tail_line tail_head tail_w tail_l tail_nf tail_rest
    set w [expr {$tail_w * $hundredths / 100.0}]
    lassign [junctions $w $tail_nf] ad as pd ps
    set line "${tail_head}w=[number $w] l=$tail_l nf=$tail_nf ad=[number $ad] as=[number $as] pd=[number $pd] ps=[number $ps]$tail_rest"
    return [absolute_includes [string map [list $tail_line $line] $bias]]
}

set config [files::slurp signoff/sonchaos.toml]
set parts [files::slurp signoff/parts/benches.toml]

foreach needed [list {"signoff/sonchaos.limits.toml"} {"signoff/parts/benches.toml"}] {
    if {[string first $needed $config] < 0} {
        fail "signoff/sonchaos.toml no longer includes $needed"
    }
}
set drawn_chaos "\nlayout = \"build/layout/sonchaos_chaos/sonchaos_chaos.gds\""
foreach needed [list {"spice/sonchaos_chaos.spice"} {"spice/sonchaos_bias.spice"} $drawn_chaos] {
    if {[string first $needed $parts] < 0} {
        fail "signoff/parts/benches.toml no longer holds [string trim $needed]"
    }
}

file delete -force $work
file mkdir $work
set limits [file join $work sonchaos.limits.toml]
file copy signoff/sonchaos.limits.toml $limits

set ff_cold {
[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -20
res = "low"
cap = "low"
}

proc tag {hundredths prefix} {
    return [format "%s%03d" $prefix $hundredths]
}

# one configuration a run, because signoff empties a configuration's run folder
set queue {}
foreach point $points {
    lassign $point unit depth
    set chaos_path [file join $root $work chaos_[tag $unit u].spice]
    set bias_path [file join $root $work bias_[tag $depth d].spice]
    if {![file exists $chaos_path]} {
        files::spill $chaos_path [chaos_copy $unit]
    }
    if {![file exists $bias_path]} {
        files::spill $bias_path [bias_copy $depth]
    }
    set point_tag [tag $unit u]_[tag $depth d]
    set part [file join $work benches_$point_tag.toml]
    # a schematic sweep, so the drawn chaos block is left out
    files::spill $part [string map [list \
        {"spice/sonchaos_chaos.spice"} "\"$chaos_path\"" \
        {"spice/sonchaos_bias.spice"} "\"$bias_path\"" \
        $drawn_chaos ""] $parts]
    set text [string map [list \
        {"signoff/sonchaos.limits.toml"} "\"$limits\"" \
        {"signoff/parts/benches.toml"} "\"$part\""] $config]
    append text $ff_cold
    foreach corner $corners {
        foreach bench $benches {
            set name ${point_tag}_${corner}_$bench
            files::spill [file join $work $name.toml] $text
            lappend queue [list $point $corner $bench $name]
            set run_name($point,$corner,$bench) $name
        }
    }
}

# longest benches first
set ordered {}
foreach bench $benches {
    foreach job $queue {
        if {[lindex $job 2] eq $bench} {
            lappend ordered $job
        }
    }
}
set queue $ordered
set total [llength $queue]

set running 0
set done 0
set cpu_total 0.0
array set figures {}

proc finish {channel job} {
    global running done total work figures cpu_total
    lassign $job point corner bench name
    set output [read $channel]
    if {$output ne ""} {
        set handle [open [file join $work $name.txt] a]
        puts -nonewline $handle $output
        close $handle
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set log [file join $work $name spec $bench $corner command.log]
    set figures($point,$corner,$bench) {}
    if {[file readable $log]} {
        set figures($point,$corner,$bench) [measure::printed [files::slurp $log]]
    }
    set cpu {}
    # time writes a line of its own before the times when the command failed
    if {![catch {files::slurp [file join $work $name.time]} text] && [regexp -line {^(\d+\.\d+)\+(\d+\.\d+)$} $text -> user system]} {
        set cpu [expr {$user + $system}]
        set cpu_total [expr {$cpu_total + $cpu}]
    }
    incr done
    set summary [format "growth_sweep: %d of %d, %s" $done $total $name]
    if {$cpu ne {}} {
        append summary [format ", %.1f CPU minutes" [expr {$cpu / 60.0}]]
    }
    if {[dict size $figures($point,$corner,$bench)] == 0} {
        append summary ", no figures (see [file join $work $name.txt])"
    }
    puts $summary
    incr running -1
}

proc launch {} {
    global queue running jobs work
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job point corner bench name
        set command [list /usr/bin/time -f %U+%S -o [file join $work $name.time] \
            signoff sim [file join $work $name.toml] $bench --corner $corner --samples 0 -j 1 --out [file join $work $name]]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $channel $job]
        incr running
    }
}

puts "growth_sweep: $total runs, $jobs at a time, at $commit"
launch
while {$running > 0 || [llength $queue] > 0} {
    vwait running
    launch
}

# table
set failed_runs {}
proc figure {point corner bench name} {
    global figures failed_runs run_name
    if {[dict exists $figures($point,$corner,$bench) $name]} {
        return [dict get $figures($point,$corner,$bench) $name]
    }
    if {[lsearch -exact -index 0 $failed_runs $run_name($point,$corner,$bench)] < 0} {
        lappend failed_runs [list $run_name($point,$corner,$bench) $corner $bench]
    }
    return failed
}

# the last line a failed run left, the bench's own message where there is one
proc last_words {name corner bench} {
    global work
    foreach path [list [file join $work $name spec $bench $corner command.log] [file join $work $name.txt]] {
        if {![catch {files::slurp $path} text]} {
            set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
            if {[llength $lines] > 0} {
                return [string map {| /} [lindex $lines end]]
            }
        }
    }
    return "no output"
}

proc flag {values test} {
    foreach value $values {
        if {$value eq "failed"} {
            return failed
        }
    }
    return [expr {[uplevel 1 [list expr $test]] ? "met" : "missed"}]
}

set rows {}
foreach point $points {
    lassign $point unit depth
    foreach corner $corners {
        set growth [figure $point $corner divergence growth_per_us]
        set fast [figure $point $corner jitter sigma_fast_periods]
        set sigma_ns [figure $point $corner jitter sigma_ns]
        set slow [figure $point $corner jitter slow_freq_mhz]
        set low [figure $point $corner trim_span trim_step_low]
        set high [figure $point $corner trim_span trim_step_high]
        set scroll [figure $point $corner divergence scroll_mhz]
        set top [figure $point $corner trim_span slow_freq_code15_mhz]
        set percent failed
        if {$sigma_ns ne "failed" && $slow ne "failed"} {
            set percent [format %.2f [expr {$sigma_ns * $slow / 10.0}]]
        }
        set growth_flag [flag [list $growth] {$growth >= 1.6}]
        if {$corner eq "tt"} {
            set sigma_flag [flag [list $percent] {$percent >= 12 && $percent <= 20}]
        } else {
            set sigma_flag [flag [list $percent $fast] {$percent >= 10 && $fast >= 8}]
        }
        set trim_flag [flag [list $low $high] {$low >= 1.24 && $low <= 1.50 && $high >= 1.20 && $high <= 1.45}]
        set scroll_flag [flag [list $scroll $top] {$scroll >= 1.5 * $top}]
        lappend rows [list [format %.2f [expr {$unit / 100.0}]] [format %.2f [expr {$depth / 100.0}]] $corner \
            $growth $fast $percent $low $high $scroll $top $growth_flag $sigma_flag $trim_flag $scroll_flag]
    }
}

set text "# Growth sweep\n\n"
append text "Made by scripts/growth_sweep.tcl (`make growth-sweep`) at commit $commit, a schematic run of the chaos oscillator and the bias beside the drawn multivibrator.\n\n"
append text "Each point scales the area of every state capacitor (units of [number $unit_w] by [number $unit_l] um, $count(x), $count(y) and $count(z) on x, y and z) by the time-unit factor "
append text "and the width of the output pair's tail xmnma (w=[number $tail_w], nf=$tail_nf) by the depth factor. "
append text "Growth is met at 1.6 per us or more, sigma at 12 to 20% of the period at tt and at 10% and 8 fast periods or more elsewhere, trim where trim_step_low is 1.24 to 1.50 and trim_step_high 1.20 to 1.45, and clear where the scroll rate of x is at least 1.5 times the slow frequency at code 15.\n\n"
append text "| time unit | depth | corner | growth_per_us | sigma_fast_periods | sigma (% of period) | trim_step_low | trim_step_high | scroll (MHz) | code 15 (MHz) | growth | sigma | trim | clear |\n"
append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
foreach row $rows {
    append text "| [join $row { | }] |\n"
}
append text [format "\nThe %d runs took %.1f CPU minutes.\n" $total [expr {$cpu_total / 60.0}]]
if {[llength $failed_runs] > 0} {
    append text "\n| run without figures | last line |\n|---|---|\n"
    foreach failed $failed_runs {
        lassign $failed name corner bench
        append text "| $name | [last_words $name $corner $bench] |\n"
    }
}
files::spill $out.tmp $text
file rename -force $out.tmp $out
puts "growth_sweep: wrote $out"

if {[llength $failed_runs] > 0} {
    puts stderr "growth_sweep: [llength $failed_runs] runs gave no figure; each run's output is in $work"
    exit 1
}
