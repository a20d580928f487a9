package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# chaos equation integrated by RK4 on a 0.5 ns grid, the sign term taken from the delayed grid point
proc jerk {coefficients steps} {
    dict with coefficients {}
    set h 0.5e-9
    set lag [expr {int(round($delay / $h))}]
    set x 0.05
    set y 0.0
    set z 0.0
    set times {}
    set xs {}
    set ys {}
    set zs {}
    for {set n 0} {$n < $steps} {incr n} {
        lappend times [expr {$n * $h}]
        lappend xs $x
        lappend ys $y
        lappend zs $z
        set back [expr {max(0, $n - $lag)}]
        set s0 [expr {tanh(([lindex $xs $back] - $offset) / $width)}]
        set s1 [expr {tanh(([lindex $xs [expr {min($back + 1, $n)}]] - $offset) / $width)}]
        set sm [expr {($s0 + $s1) / 2}]
        set state [list $x $y $z]
        set k {}
        foreach {fraction s} [list 0 $s0 0.5 $sm 0.5 $sm 1 $s1] {
            if {$k eq {}} {
                lassign $state u v w
            } else {
                lassign $state u v w
                lassign [lindex $k end] du dv dw
                set u [expr {$u + $fraction * $h * $du}]
                set v [expr {$v + $fraction * $h * $dv}]
                set w [expr {$w + $fraction * $h * $dw}]
            }
            lappend k [list \
                [expr {$kxy * $v - $lx * $u}] \
                [expr {$kyz * $w - $ly * $v}] \
                [expr {-($kzx * $u + $kzy * $v + $kzz * $w) + $ks * $s}]]
        }
        foreach index {0 1 2} name {x y z} {
            set sum [expr {[lindex $k 0 $index] + 2 * [lindex $k 1 $index] + 2 * [lindex $k 2 $index] + [lindex $k 3 $index]}]
            set $name [expr {[set $name] + $h / 6 * $sum}]
        }
    }
    return [list $times $xs $ys $zs]
}

set known [dict create kxy 3.5e7 lx 1.2e6 kyz 3.8e7 ly 2.2e6 kzx 1.6e7 kzy 1.5e7 kzz 1.75e7 ks 1.5e6 \
    offset 0.003 width 0.012 delay 9e-9]

test fit-chaos-recovers {the chaos fit recovers known coefficients, signs and the sign stage's delay} -body {
    lassign [jerk $known 6000] times x y z
    set fit [model::fit_chaos $times $x $y $z [dict create sign_offset 0.003 sign_width 0.012]]
    set misses {}
    foreach {name key} {chaos_kxy kxy chaos_lx lx chaos_kyz kyz chaos_ly ly chaos_kzx kzx chaos_kzy kzy chaos_kzz kzz chaos_ks ks sign_delay delay} {
        if {![near [dict get $fit $name] [dict get $known $key] 0.03]} {
            lappend misses "$name [dict get $fit $name]"
        }
    }
    list $misses [dict get $fit chaos_sat_width]
} -result {{} 0.0}

test fit-chaos-flat {a chaos run whose x stays flat is refused} -body {
    set times {}
    for {set n 0} {$n < 500} {incr n} {
        lappend times [expr {$n * 0.5e-9}]
    }
    set flat [lrepeat 500 0.0]
    model::fit_chaos $times $flat $flat $flat [dict create sign_offset 0 sign_width 0.01]
} -returnCodes error -match glob -result {*stays within 1 mV*}

test fit-chaos-garbled {a chaos run with a field that is not a number is refused} -body {
    set times {}
    set x {}
    for {set n 0} {$n < 500} {incr n} {
        lappend times [expr {$n * 0.5e-9}]
        lappend x [expr {0.1 * sin($n / 20.0)}]
    }
    lset x 100 nan?
    model::fit_chaos $times $x $x $x [dict create sign_offset 0 sign_width 0.01]
} -returnCodes error -match glob -result {*not a number*}

test fit-sign-recovers {the sign stage's offset and width come back from a synthetic sweep} -body {
    set sweep {}
    set current {}
    for {set n -250} {$n <= 250} {incr n} {
        set x [expr {$n * 0.002}]
        lappend sweep $x
        lappend current [expr {1e-6 + 2e-5 * $x - 2e-6 * tanh(($x - 0.004) / 0.011)}]
    }
    set fit [model::fit_sign $sweep $current]
    list [near [dict get $fit sign_offset] 0.004 0.05] [near [dict get $fit sign_width] 0.011 0.03] [near [dict get $fit sign_step] 4e-6 0.02]
} -result {1 1 1}

test fit-sign-short {a sign sweep of a few points is refused} -body {
    model::fit_sign {-0.1 0 0.1} {1e-6 0 -1e-6}
} -returnCodes error -match glob -result {*20 needed*}

test fit-steering-recovers {the output pair's steering comes back with its sign} -body {
    set x {}
    set ia {}
    set ib {}
    for {set n -200} {$n <= 200} {incr n} {
        set value [expr {$n * 0.001}]
        set g [expr {1.2 * tanh($value / 0.2) + 0.002}]
        lappend x $value
        lappend ia [expr {5e-6 * (1 + $g)}]
        lappend ib [expr {5e-6 * (1 - $g)}]
    }
    set fit [model::fit_steering $x $ia $ib]
    list [near [dict get $fit steer_gain] 1.2 0.01] [near [dict get $fit steer_width] 0.2 0.01] [near [dict get $fit steer_tail] 1e-5 1e-6]
} -result {1 1 1}

test fit-steering-swapped {swapping ia and ib turns the gain's sign} -body {
    set x {}
    set ia {}
    set ib {}
    for {set n -200} {$n <= 200} {incr n} {
        set value [expr {$n * 0.001}]
        set g [expr {tanh($value / 0.1)}]
        lappend x $value
        lappend ia [expr {5e-6 * (1 + $g)}]
        lappend ib [expr {5e-6 * (1 - $g)}]
    }
    expr {[dict get [model::fit_steering $x $ib $ia] steer_gain] < 0}
} -result 1

test fit-timing-recovers {charge and delay from two multivibrator runs} -body {
    set charge 2.2e-12
    set delay 15e-9
    set fit [model::fit_timing 8e-6 [expr {2 * $charge / 8e-6 + 2 * $delay}] 12e-6 [expr {2 * $charge / 12e-6 + 2 * $delay}]]
    list [near [dict get $fit mvib_charge] $charge 1e-9] [near [dict get $fit mvib_delay] $delay 1e-6]
} -result {1 1}

test fit-timing-swapped {periods that rise with the current are refused} -body {
    model::fit_timing 8e-6 500e-9 12e-6 600e-9
} -returnCodes error -match glob -result {*does not fall*}

test fit-bias-recovers {trim unit, offset and tail ratio from the codes} -body {
    set codes {}
    set i0 {}
    set ima {}
    for {set code 0} {$code < 16} {incr code} {
        lappend codes $code
        lappend i0 [expr {2e-7 * (18 + $code)}]
        lappend ima [expr {2 * 2e-7 * (18 + $code)}]
    }
    set fit [model::fit_bias $codes $i0 $ima]
    list [near [dict get $fit bias_unit] 2e-7 1e-9] [near [dict get $fit bias_offset] 18 1e-9] [near [dict get $fit tail_ratio] 2 1e-9]
} -result {1 1 1}

test fit-bias-garbled {a current that is not a number is refused} -body {
    model::fit_bias {0 1 2} {1e-6 x 2e-6} {2e-6 3e-6 4e-6}
} -returnCodes error -match glob -result {*not a number*}

test params-missing {a parameter file without every coefficient is refused} -setup {
    set path [makeFile "bias_unit = 2e-7\n" missing.params]
} -body {
    model::read_params $path
} -cleanup {
    removeFile missing.params
} -returnCodes error -match glob -result {*gives no bias_offset*}

test params-garbled {a line that is not name = value is refused} -setup {
    set path [makeFile "bias_unit 2e-7\n" garbled.params]
} -body {
    model::read_params $path
} -cleanup {
    removeFile garbled.params
} -returnCodes error -match glob -result {*not name = value*}

cleanupTests
