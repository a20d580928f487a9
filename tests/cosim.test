package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cosim.tcl]
set cases [file join $root tests cases]
set ok [files::slurp [file join $cases cosim_ok.v]]
set pins [vlog2spice::read_subckts [file join $cases cells.spice]]

# the test netlist with one statement replaced
proc edited {from to} {
    set text [string map [list $from $to] $::ok]
    if {$text eq $::ok} {
        error "edited: '$from' is not in the test netlist"
    }
    return $text
}

test partition-sides {the sampler and the first stage stay analog, the rest is digital} -body {
    set parts [cosim::partition $ok]
    list [lmap instance [dict get $parts analog] {lindex $instance 1}] \
        [lmap instance [dict get $parts digital] {lindex $instance 1}]
} -result {{_1_ _2_} {_3_ _4_ _5_ _6_}}

test partition-ports {inputs are the ports read and the flip-flop outputs, outputs add the set net} -body {
    set parts [cosim::partition $ok]
    list [dict get $parts inputs] [dict get $parts outputs]
} -result {{clk rst_n raw slow_meta} {q0 q1 rst_sync_n}}

test spice-subckt {the subcircuit keeps the logic's ports and bridges every digital port} -body {
    cosim::spice [cosim::partition $ok] $pins /run/digital.vvp
} -result {.subckt capture VDD VSS clk rst_n slow fast q0 q1
x_1_ slow fast VSS VSS VDD VDD raw sky130_fd_sc_hd__dfxtp_1
x_2_ clk slow rst_sync_n VSS VSS VDD VDD slow_meta sky130_fd_sc_hd__dfstp_1
abridge_in [clk rst_n raw slow_meta] [clk_d rst_n_d raw_d slow_meta_d] logic_in
alogic [clk_d rst_n_d raw_d slow_meta_d] [q0_d q1_d rst_sync_n_d] logic_digital
abridge_out [q0_d q1_d rst_sync_n_d] [q0 q1 rst_sync_n] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model logic_digital d_cosim simulation="ivlng" sim_args=["/run/digital.vvp"]
.ends capture
}

test verilog-module {the digital module has a timescale, scalar ports in bridge order and the digital cells} -body {
    set text [cosim::verilog [cosim::partition $ok]]
    list [lindex [split $text \n] 0] [lindex [split $text \n] 2] \
        [regexp -all -line {^    sky130_fd_sc_hd__\S+ x_[3-6]_ } $text] [regexp {x_1_|x_2_} $text]
} -result {{`timescale 1ns / 1ps} {module capture_digital (clk, rst_n, raw, slow_meta, q0, q1, rst_sync_n);} 4 0}

test partition-fast-twice {fast reaching a second cell fails} -body {
    cosim::partition [edited ".D(raw)," ".D(fast),"]
} -returnCodes error -match glob -result {*2 instances found for the sampler*}

test partition-slow-beyond {slow read by the digital part fails} -body {
    cosim::partition [edited ".CLK(clk),\n    .D(one)," ".CLK(slow),\n    .D(one),"]
} -returnCodes error -match glob -result {*slow reaches a cell beyond*}

test partition-no-first-stage {a netlist without a flip-flop on slow fails} -body {
    cosim::partition [edited ".D(slow)," ".D(one),"]
} -returnCodes error -match glob -result {*0 instances found for the first synchroniser stage*}

test partition-latch-sampler {a sampler that is not a flip-flop fails} -body {
    cosim::partition [edited "sky130_fd_sc_hd__dfxtp_1 _1_ (\n    .CLK(slow)," "sky130_fd_sc_hd__dlxtp_1 _1_ (\n    .GATE(slow),"]
} -returnCodes error -match glob -result {*sampler*is a sky130_fd_sc_hd__dlxtp_1, not a kit flip-flop*}

test partition-sampler-clock {a sampler clocked by clk fails} -body {
    cosim::partition [edited ".CLK(slow),\n    .D(fast)," ".CLK(clk),\n    .D(fast),"]
} -returnCodes error -match glob -result {*sampler is not clocked by slow*}

test partition-undriven {a flip-flop pin on a net that nothing drives fails} -body {
    cosim::partition [edited ".SET_B(rst_sync_n)" ".SET_B(floating)"]
} -returnCodes error -match glob -result {*net floating of a flip-flop has no driver*}

test partition-garbled {a garbled netlist fails} -body {
    cosim::partition [edited ".Q(raw)" ".Q raw"]
} -returnCodes error -match glob -result {*not .PIN(net)*}

test spice-image-space {an image path with a space fails} -body {
    cosim::spice [cosim::partition $ok] $pins "/run dir/digital.vvp"
} -returnCodes error -match glob -result {*holds a space or a quote*}

cleanupTests
