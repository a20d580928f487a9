# gate netlists written by openroad or yosys

namespace eval netlist {}

proc netlist::name {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\\"} {
        set text [string range $text 1 end]
    }
    return $text
}

# returns {ports instances}; ports is a dict port -> direction, an instance is {cell name {pin net ...}},
# and a continuous assignment is an instance of cell "assign" with pins left and right
proc netlist::parse {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text
    set ports {}
    set instances {}
    set module 0
    set ended 0
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        if {[regexp {^module } $statement]} {
            if {$module} {
                error "netlist: a second module is not read"
            }
            set module 1
            continue
        }
        if {!$module} {
            error "netlist: statement before module: '$statement'"
        }
        if {$statement eq "endmodule"} {
            set ended 1
            continue
        }
        if {[regexp {^(input|output|inout) (?:wire )?(\[[0-9]+:[0-9]+\] )?(.+)$} $statement -> direction range names]} {
            foreach port [split $names ,] {
                dict set ports [name $port] $direction
            }
            continue
        }
        if {[regexp {^wire( |$)} $statement]} continue
        if {[regexp {^assign (.+?) ?= ?(.+)$} $statement -> left right]} {
            lappend instances [list assign assign [list left [name $left] right [name $right]]]
            continue
        }
        if {[regexp {^(\S+) (\S+?) ?\((.*)\)$} $statement -> cell instance body]} {
            set connections {}
            set rest [regsub -all {\.[A-Za-z0-9_]+ ?\([^()]*\)} $body {}]
            if {[string trim [string map {, ""} $rest]] ne ""} {
                error "netlist: connections of [name $instance] are not .PIN(net): '$body'"
            }
            foreach {- pin net} [regexp -all -inline {\.([A-Za-z0-9_]+) ?\(([^()]*)\)} $body] {
                if {[string trim $net] ne ""} {
                    lappend connections $pin [name $net]
                }
            }
            lappend instances [list $cell [name $instance] $connections]
            continue
        }
        error "netlist: cannot read '$statement'"
    }
    if {!$module || !$ended} {
        error "netlist: no complete module found"
    }
    return [list $ports $instances]
}

# every {cell instance pin} on a net
proc netlist::pins_on {parsed net} {
    set found {}
    foreach instance [lindex $parsed 1] {
        lassign $instance cell name connections
        foreach {pin other} $connections {
            if {$other eq $net} {
                lappend found [list $cell $name $pin]
            }
        }
    }
    return $found
}

# the input port must join a flip-flop's D pin and nothing else; returns that flip-flop
proc netlist::direct_to_flop {parsed port} {
    set ports [lindex $parsed 0]
    if {![dict exists $ports $port] || [dict get $ports $port] ne "input"} {
        error "netlist: $port is not an input port"
    }
    set pins [pins_on $parsed $port]
    if {[llength $pins] != 1} {
        error "netlist: $port reaches [llength $pins] pins ([join $pins {, }]), it must reach one flip-flop D pin alone"
    }
    lassign [lindex $pins 0] cell name pin
    if {$pin ne "D" || ![string match sky130_fd_sc_hd__df* $cell]} {
        error "netlist: $port reaches pin $pin of $name ($cell), not a flip-flop D pin"
    }
    return $name
}

# the net on one pin of an instance
proc netlist::net_of {parsed instance pin} {
    foreach entry [lindex $parsed 1] {
        lassign $entry cell name connections
        if {$name eq $instance && [dict exists $connections $pin]} {
            return [dict get $connections $pin]
        }
    }
    error "netlist: $instance has no pin $pin connected"
}

# follows a clock net back through clock-tree buffers to its port
proc netlist::clock_source {parsed net} {
    for {set depth 0} {$depth < 16} {incr depth} {
        if {[dict exists [lindex $parsed 0] $net]} {
            return $net
        }
        set driver ""
        foreach {cell name pin} [join [pins_on $parsed $net]] {
            if {$pin eq "X" && [regexp {__(clk)?buf_} $cell]} {
                set driver $name
            }
        }
        if {$driver eq ""} {
            error "netlist: clock net $net has no buffer driving it and is not a port"
        }
        set net [net_of $parsed $driver A]
    }
    error "netlist: clock net $net is more than 16 buffers from a port"
}
