# the mapped logic split for ngspice's d_cosim, with the sampler and the first synchroniser stage on transistors

source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] vlog2spice.tcl]

namespace eval cosim {}

# returns a dict: module, ports (in order), analog and digital instances, inputs and outputs of the
# digital part; nets are named as in the spice netlist (count[3] becomes count3)
proc cosim::partition {text} {
    lassign [vlog2spice::parse_verilog $text] module ports instances
    set directions {}
    dict for {port direction} [lindex [netlist::parse $text] 0] {
        dict set directions [vlog2spice::net_name $port] $direction
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "cosim: port $port has no direction"
        }
    }
    foreach port {slow fast} {
        if {[dict get $directions $port] ne "input"} {
            error "cosim: $port is not an input port"
        }
    }

    # the sampler takes fast on its D pin, the first stage takes slow on its D pin
    set sampler {}
    set first {}
    set others {}
    foreach instance $instances {
        lassign $instance cell name connections
        if {[dict exists $connections D] && [dict get $connections D] eq "fast"} {
            lappend sampler $instance
        } elseif {[dict exists $connections D] && [dict get $connections D] eq "slow"} {
            lappend first $instance
        } else {
            lappend others $instance
        }
    }
    foreach {role found} [list "sampler (D on fast)" $sampler "first synchroniser stage (D on slow)" $first] {
        if {[llength $found] != 1} {
            error "cosim: [llength $found] instances found for the $role, one expected"
        }
        set cell [lindex $found 0 0]
        if {![string match sky130_fd_sc_hd__df* $cell]} {
            error "cosim: the $role is a $cell, not a kit flip-flop"
        }
    }
    set analog [list [lindex $sampler 0] [lindex $first 0]]
    if {[dict get [lindex $sampler 0 2] CLK] ne "slow"} {
        error "cosim: the sampler is not clocked by slow"
    }

    # nets of each side
    set digital_nets {}
    foreach instance $others {
        foreach {pin net} [lindex $instance 2] {
            dict set digital_nets $net 1
        }
    }
    foreach net {slow fast} {
        if {[dict exists $digital_nets $net]} {
            error "cosim: $net reaches a cell beyond the sampler and the first stage"
        }
    }
    set analog_outputs {}
    set analog_inputs {}
    foreach instance $analog {
        foreach {pin net} [lindex $instance 2] {
            if {$pin in {Q Q_N}} {
                lappend analog_outputs $net
            } elseif {$net ni $analog_inputs} {
                lappend analog_inputs $net
            }
        }
    }

    # ports of the digital part: the macro's inputs it reads and the flip-flop outputs,
    # then the macro's outputs and the nets it drives into the flip-flops
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {[dict get $directions $port] eq "input" && [dict exists $digital_nets $port]} {
            lappend inputs $port
        }
    }
    foreach net $analog_outputs {
        if {[dict exists $directions $net]} {
            error "cosim: flip-flop output $net is a port"
        }
        if {[dict exists $digital_nets $net]} {
            lappend inputs $net
        }
    }
    foreach port $ports {
        if {[dict get $directions $port] eq "output"} {
            if {![dict exists $digital_nets $port]} {
                error "cosim: output $port is not driven by the digital part"
            }
            lappend outputs $port
        }
    }
    foreach net $analog_inputs {
        if {![dict exists $directions $net] && $net ni $analog_outputs} {
            if {![dict exists $digital_nets $net]} {
                error "cosim: net $net of a flip-flop has no driver"
            }
            lappend outputs $net
        }
    }
    return [dict create module $module ports $ports analog $analog digital $others \
        inputs $inputs outputs $outputs]
}

# the digital part as a verilog module of kit cells, scalar ports, inputs first
proc cosim::verilog {parts} {
    set module [dict get $parts module]_digital
    set inputs [dict get $parts inputs]
    set outputs [dict get $parts outputs]
    set lines [list {`timescale 1ns / 1ps} "" "module $module ([join [concat $inputs $outputs] {, }]);"]
    foreach port $inputs {
        lappend lines "    input wire $port;"
    }
    foreach port $outputs {
        lappend lines "    output wire $port;"
    }
    set wires {}
    foreach instance [dict get $parts digital] {
        foreach {pin net} [lindex $instance 2] {
            if {$net ni $inputs && $net ni $outputs && $net ni $wires} {
                lappend wires $net
            }
        }
    }
    foreach net [lsort $wires] {
        lappend lines "    wire $net;"
    }
    foreach instance [dict get $parts digital] {
        lassign $instance cell name connections
        set pins {}
        foreach {pin net} $connections {
            lappend pins ".$pin\($net\)"
        }
        lappend lines "    $cell x$name ([join $pins {, }]);"
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# the spice subcircuit with the ports of the mapped logic: the two flip-flops, bridges at vdd/2
# and the d_cosim instance that runs the compiled digital part
proc cosim::spice {parts pins image} {
    set module [dict get $parts module]
    set inputs [dict get $parts inputs]
    set outputs [dict get $parts outputs]
    if {[regexp {[\s"]} $image]} {
        error "cosim: the image path '$image' holds a space or a quote"
    }
    set text [vlog2spice::write_spice [list $module [dict get $parts ports] [dict get $parts analog]] $pins]
    set lines [lrange [split [string trimright $text \n] \n] 0 end-1]
    set digital_in {}
    foreach net $inputs {
        lappend digital_in ${net}_d
    }
    set digital_out {}
    foreach net $outputs {
        lappend digital_out ${net}_d
    }
    # bridges switch in 1 ps, so the flip-flops' clock-to-output delays keep their order
    lappend lines \
        "abridge_in \[[join $inputs]\] \[[join $digital_in]\] logic_in" \
        "alogic \[[join $digital_in]\] \[[join $digital_out]\] logic_digital" \
        "abridge_out \[[join $digital_out]\] \[[join $outputs]\] logic_out" \
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p" \
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p" \
        ".model logic_digital d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\]" \
        ".ends $module"
    return [join $lines \n]\n
}
