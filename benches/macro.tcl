source [file join [file dirname [info script]] core.tcl]
source [file join $root tcl cosim.tcl]

if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set mapped [file join $root build logic sonchaos_logic.v]
set transistors [file join $root build logic sonchaos_logic.spice]
set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
foreach file [list $mapped $transistors] {
    if {![file readable $file]} {
        fail "cannot read $file; run make logic first"
    }
}

# every kit cell of the logic comes from the netlist that signoff configured
if {[catch {vlog2spice::read_subckts $env(SIGNOFF_NETLIST)} configured]} {
    fail $configured
}
foreach line [split [files::slurp $transistors] \n] {
    if {[regexp {^x\S+ .* (sky130_fd_sc_hd__\S+)$} $line -> cell] && ![dict exists $configured $cell]} {
        fail "the logic uses $cell, which is not in the macro bench's cell list"
    }
}

# the tt run keeps every device on transistors; the other corners co-simulate the logic beyond
# the sampler and the first synchroniser stage in Icarus, to bound their run time
# bits count from 3 us, once slow and the chaos run; the transistor run stops after about
# 21 slow periods at code 7 (2.2 MHz at tt), the co-simulated ones after 21 at ss_cold's 1.7 MHz
set from 3e-6
set options {}
if {$corner eq "tt"} {
    set logic $transistors
    set stop 12.5e-6
    puts "macro: logic on transistors"

    # every device is loaded at every time point, and the ring's edges set the points, so a looser
    # step control is the only saving left for this functional run: reltol 3e-3 halves its points
    set options ".option reltol=3e-3"

    # the longest run of the whole sign-off, kept on a whole core while the short benches share the rest
    if {[exec id -u] == 0} {
        set ngspice {nice -n -10 ngspice}
    }
} else {
    if {[auto_execok iverilog] eq ""} {
        fail "iverilog is not installed"
    }
    foreach file [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]] {
        if {![file readable $file]} {
            fail "cannot read $file"
        }
    }
    if {[catch {
        set parts [cosim::partition [files::slurp $mapped]]
        files::spill [file join $dir digital.v] [cosim::verilog $parts]
        files::spill [file join $dir logic_cosim.spice] \
            [cosim::spice $parts $configured [file join $dir digital.vvp]]
    } message]} {
        fail $message
    }
    set log [file join $dir digital_build.log]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s [dict get $parts module]_digital \
            -o [file join $dir digital.vvp] [file join $dir digital.v] \
            [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] >& $log}]} {
        fail "iverilog failed on the digital part, see $log"
    }
    set logic [file join $dir logic_cosim.spice]
    set stop 16e-6
    puts "macro: [llength [dict get $parts digital]] cells co-simulated in Icarus,\
        [join [lmap instance [dict get $parts analog] {lindex $instance 0}] { and }] on transistors"
}

set deck [bench_deck macro.sp]
set window [list "tran 1n 15u uic" "tran 1n $stop uic" "from=5u to=15u" "from=$from to=$stop"]
foreach {was is} $window {
    if {[string first $was $deck] < 0} {
        fail "benches/macro.sp has no '$was'"
    }
}
run_deck macro "[string map $window $deck]\n.include $logic\n$options"

# supply current from the run, bits and slow edges from the post script
set figures [printed macro]
if {![dict exists $figures idd_ua]} {
    fail "no idd_ua in [file join $dir macro.log]"
}
if {[catch {exec tclsh [file join $root benches macro_post.tcl] $from $stop} text]} {
    fail "macro_post: $text"
}
puts $text
set bits [measure::printed $text]
foreach name {bits minority_bits slow_rising_edges} {
    if {![dict exists $bits $name]} {
        fail "macro_post printed no $name"
    }
}

# one bit a slow rise, give or take the edges at the ends of the window
set edges [dict get $bits slow_rising_edges]
if {abs([dict get $bits bits] - $edges) > 1} {
    fail "the logic took [dict get $bits bits] bits over $edges slow rising edges"
}
puts "idd_ua = [dict get $figures idd_ua]"
