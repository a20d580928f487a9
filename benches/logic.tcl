source [file join [file dirname [info script]] .. tcl testbench.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build logic_bench]
}
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
file mkdir $dir

set rtl [file join $root rtl sonchaos_logic.sv]
set netlist [file join $root build logic sonchaos_logic.v]
set random_bench [file join $root benches logic logic_tb.sv]
set reset_bench [file join $root benches logic reset_tb.v]
set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
set cells [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
foreach file [list $rtl $netlist $random_bench $reset_bench {*}$cells] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}
foreach tool {verilator iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# a tool that exits non-zero ends the bench, with the end of its log
proc run {name args} {
    global dir
    set log [file join $dir $name.log]
    if {[catch {exec {*}$args >& $log}]} {
        set handle [open $log]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-15 end] \n]
        fail "$name failed ([lindex $args 0]), log in $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

proc summary {name command text} {
    if {[catch {testbench::$command $text} result]} {
        fail "$name: $result"
    }
    return $result
}

set failures 0
proc report {lines {tag ""}} {
    foreach line $lines {
        puts stderr $tag$line
    }
}

# random testbench on the RTL
# the RTL instantiates the kit's clock gate, so both simulators read the kit's functional models
run random_build verilator --binary --timing --timescale 1ps/1ps -Wno-fatal --build-jobs 1 \
    -DFUNCTIONAL -DUNIT_DELAY= --top-module logic_tb --Mdir [file join $dir verilator] -o logic_tb \
    {*}$cells $rtl $random_bench
set text [run random [file join $dir verilator logic_tb]]
set random [summary random random_summary $text]
set printed [testbench::failure_lines $text logic_tb]
report $printed
set mismatches [dict get $random mismatches]
if {$mismatches > [llength $printed]} {
    puts stderr "logic_tb: [expr {$mismatches - [llength $printed]}] more mismatches"
}
incr failures $mismatches

# a run that takes too few bits or measurements proves nothing
foreach {name least} {cycles 100000 bits 1000 counts 20 saturated 20 restarts 20} {
    if {[dict get $random $name] < $least} {
        puts stderr "logic_tb: [dict get $random $name] $name, fewer than $least"
        incr failures
    }
}

# reset test on the mapped netlist and on the RTL
set reset_runs [list \
    gate [list -DGATE -DFUNCTIONAL -DUNIT_DELAY=#1 {*}$cells $netlist] \
    rtl [list -DFUNCTIONAL -DUNIT_DELAY=#1 {*}$cells $rtl]]
foreach {name sources} $reset_runs {
    set image [file join $dir reset_$name.vvp]
    run reset_${name}_build iverilog -g2012 -s reset_tb -o $image {*}$sources $reset_bench
    set text [run reset_$name vvp -n $image]
    set reset [summary reset_$name reset_summary $text]
    report [testbench::failure_lines $text reset_tb] "$name: "
    incr failures [dict get $reset failures]
    if {[dict get $reset checks] < 1000} {
        puts stderr "$name: reset_tb: [dict get $reset checks] checks, fewer than 1000"
        incr failures
    }
}

puts "failures = $failures"
