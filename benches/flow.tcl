set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root tcl netlist.tcl]
source [file join $root tcl files.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {files::slurp $path} text]} {
        fail $text
    }
    return $text
}

proc tail {path count} {
    if {![file readable $path]} {
        return ""
    }
    return [join [lrange [split [string trimright [read_file $path]] \n] end-[expr {$count - 1}] end] \n]
}

# tools and inputs
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}
set makefile [file join $::env(FLOW_HOME) Makefile]
set libraries [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set slow_lib [file join $libraries sky130_fd_sc_hd__ss_n40C_1v60.lib]
set fast_lib [file join $libraries sky130_fd_sc_hd__ff_n40C_1v95.lib]
foreach file [list $makefile $slow_lib $fast_lib] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}
set sources [lsort [glob -nocomplain [file join $root rtl *.sv]]]
if {$sources eq ""} {
    fail "no SystemVerilog under rtl/"
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build flow]
}
file mkdir $dir
set results [file join $dir results sky130hd sonchaos_logic base]
set logs [file join $dir logs sky130hd sonchaos_logic base]
set reports [file join $dir reports sky130hd sonchaos_logic base]
foreach folder [list $results $logs $reports [file join $dir objects]] {
    file delete -force $folder
}

# constraints
files::spill [file join $dir constraint.sdc] {current_design sonchaos_logic

create_clock -name clk -period 20 [get_ports clk]
# slow at its highest frequency, 2.3 MHz
create_clock -name slow -period 434 [get_ports slow]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# slow to clk is asynchronous: raw is read two clk cycles after a synchronised slow edge,
# so the crossing only keeps a bound of one clk period and no hold check
set_max_delay 20 -ignore_clock_latency -from [get_clocks slow] -to [get_clocks clk]
set_false_path -hold -from [get_clocks slow] -to [get_clocks clk]
# no path runs from clk to slow
set_false_path -from [get_clocks clk] -to [get_clocks slow]

# fast is sampled at a random phase on purpose
set_false_path -from [get_ports fast]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 4 [get_ports {rst_n count_start}]
set_input_delay -clock clk -min 1 [get_ports {rst_n count_start}]
set_output_delay -clock clk -max 4 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]

# derate, here so that repair works against it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
}

# the ring drives the sampler directly, so the flow must not buffer the fast net
files::spill [file join $dir keep_fast.tcl] "set_dont_touch \[get_nets fast\]\n"

# flow settings
files::spill [file join $dir config.mk] [subst {export DESIGN_NAME = sonchaos_logic
export DESIGN_NICKNAME = sonchaos_logic
export PLATFORM = sky130hd
export VERILOG_FILES = [join $sources]
export SDC_FILE = [file join $dir constraint.sdc]
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export PRE_FLOORPLAN_TCL = [file join $dir keep_fast.tcl]
export OR_SEED = 7
}]

# flow
set ::env(TMPDIR) /tmp
set start [clock seconds]
set flow_log [file join $dir flow.log]
if {[catch {exec make -f $makefile DESIGN_CONFIG=[file join $dir config.mk] WORK_HOME=$dir \
        FLOW_VARIANT=base NUM_CORES=2 finish >& $flow_log}]} {
    puts stderr [tail $flow_log 30]
    fail "the flow failed, see $flow_log"
}
set wall [expr {[clock seconds] - $start}]
foreach file {6_final.odb 6_final.v 6_final.spef} {
    if {![file readable [file join $results $file]]} {
        fail "the flow left no $file"
    }
}

# fast straight to the sampler
if {[catch {
    set parsed [netlist::parse [read_file [file join $results 6_final.v]]]
    set sampler [netlist::direct_to_flop $parsed fast]
    set clock [netlist::clock_source $parsed [netlist::net_of $parsed $sampler CLK]]
} message]} {
    fail "fast check: $message"
}
if {$clock ne "slow"} {
    fail "fast check: the flip-flop on fast ($sampler) is clocked from $clock, not slow"
}

# timing and routing on the final database
files::spill [file join $dir report.tcl] [subst -nocommands {define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_db [file join $results 6_final.odb]
read_sdc [file join $dir constraint.sdc]
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]
set block [ord::get_db_block]

# a slack with no path behind it is infinite and is not printed
foreach {name scene check} {setup_slack_ns slow max hold_slack_ns fast min} {
    set slack [sta::worst_slack_scene [sta::find_scene \$scene] \$check]
    if {abs(\$slack) < 1e-6} {
        puts [format "%s = %.4f" \$name [expr {\$slack * 1e9}]]
    }
}
report_checks -path_delay max -scenes slow -group_path_count 3
report_checks -path_delay min -scenes fast -group_path_count 3

set category [\$block findMarkerCategory DRC]
if {\$category ne "NULL"} {
    puts "drc_errors = [\$category getMarkerCount]"
}
puts "antenna_violations = [check_antennas]"

set unrouted 0
foreach net [\$block getNets] {
    if {[\$net getSigType] in {POWER GROUND}} continue
    set terminals [expr {[llength [\$net getITerms]] + [llength [\$net getBTerms]]}]
    if {\$terminals >= 2 && [\$net getWire] eq "NULL"} {
        puts "unrouted: [\$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets = \$unrouted"
puts "fast_dont_touch = [[\$block findNet fast] isDoNotTouch]"
}]
set report_log [file join $dir report.log]
if {[catch {exec openroad -no_init -exit [file join $dir report.tcl] >& $report_log}]} {
    puts stderr [tail $report_log 20]
    fail "the report on the final database failed, see $report_log"
}
set figures [measure::printed [read_file $report_log]]
foreach name {setup_slack_ns hold_slack_ns drc_errors antenna_violations unrouted_nets fast_dont_touch} {
    if {![dict exists $figures $name]} {
        fail "no $name in $report_log"
    }
}
foreach name {setup_slack_ns hold_slack_ns} {
    if {![string is double -strict [dict get $figures $name]]} {
        fail "$name is not a number in $report_log"
    }
}
if {[dict get $figures fast_dont_touch] != 1} {
    fail "fast check: the net fast lost its dont_touch in the flow"
}
set counts [list [dict get $figures drc_errors] [dict get $figures antenna_violations] [dict get $figures unrouted_nets]]
foreach count $counts {
    if {![string is integer -strict $count]} {
        fail "a violation count is not an integer: $counts"
    }
}

set cells 0
foreach instance [lindex $parsed 1] {
    if {[lindex $instance 0] ne "assign"} {
        incr cells
    }
}
puts "flow: $wall s of wall time, $cells cells, fast joins $sampler/D alone"
puts "flow: routing DRC [lindex $counts 0], antenna [lindex $counts 1], unrouted nets [lindex $counts 2]"
puts "setup_slack_ns = [dict get $figures setup_slack_ns]"
puts "hold_slack_ns = [dict get $figures hold_slack_ns]"
puts "violations = [tcl::mathop::+ {*}$counts]"
