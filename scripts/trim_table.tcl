# production trim table: the trim search on the model at 1.8 V and 27 C for every set of models
# that the corners and crossings use, written to doc/trim_table.md

source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl files.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join build trim]
set out [file join doc trim_table.md]
set jobs 2

# name process res cap
set points {
    {tt tt {} {}}
    {ss ss high high}
    {ff ff low low}
    {sf sf {} {}}
    {fs fs {} {}}
    {ss_passives_low ss low low}
    {ff_passives_high ff high high}
}

file delete -force $work
file mkdir $work
set config "kind = \"models\"\nkit = \"sky130\"\ninclude = \[\"signoff/parts/benches.toml\"\]\n\n"
append config "\[models\]\nno_liberty = \"a trim table from the model, no timing\"\n\n"
foreach point $points {
    lassign $point name process res cap
    append config "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = 1.8\ntemp = 27\n"
    if {$res ne ""} {
        append config "res = \"$res\"\ncap = \"$cap\"\n"
    }
    append config "\n"
}
append config "\[\[bench\]\]\nname = \"trim\"\ncommand = \"tclsh benches/trim.tcl\"\n"
append config "cell = \[\"sonchaos_bias\", \"sonchaos_chaos\", \"sonchaos_mvib\", \"sonchaos_ring\", \"sky130_fd_sc_hd__dfxtp_1\", \"sky130_fd_sc_hd__dfstp_1\"\]\nminutes = 20\n\n"
append config "\[\[spec\]\]\nname = \"trim_code\"\nfigure = \"trim.chosen_code\"\nmin = 0\nmax = 15\nabout = \"code nearest 2 MHz on the model\"\n"
files::spill [file join $work trim.toml] $config

# two runs at a time, each its own folder
set queue $points
set running {}
set failed {}
proc start {point} {
    global work
    set name [lindex $point 0]
    return [list $name [open "|signoff sim [file join $work trim.toml] trim --corner $name --out [file join $work $name] 2>@1" r]]
}
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $queue]} {
        lappend running [start [lindex $queue 0]]
        set queue [lrange $queue 1 end]
    }
    set job [lindex $running 0]
    set running [lrange $running 1 end]
    lassign $job name channel
    set output [read $channel]
    if {[catch {close $channel}]} {
        lappend failed $name
    }
    files::spill [file join $work $name.txt] $output
}

# figures from each run's command log
set rows {}
foreach point $points {
    lassign $point name process res cap
    set log [file join $work $name spec trim $name command.log]
    if {$name in $failed || ![file readable $log]} {
        puts stderr "trim_table: the run at $name failed (see [file join $work $name.txt])"
        exit 1
    }
    set handle [open $log]
    set figures [measure::printed [read $handle]]
    close $handle
    set row [list $name $process [expr {$res eq "" ? "nominal" : $res}] [expr {$cap eq "" ? "nominal" : $cap}]]
    foreach key [concat chosen_code [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat model_code $code _mhz}]] {
        if {![dict exists $figures $key]} {
            puts stderr "trim_table: the run at $name printed no $key"
            exit 1
        }
        lappend row [dict get $figures $key]
    }
    lappend rows $row
}

set text "<!-- written by scripts/trim_table.tcl (make trim); do not edit -->\n"
append text "# Trim table\n\n"
append text "The production trim search (tcl/trim.tcl) run on the real-number model, fitted from the block runs at 1.8 V and 27 C with each set of models that the corners and crossings use. Each code is read eight times through the modelled period counter and the code nearest 2.0 MHz is kept. Frequencies in MHz are those of the model.\n\n"
append text "| models | process | res | cap | code | [join [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat f $code}] { | }] |\n"
append text "|[string repeat {---|} 21]\n"
foreach row $rows {
    append text "| [join $row { | }] |\n"
}
files::spill $out.tmp $text
file rename -force $out.tmp $out
puts "trim_table: wrote $out"
