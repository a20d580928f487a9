package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl testbench.tcl]

set random_run {logic_tb: mismatch at 1250000 ps (edge 62): rnd 0 rnd_valid 1 count 0 count_done 0 gate 0, model 1 1 0 0 0
logic_tb: mismatch at 1270000 ps (edge 63): rnd 0 rnd_valid 0 count 0 count_done 0 gate 1, model 1 0 0 0 0
logic_tb: 617517 cycles checked, 4000 bits, 85 counts, 86 saturated, 31 restarts, 2 mismatches
- logic_tb.sv:177: Verilog $finish}

set reset_run {reset_tb: unknown output at 190.0 ns: rnd x rnd_valid 1 count 00000000000 count_done 0
reset_tb: 2910 checks, 1 failures
reset_tb.v:173: $finish called at 55960000 (1ps)}

test random-summary {every figure lands under its own name} -body {
    testbench::random_summary $random_run
} -result {cycles 617517 bits 4000 counts 85 saturated 86 restarts 31 mismatches 2}

test reset-summary {checks and failures are not swapped} -body {
    testbench::reset_summary $reset_run
} -result {checks 2910 failures 1}

test summary-missing {a run cut off before its summary fails} -body {
    testbench::random_summary [join [lrange [split $random_run \n] 0 1] \n]
} -returnCodes error -match glob -result {*no summary line*}

test summary-twice {two summaries in one log fail} -body {
    testbench::reset_summary "$reset_run\n$reset_run"
} -returnCodes error -match glob -result {*2 summary lines*}

test summary-garbled {a summary with a field that is not a number fails} -body {
    testbench::random_summary {logic_tb: 617517 cycles checked, x bits, 85 counts, 86 saturated, 31 restarts, 0 mismatches}
} -returnCodes error -match glob -result {*no summary line*}

test summary-no-restarts {a summary without the restart count fails} -body {
    testbench::random_summary {logic_tb: 617517 cycles checked, 4000 bits, 85 counts, 86 saturated, 0 mismatches}
} -returnCodes error -match glob -result {*no summary line*}

test summary-other-bench {the reset summary is not taken for the random one} -body {
    testbench::random_summary $reset_run
} -returnCodes error -match glob -result {*no summary line*}

test failure-lines {failure lines are kept, the summary and the simulator's lines are not} -body {
    llength [testbench::failure_lines $random_run logic_tb]
} -result 2

test failure-lines-prefix {lines of the other bench are left out} -body {
    testbench::failure_lines $random_run reset_tb
} -result {}

cleanupTests
