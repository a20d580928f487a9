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

# slow periods count from the end of the start-up window
set settle 5e-6

proc run_deck {name body} {
    global dir env
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle "* $name run"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle $body
    puts $handle ".end"
    close $handle
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $deck << "" >& $log} message]} {
        fail "ngspice failed on $name (see $log): $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line -nocase {^.*(error|simulation interrupted|aborted).*$} $text line]} {
        fail "ngspice reported on $name: $line"
    }
}

proc core_body {name code stop {extra {}} {vectors {v(slow)}}} {
    set levels {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend levels [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
    }
    lassign $levels trim0 trim1 trim2 trim3
    return [string map [list @TRIM0@ $trim0 @TRIM1@ $trim1 @TRIM2@ $trim2 @TRIM3@ $trim3 @STOP@ $stop @NAME@ $name @EXTRA@ $extra @VECTORS@ $vectors] {
vramp ramp 0 pwl(0 0 1u {vdd})
rsupply ramp vdd 1
iref vdd iref 10u
rrefpar vdd iref 10meg
rtrim0 @TRIM0@ trim0 1k
rtrim1 @TRIM1@ trim1 1k
rtrim2 @TRIM2@ trim2 1k
rtrim3 @TRIM3@ trim3 1k
xbias vdd 0 iref trim0 trim1 trim2 trim3 i0a i0b ima irep ivref imv ich iring sonchaos_bias
xchaos vdd 0 ich ima ia ib sonchaos_chaos
xmvib vdd 0 i0a i0b ia ib irep ivref imv vg vg slow sonchaos_mvib
xringdiode iring iring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsampler slow 0 0 0 vdd vdd raw sky130_fd_sc_hd__dfxtp_1
xsync 0 slow vdd 0 0 vdd vdd meta sky130_fd_sc_hd__dfstp_1
@EXTRA@
.control
save @VECTORS@
tran 2n @STOP@ uic
set wr_singlescale
set wr_vecnames
wrdata @NAME@.dat @VECTORS@
.endc
}]
}

# needed slow periods after start-up at the code, from a run of stop seconds
proc slow_periods {name code stop needed} {
    global dir vdd settle
    run_deck $name [core_body $name $code $stop]
    set table [measure::read_table [file join $dir $name.dat]]
    set t [measure::column $table time]
    set rises {}
    foreach edge [measure::crossings $t [measure::column $table v(slow)] [expr {$vdd / 2.0}] rise] {
        if {$edge >= $settle} {
            lappend rises $edge
        }
    }
    if {[llength $rises] < $needed + 1} {
        fail "$name run: [llength $rises] rising slow edges after start-up, [expr {$needed + 1}] needed"
    }
    return [measure::differences [lrange $rises 0 $needed]]
}
