# the model's build, its runs from a command bench, and the trim search on it

source [file join $root benches model_blocks.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl files.tcl]

# benches of several corners start together, so one build at a time
file mkdir [file join $root build]
if {[catch {exec flock [file join $root build model.lock] make -s -C $root model >@ stdout 2>@ stderr} message]} {
    fail "the model does not build: $message"
}
set model_binary [file join $root build model sonchaos_model]
set model_cpu 0.0

# model runs side by side, each a list of plusargs; adds their cpu seconds to model_cpu
proc model_runs {name arguments} {
    global model_binary dir model_cpu
    set commands {}
    set index 0
    foreach plusargs $arguments {
        set stem [file join $dir ${name}_model$index]
        lappend commands "{ /usr/bin/time -f %U+%S -o $stem.time $model_binary $plusargs > $stem.log 2>&1; echo \$? > $stem.status; } &"
        incr index
    }
    if {[catch {exec sh -c "cd $dir && [join $commands { }] wait"} message]} {
        fail "model runs: $message"
    }
    for {set n 0} {$n < $index} {incr n} {
        set stem [file join $dir ${name}_model$n]
        foreach suffix {status log time} {
            if {[catch {files::slurp $stem.$suffix} text]} {
                fail "model run $name $n left no $stem.$suffix"
            }
            set $suffix [string trim $text]
        }
        if {$status ne "0" || ![regexp {sonchaos_model: \d+ bits} $log]} {
            fail "model run $name $n failed (exit $status): $log"
        }
        if {![regexp {^(\d+\.\d+)\+(\d+\.\d+)$} $time -> user system]} {
            fail "model run $name $n: unreadable CPU time '$time' in $stem.time"
        }
        set model_cpu [expr {$model_cpu + $user + $system}]
    }
}

# the ring's figures as the model takes them
proc model_ring_params {ring} {
    return [dict create ring_freq [expr {1e6 * [dict get $ring freq_mhz]}] ring_duty [expr {[dict get $ring duty_pct] / 100.0}]]
}

# counter reads at one code, as the production procedure takes them
proc model_counts {params code reads} {
    global dir
    set path [file join $dir trim_counts$code.txt]
    model_runs trim_code$code [list "+params=$params +code=$code +start=1 +counts=$reads +counts_out=$path"]
    set handle [open $path]
    set counts [split [string trim [read $handle]] \n]
    close $handle
    return $counts
}

# fit at 1.8 V and 27 C with the corner's models, then the production search on the model
# the fitted parameters stay in trim_params
proc model_trim_search {ring_params} {
    global dir corner trim_params
    set trim_params [dict merge [fit_point trim [trim_point_header] 0.9] $ring_params]
    set path [file join $dir trim.params]
    model::write_params $path $trim_params "fitted at 1.8 V, 27 C with the $corner models"
    return [trim::search [list model_counts $path]]
}
