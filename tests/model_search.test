package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim.tcl]
set binary [file join $root build model sonchaos_model]
set params [file join $root tests cases model_tt.params]
set scratch [file join [temporaryDirectory] model_search]

testConstraint model [expr {![catch {exec make -s -C $root model}]}]

proc model_counts {start code reads} {
    global binary params scratch
    set path [file join $scratch counts.txt]
    exec $binary +params=$params +code=$code +start=$start +counts=$reads +counts_out=$path
    set handle [open $path]
    set counts [split [string trim [read $handle]] \n]
    close $handle
    return $counts
}

test search-start-states {the code chosen from ten chaos start states moves by one step at most} -constraints model -setup {
    file mkdir $scratch
} -body {
    set codes {}
    for {set start 1} {$start <= 10} {incr start} {
        lappend codes [dict get [trim::search [list model_counts $start]] code]
    }
    set spread [expr {[tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes]}]
    expr {$spread <= 1 ? "ok" : "codes $codes"}
} -cleanup {
    file delete -force $scratch
} -result ok

test model-missing-parameter {the model refuses a parameter file without every coefficient} -constraints model -setup {
    file mkdir $scratch
    set path [file join $scratch short.params]
    set handle [open $params]
    set lines [lsearch -all -inline -not -regexp [split [read $handle] \n] {^mvib_charge}]
    close $handle
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
} -body {
    catch {exec $binary +params=$path +code=7 +counts=1 +counts_out=[file join $scratch counts.txt]} message
    string match "*gives no mvib_charge*" $message
} -cleanup {
    file delete -force $scratch
} -result 1

test model-unknown-parameter {the model refuses a name it does not know} -constraints model -setup {
    file mkdir $scratch
    set path [file join $scratch extra.params]
    file copy $params $path
    set handle [open $path a]
    puts $handle "slow_sigma = 5e-8"
    close $handle
} -body {
    catch {exec $binary +params=$path +code=7 +counts=1 +counts_out=[file join $scratch counts.txt]} message
    string match "*unknown parameter slow_sigma*" $message
} -cleanup {
    file delete -force $scratch
} -result 1

cleanupTests
