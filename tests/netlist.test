package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl netlist.tcl]
set cases [file join $root tests cases]

proc parse_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    netlist::parse $text
}

test netlist-direct {fast reaches the sampler's D pin alone, clocked from slow through the tree} -body {
    set parsed [parse_case flow_fast_direct.v]
    set sampler [netlist::direct_to_flop $parsed fast]
    list $sampler [netlist::clock_source $parsed [netlist::net_of $parsed $sampler CLK]]
} -result {{raw$_DFF_P_} slow}

test netlist-buffered {a buffer on fast fails} -body {
    netlist::direct_to_flop [parse_case flow_fast_buffered.v] fast
} -returnCodes error -match glob -result {*reaches pin A of input1 (sky130_fd_sc_hd__buf_2)*}

test netlist-garbled {a connection that is not .PIN(net) fails} -body {
    parse_case flow_fast_garbled.v
} -returnCodes error -match glob -result {*are not .PIN(net)*}

test netlist-not-input {a name that is no input port fails} -body {
    netlist::direct_to_flop [parse_case flow_fast_direct.v] raw
} -returnCodes error -match glob -result {*raw is not an input port*}

test netlist-unfinished {a netlist cut off before endmodule fails} -body {
    netlist::parse "module m (a);\n input a;\n"
} -returnCodes error -match glob -result {*no complete module*}

cleanupTests
