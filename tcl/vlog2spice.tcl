# gate netlist (yosys write_verilog -noattr) to a spice netlist of kit cells

source [file join [file dirname [info script]] files.tcl]

namespace eval vlog2spice {
    variable supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
}

proc vlog2spice::net_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $name -> base index]} {
        return $base$index
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name]} {
        error "vlog2spice: net name '$name' cannot be written to spice"
    }
    return $name
}

proc vlog2spice::read_subckts {path} {
    if {[catch {files::slurp $path} text]} {
        error "vlog2spice: cannot read cell library $path"
    }
    set pins [dict create]
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            set ports {}
            foreach token $rest {
                if {[string first = $token] >= 0} break
                lappend ports $token
            }
            dict set pins $cell $ports
        }
    }
    if {[dict size $pins] == 0} {
        error "vlog2spice: no .subckt found in $path"
    }
    return $pins
}

# returns {module ports instances}; an instance is {cell name {pin net ...}}
proc vlog2spice::parse_verilog {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text
    set statements [split $text ";"]
    set module ""
    set ports {}
    set instances {}
    set ended 0
    foreach statement $statements {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> module portlist]} {
            foreach port [split $portlist ,] {
                lappend ports [net_name $port]
            }
            continue
        }
        if {$module eq ""} {
            error "vlog2spice: statement before module: '$statement'"
        }
        if {[regexp {^(input|output|inout|wire)( |$)} $statement]} continue
        if {[regexp {^endmodule} $statement]} {
            set ended 1
            set rest [string trim [string range $statement 9 end]]
            if {$rest ne ""} {
                error "vlog2spice: only one module is read, found more: '$rest'"
            }
            continue
        }
        if {[regexp {^(\S+) (\S+) \((.*)\)$} $statement -> cell name body]} {
            set connections {}
            foreach item [split $body ,] {
                set item [string trim $item]
                if {![regexp {^\.([A-Za-z0-9_]+)\((.*)\)$} $item -> pin net]} {
                    error "vlog2spice: connection '$item' of $name is not .PIN(net)"
                }
                set net [string trim $net]
                if {$net eq ""} {
                    error "vlog2spice: pin $pin of $name is left open"
                }
                lappend connections $pin [net_name $net]
            }
            lappend instances [list $cell [net_name $name] $connections]
            continue
        }
        error "vlog2spice: cannot read '$statement'"
    }
    if {$module eq "" || !$ended} {
        error "vlog2spice: no complete module found"
    }
    return [list $module $ports $instances]
}

proc vlog2spice::write_spice {parsed pins} {
    variable supplies
    lassign $parsed module ports instances
    set lines [list ".subckt $module VDD VSS [join $ports]"]
    set open 0
    foreach instance $instances {
        lassign $instance cell name connections
        if {![dict exists $pins $cell]} {
            error "vlog2spice: cell $cell of $name is not in the kit library"
        }
        set nets {}
        foreach pin [dict get $pins $cell] {
            if {[dict exists $supplies $pin]} {
                lappend nets [dict get $supplies $pin]
            } elseif {[dict exists $connections $pin]} {
                lappend nets [dict get $connections $pin]
            } else {
                lappend nets open[incr open]
            }
        }
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $pins $cell]} {
                error "vlog2spice: $cell has no pin $pin (instance $name)"
            }
        }
        lappend lines "x$name [join $nets] $cell"
    }
    lappend lines ".ends $module"
    return [join $lines \n]\n
}

proc vlog2spice::main {argv} {
    if {[llength $argv] != 3} {
        error "usage: tclsh tcl/vlog2spice.tcl NETLIST.v KIT_CELLS.spice OUT.spice"
    }
    lassign $argv verilog library out
    if {[catch {files::slurp $verilog} text]} {
        error "vlog2spice: cannot read $verilog"
    }
    set spice [write_spice [parse_verilog $text] [read_subckts $library]]
    files::spill $out.tmp "* written by tcl/vlog2spice.tcl from $verilog\n$spice"
    file rename -force $out.tmp $out
}

if {[info exists argv0] && [file tail $argv0] eq "vlog2spice.tcl"} {
    if {[catch {vlog2spice::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
