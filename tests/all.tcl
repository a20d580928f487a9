package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::configure {*}$argv

set passed 0
set failed 0
# single process: the counts add up over the files, so the last call holds the totals
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
tcltest::runAllTests

if {$passed + $failed == 0} {
    puts "tests: no test ran"
    exit 1
}
puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
