# bias, chaos and multivibrator runs for the command benches

source [file join [file dirname [info script]] .. tcl measure.tcl]

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set corner $env(SIGNOFF_CORNER)
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set root [file normalize [file join [file dirname [info script]] ..]]
cd $dir

set ngspice ngspice

# slow periods count from the end of the start-up window
set settle 5e-6

# the corner's models at the trim point, 1.8 V and 27 C
proc trim_point_header {} {
    global dir env
    set handle [open $env(SIGNOFF_HEADER)]
    set text [read $handle]
    close $handle
    set temps [regsub -all -line {^\.temp .*$} $text {.temp 27} text]
    set supplies [regsub -all -line {^\.param vdd=.*$} $text {.param vdd=1.8} text]
    if {$temps != 1 || $supplies != 1} {
        fail "the header $env(SIGNOFF_HEADER) holds $temps .temp and $supplies vdd lines, one of each expected"
    }
    set path [file join $dir trim_point_header.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc run_deck {name body {header {}}} {
    global dir env
    if {$header eq {}} {
        set header $env(SIGNOFF_HEADER)
    }
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle "* $name run"
    puts $handle ".include $header"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle $body
    puts $handle ".end"
    close $handle
    set log [file join $dir $name.log]
    if {[catch {exec {*}$::ngspice -b $deck << "" >& $log} message]} {
        fail "ngspice failed on $name (see $log): $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line -nocase {^.*(error|simulation interrupted|aborted).*$} $text line]} {
        fail "ngspice reported on $name: $line"
    }
}

# a plain bench deck as the body of a run, its includes taken from benches/
proc bench_deck {name} {
    global root
    set handle [open [file join $root benches $name]]
    set lines {}
    foreach line [lrange [split [read $handle] \n] 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root benches $path]"
        }
        if {![regexp {^\.end\s*$} $line]} {
            lappend lines $line
        }
    }
    close $handle
    return [join $lines \n]
}

# figures that a run printed as name = number
proc printed {name} {
    global dir
    set handle [open [file join $dir $name.log]]
    set figures [measure::printed [read $handle]]
    close $handle
    return $figures
}

# the core deck of the plain benches, from a supply ramp, at a trim code
proc core_body {name code stop {extra {}} {vectors {v(slow)}}} {
    global root
    set trims {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend trims "rtrim$bit [expr {($code >> $bit) & 1 ? "vdd" : "0"}] trim$bit 1k"
    }
    return [join [list \
        ".include [file join $root benches core.cir]" \
        "vramp ramp 0 pwl(0 0 1u {vdd})" \
        "rsupply ramp vdd 1" \
        "iref vdd iref 10u" \
        "rrefpar vdd iref 10meg" \
        {*}$trims \
        "xcore vdd iref trim0 trim1 trim2 trim3 vg vg slow iring sonchaos_core" \
        "xringdiode iring iring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        $extra \
        "* klu factors the extracted blocks about a fifth faster than sparse 1.3 here" \
        ".option klu" \
        ".control" \
        "save $vectors" \
        "tran 2n $stop uic" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.dat $vectors" \
        ".endc"] \n]
}

# needed slow periods after start-up at the code, from a run of stop seconds,
# at the corner or at its trim point
proc slow_periods {name code stop needed {point corner}} {
    global dir vdd settle
    if {$point eq "trim"} {
        run_deck $name [core_body $name $code $stop] [trim_point_header]
        set level 0.9
    } else {
        run_deck $name [core_body $name $code $stop]
        set level [expr {$vdd / 2.0}]
    }
    set table [measure::read_table [file join $dir $name.dat]]
    set t [measure::column $table time]
    set rises {}
    foreach edge [measure::crossings $t [measure::column $table v(slow)] $level rise] {
        if {$edge >= $settle} {
            lappend rises $edge
        }
    }
    if {[llength $rises] < $needed + 1} {
        fail "$name run: [llength $rises] rising slow edges after start-up, [expr {$needed + 1}] needed"
    }
    return [measure::differences [lrange $rises 0 $needed]]
}
