# datasheet plots from a whole signoff run of signoff/sonchaos.toml

set library [file join [file dirname [info script]] .. tcl]
source [file join $library measure.tcl]
source [file join $library fips.tcl]
source [file join $library histogram.tcl]

set corners {tt ss_cold ff_hot}
set extracted "transistors, chaos oscillator and multivibrator extracted"
set work {}

proc fail {message} {
    global work
    if {$work ne {}} {
        file delete -force $work
    }
    puts stderr "datasheet_plots: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl RUN_FOLDER OUT_FOLDER ?CROSSINGS_RUN_FOLDER?"
    exit 2
}
lassign $argv run out crossings
if {![file isdirectory $out]} {
    puts stderr "datasheet_plots: $out is not a folder"
    exit 2
}
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed"
}

set spec [file join $run spec]
set values [file join $spec values.csv]
set trimmed [file join $spec jitter tt trimmed.dat]
set jitter_log [file join $spec jitter tt command.log]
set macro [file join $spec macro tt macro.dat]
set inputs [list $values $trimmed $jitter_log $macro]
if {$crossings ne ""} {
    set crossing_values [file join $crossings spec values.csv]
    lappend inputs $crossing_values
}

foreach file $inputs {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}

# model corners in the usual order, as many as the run holds
set model_corners {}
foreach corner $corners {
    if {[file isdirectory [file join $spec model $corner]]} {
        lappend model_corners $corner
    }
}
if {$model_corners eq {}} {
    fail "no model bench folder under [file join $spec model]"
}
foreach corner $model_corners {
    foreach name {command.log bits0.txt bits1.txt} {
        lappend inputs [file join $spec model $corner $name]
    }
}
foreach file $inputs {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# "name = value" lines of a command bench
proc figures {path} {
    set result [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc figure {figures name path} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "no figure $name in $path"
    }
    return [dict get $figures $name]
}

# rows of values.csv as a list of {row where value}
proc value_rows {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            fail "$path: cannot read the line '$line'"
        }
        lappend rows [lrange $fields 0 2]
    }
    return $rows
}

proc write_data {name lines} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

set work [file join $out .datasheet_plots.[pid]]
file mkdir $work

# trim search on the model
set trim_lines {}
set chosen_lines {}
set model_figures [dict create]
foreach corner $model_corners {
    set path [file join $spec model $corner command.log]
    dict set model_figures $corner [figures $path]
}
for {set code 0} {$code < 16} {incr code} {
    set line $code
    foreach corner $model_corners {
        set path [file join $spec model $corner command.log]
        append line " " [figure [dict get $model_figures $corner] search_code${code}_mhz $path]
    }
    lappend trim_lines $line
}
set index 0
foreach corner $model_corners {
    set path [file join $spec model $corner command.log]
    set chosen [figure [dict get $model_figures $corner] chosen_code $path]
    set frequency [figure [dict get $model_figures $corner] search_code${chosen}_mhz $path]
    lappend chosen_lines "\"$corner\" $index $chosen $frequency"
    lappend chosen_lines "" ""
    incr index
}
set trim_data [write_data trim.dat $trim_lines]
set chosen_data [write_data chosen.dat $chosen_lines]

# slow periods at tt as the jitter bench takes them, 64 after the first 4 past 5 us
if {[catch {
    set table [measure::read_table $trimmed]
    set rises {}
    foreach edge [measure::crossings [measure::column $table time] [measure::column $table v(slow)] 0.9 rise] {
        if {$edge >= 5e-6} {
            lappend rises $edge
        }
    }
    if {[llength $rises] < 69} {
        error "[llength $rises] rising slow edges after 5 us in $trimmed, 69 needed"
    }
    set periods [measure::differences [lrange $rises 4 68]]
} message]} {
    fail $message
}
set jitter_figures [figures $jitter_log]
set transistor_code [figure $jitter_figures trim_code $jitter_log]
set bin_width 10e-9
set histograms [list [list $periods "transistors, code $transistor_code, [llength $periods] periods"]]
set model_periods [file join $spec model tt periods.txt]
if {"tt" in $model_corners && [file readable $model_periods]} {
    set list [string trim [read_text $model_periods]]
    set model_code [figure [dict get $model_figures tt] chosen_code [file join $spec model tt command.log]]
    lappend histograms [list $list "model, code $model_code, [llength $list] periods"]
}
set histogram_lines {}
set histogram_keys {}
foreach item $histograms {
    lassign $item list key
    if {[catch {histogram::bins $list $bin_width} result]} {
        fail "slow periods: $result"
    }
    lassign $result low counts
    set total [llength $list]
    foreach count $counts {
        lappend histogram_lines [format "%.3f %.6f" [expr {($low + $bin_width / 2) * 1e9}] [expr {100.0 * $count / $total}]]
        set low [expr {$low + $bin_width}]
    }
    lappend histogram_lines "" ""
    lappend histogram_keys $key
}
set histogram_data [write_data periods.dat $histogram_lines]

# chaos states of the macro run, located by name
set handle [open $macro]
set header [gets $handle]
close $handle
foreach name {time chaos_x chaos_z} {
    set position [lsearch -exact $header $name]
    if {$position < 0} {
        fail "no column $name in $macro"
    }
    set column($name) [expr {$position + 1}]
}

# ring duty: corners, ss_cold seeds, crossings
set duty_lines {}
set duty_tics {}
set position 0
foreach corner $corners {
    incr position
    foreach row [value_rows $values] {
        lassign $row name where value
        if {$name eq "ring_duty" && $where eq $corner} {
            lappend duty_lines "$position $value"
            set found $corner
        }
    }
    if {![info exists found] || $found ne $corner} {
        fail "no ring_duty row at $corner in $values"
    }
    lappend duty_tics "\"$corner\" $position"
}
lappend duty_lines "" ""
incr position
set seeds 0
foreach row [value_rows $values] {
    lassign $row name where value
    if {$name eq "ring_duty_mismatch" && [regexp {^ss_cold sample (\d+)$} $where -> sample]} {
        lappend duty_lines "[expr {$position - 0.3 + 0.6 * ($sample - 1) / 19.0}] $value"
        incr seeds
    }
}
if {$seeds == 0} {
    fail "no ring_duty_mismatch row in $values"
}
lappend duty_tics "\"ss_cold seeds\" $position"
lappend duty_lines "" ""
set crossing_count 0
if {$crossings ne ""} {
    foreach row [value_rows $crossing_values] {
        lassign $row name where value
        if {$name eq "ring_duty"} {
            incr position
            incr crossing_count
            lappend duty_lines "$position $value"
            lappend duty_tics "\"$where\" $position"
        }
    }
}
set duty_data [write_data duty.dat $duty_lines]
set duty_keys [list "corners" "ss_cold, $seeds seeds"]
if {$crossing_count > 0} {
    lappend duty_keys "$crossing_count crossings"
}

# poker statistic of every block, in the bench's order (bits0 then bits1)
set poker_lines {}
foreach corner $model_corners {
    set blocks {}
    foreach name {bits0.txt bits1.txt} {
        if {[catch {fips::read_blocks [file join $spec model $corner $name]} result]} {
            fail $result
        }
        lappend blocks {*}$result
    }
    set block 0
    set first {}
    foreach bits $blocks {
        incr block
        set poker [fips::poker $bits]
        lappend poker_lines [format "%d %.3f" $block $poker]
        if {$block <= 20} {
            lappend first $poker
        }
    }
    lappend poker_lines "" ""

    # the bench's own maximum over its first 20 blocks must come back, or the blocks are read in another order
    set path [file join $spec model $corner command.log]
    set expected [figure [dict get $model_figures $corner] poker_max $path]
    if {abs([tcl::mathfunc::max {*}$first] - $expected) > 0.01} {
        fail "$corner: poker maximum of the first 20 blocks is [format %.2f [tcl::mathfunc::max {*}$first]], the bench printed $expected"
    }
}
set poker_data [write_data poker.dat $poker_lines]

# gnuplot script, one png a plot
set colours {"#1f4e79" "#aa3300" "#2f7f2f"}
proc series {path count using style keys} {
    global colours
    set list {}
    for {set index 0} {$index < $count} {incr index} {
        lappend list "\"$path\" index $index using $using $style lc rgb \"[lindex $colours $index]\" title \"[lindex $keys $index]\""
    }
    return [join $list ", "]
}
set model_list [join $model_corners ", "]

set trim_plots {}
set index 0
foreach corner $model_corners {
    lappend trim_plots "\"$trim_data\" using 1:[expr {$index + 2}] with linespoints pt 7 ps 0.6 lc rgb \"[lindex $colours $index]\" title \"$corner\""
    incr index
}
lappend trim_plots "\"$chosen_data\" using 3:4 with points pt 6 ps 1.8 lc rgb \"black\" title \"chosen code\""
lappend trim_plots "2.0 with lines dt 1 lc rgb \"#555555\" title \"target\""
lappend trim_plots "1.7 with lines dt 2 lc rgb \"#555555\" title \"1.7 and 2.3 MHz\""
lappend trim_plots "2.3 with lines dt 2 lc rgb \"#555555\" notitle"

set duty_plots [series $duty_data [expr {$crossing_count > 0 ? 3 : 2}] 1:2 "with points pt 7 ps 0.7" $duty_keys]
append duty_plots ", 49 with lines dt 2 lc rgb \"#555555\" title \"49 and 51%\", 51 with lines dt 2 lc rgb \"#555555\" notitle"

set poker_plots [series $poker_data [llength $model_corners] 1:2 "with points pt 7 ps 0.5" $model_corners]
append poker_plots ", 57 with lines dt 2 lc rgb \"#555555\" title \"1.03 and 57\", 1.03 with lines dt 2 lc rgb \"#555555\" notitle"
append poker_plots ", 46 with lines dt 3 lc rgb \"#aa0000\" title \"46, 100 blocks (stretch)\""

set histogram_plots [series $histogram_data [llength $histograms] 1:2 "with histeps lw 1.5" $histogram_keys]

set png(trim) [file join $work trim.png]
set png(periods) [file join $work periods.png]
set png(attractor) [file join $work attractor.png]
set png(duty) [file join $work duty.png]
set png(poker) [file join $work poker.png]

set script [string map [list \
    @TRIM@ $png(trim) @TRIM_PLOTS@ [join $trim_plots ", "] @MODEL_CORNERS@ $model_list \
    @PERIODS@ $png(periods) @PERIOD_PLOTS@ $histogram_plots @WIDTH@ [format %g [expr {$bin_width * 1e9}]] \
    @ATTRACTOR@ $png(attractor) @MACRO@ $macro @TIME@ $column(time) @X@ $column(chaos_x) @Z@ $column(chaos_z) \
    @DUTY@ $png(duty) @DUTY_PLOTS@ $duty_plots @DUTY_TICS@ [join $duty_tics ", "] @DUTY_MAX@ [expr {$position + 0.7}] \
    @POKER@ $png(poker) @POKER_PLOTS@ $poker_plots \
    @EXTRACTED@ $extracted] {
set terminal pngcairo size 640,400 font ",9" noenhanced
set grid lc rgb "#dddddd"
set key top left box opaque font ",8"

set output "@TRIM@"
set title "slow frequency against trim code, production search\nmodel at each corner's trim point (1.8 V, 27 C)"
set xlabel "trim code"
set ylabel "slow frequency (MHz)"
set xrange [-0.5:15.5]
set xtics 1
set yrange [0.5<*<1.5:3.0<*<5]
plot @TRIM_PLOTS@

set output "@PERIODS@"
set title "slow periods at tt (1.8 V, 27 C) in bins of @WIDTH@ ns\n@EXTRACTED@, and model"
set xlabel "slow period (ns)"
set ylabel "periods in the bin (%)"
set autoscale
set xtics autofreq
set yrange [0:*]
set key top right font ",8"
set offsets 0, 0, graph 0.15, 0
plot @PERIOD_PLOTS@

set output "@ATTRACTOR@"
set title "chaos states x and z after 5 us, whole macro at tt\n@EXTRACTED@"
set offsets 0, 0, 0, 0
set xlabel "x (V)"
set ylabel "z (V)"
set autoscale
set key off
plot "@MACRO@" every 5 using ($@TIME@ > 5e-6 ? $@X@ : 1/0):@Z@ with lines lw 0.5 lc rgb "#1f4e79"

set output "@DUTY@"
set title "ring duty at the sampler D pin\ntransistors, ring and bias schematics, ring bench"
set xlabel ""
set ylabel "duty (%)"
set xrange [0.3:@DUTY_MAX@]
set yrange [48.5:51.5]
set xtics (@DUTY_TICS@) rotate by 30 right font ",8"
set rmargin 4
set key top right
plot @DUTY_PLOTS@

set output "@POKER@"
set title "poker statistic of each 20,000-bit block\nmodel at each corner's chosen code"
set xlabel "block (the first 20 are judged against 1.03 and 57)"
set ylabel "poker statistic"
set xrange [0:101]
set xtics 10 norotate font ",9"
unset rmargin
set yrange [0:62<*]
set arrow 1 from 20.5, graph 0 to 20.5, graph 1 nohead dt 3 lc rgb "#555555"
set key top left
plot @POKER_PLOTS@

unset output
}]
set script_path [write_data plots.gp [list $script]]
if {[catch {exec gnuplot $script_path 2>@stderr} message]} {
    fail "gnuplot failed: $message"
}
foreach name {trim periods attractor duty poker} {
    if {![file exists $png($name)] || [file size $png($name)] == 0} {
        fail "gnuplot wrote no $name plot"
    }
}
foreach name {trim periods attractor duty poker} {
    file rename -force $png($name) [file join $out datasheet_$name.png]
}
file delete -force $work
puts "datasheet_plots: trim and poker from the model at $model_list, periods, attractor and duty from transistors, [llength $periods] periods at tt, $seeds seeds, $crossing_count crossings"
