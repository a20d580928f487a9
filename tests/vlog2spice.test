package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl vlog2spice.tcl]
set cases [file join $root tests cases]

proc convert {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    vlog2spice::write_spice [vlog2spice::parse_verilog $text] [vlog2spice::read_subckts [file join $::cases cells.spice]]
}

test convert-ok {pins follow the kit order, supplies are tied, bus bits are flattened} -body {
    convert logic_ok.v
} -result {.subckt small VDD VSS clk d q0 q1
x_1_ clk d VSS VSS VDD VDD q0 sky130_fd_sc_hd__dfxtp_1
x_2_ VSS VSS VDD VDD open1 q1 sky130_fd_sc_hd__conb_1
.ends small
}

test convert-clock-gate {the kit's clock gate becomes its subcircuit with the kit's pin order} -body {
    convert logic_clock_gate.v
} -result {.subckt gated VDD VSS clk enable d q
xcounter_gate clk enable VSS VSS VDD VDD gated_clk sky130_fd_sc_hd__dlclkp_1
x_1_ gated_clk d VSS VSS VDD VDD q sky130_fd_sc_hd__dfxtp_1
.ends gated
}

test convert-unknown-cell {a cell missing from the library fails} -body {
    convert logic_unknown_cell.v
} -returnCodes error -match glob -result {*dfxtp_9*not in the kit library*}

test convert-garbled {a connection that is not .PIN(net) fails} -body {
    convert logic_garbled.v
} -returnCodes error -match glob -result {*not .PIN(net)*}

test convert-wrong-pin {a pin the cell lacks fails} -body {
    convert logic_wrong_pin.v
} -returnCodes error -match glob -result {*has no pin DE*}

test convert-no-module {text without a module fails} -body {
    vlog2spice::parse_verilog "wire a;"
} -returnCodes error -match glob -result {*before module*}

test convert-cli-missing {the command line fails on a missing netlist and writes nothing} -body {
    set out [file join [tcltest::temporaryDirectory] out.spice]
    file delete $out
    set code [catch {exec [info nameofexecutable] [file join $::root tcl vlog2spice.tcl] [file join $::cases no_such.v] [file join $::cases cells.spice] $out} message]
    list $code [file exists $out]
} -result {1 0}

cleanupTests
