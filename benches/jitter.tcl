source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] ring_post.tcl]

proc fail {message} {
    puts stderr "jitter: $message"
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

# provisional trim codes, one a corner, until the trim search on the model exists
set codes {tt 7 ss_cold 15 ff_hot 1}
set typical_code 7
if {![dict exists $codes $corner]} {
    fail "no trim code for corner $corner"
}
set code [dict get $codes $corner]

# periods after start-up: four skipped, 64 measured
set settle 5e-6
set skip 4
set count 64

proc run_deck {name body} {
    global dir env
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle "* jitter bench, $name run"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle $body
    puts $handle ".end"
    close $handle
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1 << ""} message]} {
        fail "ngspice failed on $name (see $log): $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line -nocase {^.*(error|simulation interrupted|aborted).*$} $text line]} {
        fail "ngspice reported on $name: $line"
    }
}

proc core_body {code stop} {
    global vdd
    set levels {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend levels [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
    }
    lassign $levels trim0 trim1 trim2 trim3
    return [string map [list @TRIM0@ $trim0 @TRIM1@ $trim1 @TRIM2@ $trim2 @TRIM3@ $trim3 @STOP@ $stop] {
vramp ramp 0 pwl(0 0 1u {vdd})
rsupply ramp vdd 1
iref vdd iref 10u
rrefpar vdd iref 10meg
rtrim0 @TRIM0@ trim0 1k
rtrim1 @TRIM1@ trim1 1k
rtrim2 @TRIM2@ trim2 1k
rtrim3 @TRIM3@ trim3 1k
xbias vdd 0 iref trim0 trim1 trim2 trim3 i0a i0b ima irep ivref imv ich iring sonchaos_bias
xchaos vdd 0 ich ima a b sonchaos_chaos
xmvib vdd 0 a b a b irep ivref imv vg vg slow sonchaos_mvib
xringdiode iring iring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsampler slow 0 0 0 vdd vdd raw sky130_fd_sc_hd__dfxtp_1
xsync 0 slow vdd 0 0 vdd vdd meta sky130_fd_sc_hd__dfstp_1
.control
save v(slow)
tran 2n @STOP@ uic
set wr_singlescale
set wr_vecnames
wrdata slow.dat v(slow)
.endc
}]
}

proc slow_periods {name code stop needed} {
    global dir vdd settle
    run_deck $name [core_body $code $stop]
    set table [measure::read_table [file join $dir slow.dat]]
    file rename -force [file join $dir slow.dat] [file join $dir $name.dat]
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

# ring run at this corner, the committed ring bench as it is
set handle [open [file join $root benches ring.sp]]
set ring [join [lrange [split [read $handle] \n] 1 end] \n]
close $handle
regsub -all {\.end\s*$} [string trimright $ring] {} ring
run_deck ring $ring
set ring_period [dict get [ring_figures [file join $dir ring.dat] $vdd] period_ns]

# trimmed run, long enough for 4 + 64 periods at 1.5 MHz
set periods [lrange [slow_periods trimmed $code [expr {$settle + 75 / 1.5e6}] [expr {$skip + $count}]] $skip end]
set mean [measure::mean $periods]
set sigma [measure::sigma $periods]

# untrimmed run at the typical code
if {$code == $typical_code} {
    set untrimmed $mean
} else {
    set untrimmed [measure::mean [lrange [slow_periods untrimmed $typical_code [expr {$settle + 16 / 1.2e6}] 12] 4 end]]
}

puts "trim_code = $code"
puts [format "slow_freq_mhz = %.4f" [expr {1e-6 / $mean}]]
puts [format "slow_freq_untrimmed_mhz = %.4f" [expr {1e-6 / $untrimmed}]]
puts [format "sigma_ns = %.3f" [expr {$sigma * 1e9}]]
puts [format "ring_period_ns = %.5f" $ring_period]
puts [format "sigma_fast_periods = %.3f" [expr {$sigma * 1e9 / $ring_period}]]
puts [format "ratio_fast_slow = %.2f" [expr {$mean * 1e9 / $ring_period}]]
