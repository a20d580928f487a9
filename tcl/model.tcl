# fit of the model's coefficients to block runs, and its parameter file

namespace eval model {
    variable names {
        bias_unit bias_offset tail_ratio
        chaos_kxy chaos_lx chaos_kyz chaos_ly chaos_kzx chaos_kzy chaos_kzz chaos_ks chaos_sat_width
        sign_offset sign_width sign_delay
        steer_gain steer_width steer_bias steer_tail
        mvib_charge mvib_delay
        ring_freq ring_duty
    }
}

proc model::numbers {what list {least 2}} {
    if {[llength $list] < $least} {
        error "model: $what holds [llength $list] values, $least needed at least"
    }
    foreach value $list {
        if {![string is double -strict $value]} {
            error "model: $what holds '$value', not a number"
        }
    }
}

# least squares by the normal equations; columns are scaled to unit rms first
proc model::least_squares {columns target} {
    set count [llength $target]
    foreach column $columns {
        if {[llength $column] != $count} {
            error "model: a column of [llength $column] rows against $count targets"
        }
    }
    set size [llength $columns]
    set scales {}
    set scaled {}
    foreach column $columns {
        set sum 0.0
        foreach value $column {
            set sum [expr {$sum + $value * $value}]
        }
        set scale [expr {sqrt($sum / $count)}]
        if {$scale == 0} {
            error "model: a regressor is zero everywhere"
        }
        lappend scales $scale
        lappend scaled [lmap value $column {expr {$value / $scale}}]
    }

    # normal equations, augmented
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        set first [lindex $scaled $row]
        for {set col 0} {$col < $size} {incr col} {
            set sum 0.0
            foreach a $first b [lindex $scaled $col] {
                set sum [expr {$sum + $a * $b}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach a $first b $target {
            set sum [expr {$sum + $a * $b}]
        }
        lappend line $sum
        lappend matrix $line
    }

    # gaussian elimination, partial pivoting
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-12 * $count} {
            error "model: the regressors are linearly dependent"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set head [lindex $matrix $col]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $col} {
                continue
            }
            set factor [expr {[lindex $matrix $row $col] / [lindex $head $col]}]
            set line [lindex $matrix $row]
            lset matrix $row [lmap a $line b $head {expr {$a - $factor * $b}}]
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {[lindex $matrix $row end] / [lindex $matrix $row $row] / [lindex $scales $row]}]
    }
    return $solution
}

# residual sum of squares over the target's variance about zero
proc model::residual {columns coefficients target} {
    set error 0.0
    set total 0.0
    set index 0
    foreach value $target {
        set fitted 0.0
        foreach column $columns coefficient $coefficients {
            set fitted [expr {$fitted + $coefficient * [lindex $column $index]}]
        }
        set error [expr {$error + ($value - $fitted) ** 2}]
        set total [expr {$total + $value * $value}]
        incr index
    }
    return [expr {$error / $total}]
}

# central differences on a uniform grid, the end points dropped
proc model::derivative {times values} {
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set result {}
    for {set n 1} {$n < [llength $values] - 1} {incr n} {
        if {abs([lindex $times $n] - [lindex $times $n-1] - $step) > 1e-3 * $step} {
            error "model: the time points are not evenly spaced near [lindex $times $n] s"
        }
        lappend result [expr {([lindex $values $n+1] - [lindex $values $n-1]) / (2 * $step)}]
    }
    return $result
}

proc model::saturated {values width} {
    if {$width == 0} {
        return $values
    }
    return [lmap value $values {expr {$width * tanh($value / $width)}}]
}

proc model::sign_shape {values offset width} {
    return [lmap value $values {expr {tanh(($value - $offset) / $width)}}]
}

# smallest of a function of one variable by golden section on a logarithmic scale
proc model::golden {function low high {steps 40}} {
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$function [expr {exp($c)}]]
    set fd [{*}$function [expr {exp($d)}]]
    for {set n 0} {$n < $steps} {incr n} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$function [expr {exp($c)}]]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$function [expr {exp($d)}]]
        }
    }
    return [expr {exp(($a + $b) / 2)}]
}

# sign stage from the dc sweep: current into z = c0 + c1 x + c2 tanh((x - offset) / width) within 0.25 V of zero
proc model::fit_sign {sweep current} {
    numbers "the sign sweep" $sweep 20
    numbers "the sign current" $current 20
    if {[llength $sweep] != [llength $current]} {
        error "model: [llength $sweep] sweep points against [llength $current] currents"
    }
    set x {}
    set i {}
    foreach a $sweep b $current {
        if {abs($a) <= 0.25} {
            lappend x $a
            lappend i $b
        }
    }
    if {[llength $x] < 20} {
        error "model: the sign sweep holds [llength $x] points within 0.25 V"
    }
    set ones [lrepeat [llength $x] 1.0]
    set mean [expr {[tcl::mathop::+ {*}$i] / [llength $i]}]
    set centred [lmap value $i {expr {$value - $mean}}]
    set best {}
    for {set n 0} {$n <= 80} {incr n} {
        set offset [expr {-0.1 + 0.0025 * $n}]
        foreach width {0.001 0.002 0.004 0.007 0.01 0.015 0.02 0.03 0.05 0.08} {
            set columns [list $ones $x [sign_shape $x $offset $width]]
            set r [residual $columns [least_squares $columns $centred] $centred]
            if {$best eq {} || $r < [lindex $best 0]} {
                set best [list $r $offset $width]
            }
        }
    }
    lassign $best -> offset width

    # refine the width, then the offset, then the width again
    foreach round {1 2} {
        set width [golden [list model::sign_residual $x $i $ones $offset] [expr {$width / 3}] [expr {$width * 3}]]
        set step 0.0025
        foreach scale {1 0.3 0.1 0.03} {
            set here [sign_residual $x $i $ones $offset $width]
            foreach move [list [expr {-$step * $scale}] [expr {$step * $scale}]] {
                set trial [expr {$offset + $move}]
                set r [sign_residual $x $i $ones $trial $width]
                if {$r < $here} {
                    set offset $trial
                    set here $r
                }
            }
        }
    }
    set coefficients [least_squares [list $ones $x [sign_shape $x $offset $width]] $i]
    if {[lindex $coefficients 2] == 0} {
        error "model: the sign stage does not switch"
    }
    return [dict create sign_offset $offset sign_width $width sign_step [expr {2 * abs([lindex $coefficients 2])}]]
}

proc model::sign_residual {x i ones offset width} {
    set mean [expr {[tcl::mathop::+ {*}$i] / [llength $i]}]
    set columns [list $ones $x [sign_shape $x $offset $width]]
    set centred [lmap value $i {expr {$value - $mean}}]
    return [residual $columns [least_squares $columns $centred] $centred]
}

# chaos equation from its transient, given the sign stage's offset and width
#   x' = kxy sat(y) - lx x
#   y' = kyz sat(z) - ly y
#   z' = -(kzx sat(x) + kzy sat(y) + kzz sat(z)) + ks s(x(t - delay))
# the coefficients are linear; the saturation width and the sign stage's delay are searched on the residual
proc model::fit_chaos {times x y z sign} {
    foreach name {times x y z} {
        numbers "the chaos $name" [set $name] 400
    }
    if {[llength $x] != [llength $times] || [llength $y] != [llength $times] || [llength $z] != [llength $times]} {
        error "model: the chaos states and times differ in length"
    }
    foreach key {sign_offset sign_width} {
        if {![dict exists $sign $key]} {
            error "model: the sign stage lacks $key"
        }
    }
    set swing [tcl::mathfunc::max {*}[lmap value $x {expr {abs($value)}}]]
    if {$swing < 1e-3} {
        error "model: the chaos state x stays within 1 mV"
    }

    # rows start late enough for the longest delay searched
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set longest 30e-9
    set first [expr {int(ceil($longest / $step)) + 2}]
    if {[llength $times] - $first < 200} {
        error "model: the chaos run is too short for the delay search"
    }
    set data [dict create \
        dx [lrange [derivative $times $x] $first-1 end] \
        dy [lrange [derivative $times $y] $first-1 end] \
        dz [lrange [derivative $times $z] $first-1 end] \
        x [lrange $x $first end-1] y [lrange $y $first end-1] z [lrange $z $first end-1] \
        history $x first $first step $step \
        sign_offset [dict get $sign sign_offset] sign_width [dict get $sign sign_width]]

    set width 10.0
    set delay [golden [list model::delay_residual $data $width] 0.1e-9 $longest]
    set width [golden [list model::width_residual $data $delay] 0.03 10.0]
    set delay [golden [list model::delay_residual $data $width] 0.1e-9 $longest]
    lassign [chaos_equations $data $width $delay] coefficients residuals

    # a width at the top of the search is far beyond the swing: the pairs stay linear, written as zero
    if {$width > 9.5} {
        set width 0.0
    }
    lassign $coefficients cx cy cz
    return [dict create \
        chaos_kxy [lindex $cx 0] chaos_lx [expr {-[lindex $cx 1]}] \
        chaos_kyz [lindex $cy 0] chaos_ly [expr {-[lindex $cy 1]}] \
        chaos_kzx [expr {-[lindex $cz 0]}] chaos_kzy [expr {-[lindex $cz 1]}] chaos_kzz [expr {-[lindex $cz 2]}] \
        chaos_ks [lindex $cz 3] chaos_sat_width $width \
        sign_offset [dict get $sign sign_offset] sign_width [dict get $sign sign_width] sign_delay $delay \
        residuals $residuals]
}

# x a delay ago at each row, by linear interpolation on the grid
proc model::delayed {data delay} {
    dict with data {}
    set shift [expr {$delay / $step}]
    set whole [expr {int(floor($shift))}]
    set part [expr {$shift - $whole}]
    set result {}
    set end [expr {[llength $history] - 1}]
    for {set n $first} {$n < $end} {incr n} {
        set a [lindex $history [expr {$n - $whole}]]
        set b [lindex $history [expr {$n - $whole - 1}]]
        lappend result [expr {$a + $part * ($b - $a)}]
    }
    return $result
}

proc model::chaos_equations {data width delay} {
    dict with data {}
    set satx [saturated $x $width]
    set saty [saturated $y $width]
    set satz [saturated $z $width]
    set sx [sign_shape [delayed $data $delay] $sign_offset $sign_width]
    set coefficients {}
    set residuals {}
    foreach target [list $dx $dy $dz] columns [list [list $saty $x] [list $satz $y] [list $satx $saty $satz $sx]] {
        set c [least_squares $columns $target]
        lappend coefficients $c
        lappend residuals [residual $columns $c $target]
    }
    return [list $coefficients $residuals]
}

proc model::width_residual {data delay width} {
    return [tcl::mathop::+ {*}[lindex [chaos_equations $data $width $delay] 1]]
}

proc model::delay_residual {data width delay} {
    dict with data {}
    set sx [sign_shape [delayed $data $delay] $sign_offset $sign_width]
    set columns [list [saturated $x $width] [saturated $y $width] [saturated $z $width] $sx]
    return [residual $columns [least_squares $columns $dz] $dz]
}

# output pair: g = (ia - ib) / (ia + ib) = gain tanh(x / width) + bias, at its tail current
proc model::fit_steering {x ia ib} {
    numbers "the steering x" $x 20
    numbers "the current ia" $ia 20
    numbers "the current ib" $ib 20
    if {[llength $ia] != [llength $x] || [llength $ib] != [llength $x]} {
        error "model: the steering x and currents differ in length"
    }
    set g {}
    foreach a $ia b $ib {
        if {$a + $b <= 0} {
            error "model: the output pair carries no current"
        }
        lappend g [expr {($a - $b) / ($a + $b)}]
    }
    set ones [lrepeat [llength $x] 1.0]
    set width [golden [list model::steering_residual $x $g $ones] 0.01 10.0]
    lassign [least_squares [list [sign_shape $x 0 $width] $ones] $g] gain bias
    set tail [expr {([tcl::mathop::+ {*}$ia] + [tcl::mathop::+ {*}$ib]) / [llength $ia]}]
    return [dict create steer_gain $gain steer_width $width steer_bias $bias steer_tail $tail]
}

proc model::steering_residual {x g ones width} {
    set columns [list [sign_shape $x 0 $width] $ones]
    return [residual $columns [least_squares $columns $g] $g]
}

# multivibrator period at two capacitor currents: T = 2 Q / I + 2 td
proc model::fit_timing {low_current low_period high_current high_period} {
    numbers "the multivibrator runs" [list $low_current $low_period $high_current $high_period] 4
    if {$low_current <= 0 || $high_current <= 0 || $low_period <= 0 || $high_period <= 0} {
        error "model: the multivibrator runs need positive currents and periods"
    }
    if {$low_current == $high_current} {
        error "model: the multivibrator runs share one current"
    }
    set charge [expr {($low_period - $high_period) / (2 * (1.0 / $low_current - 1.0 / $high_current))}]
    if {$charge <= 0} {
        error "model: the multivibrator period does not fall as the current rises"
    }
    set delay [expr {($low_period - 2 * $charge / $low_current) / 2}]
    return [dict create mvib_charge $charge mvib_delay $delay]
}

# bias currents at the codes: I0 = unit (offset + code), ima = ratio I0
proc model::fit_bias {codes i0 ima} {
    numbers "the codes" $codes 2
    numbers "the currents i0" $i0 2
    numbers "the currents ima" $ima 2
    if {[llength $i0] != [llength $codes] || [llength $ima] != [llength $codes]} {
        error "model: the bias codes and currents differ in length"
    }
    lassign [least_squares [list [lrepeat [llength $codes] 1.0] $codes] $i0] base unit
    if {$unit <= 0} {
        error "model: i0 does not rise with the code"
    }
    set top 0.0
    set bottom 0.0
    foreach a $i0 b $ima {
        set top [expr {$top + $a * $b}]
        set bottom [expr {$bottom + $a * $a}]
    }
    return [dict create bias_unit $unit bias_offset [expr {$base / $unit}] tail_ratio [expr {$top / $bottom}]]
}

proc model::write_params {path params {comment {}}} {
    variable names
    set handle [open $path w]
    if {$comment ne {}} {
        puts $handle "# $comment"
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            close $handle
            error "model: no value for $name"
        }
        puts $handle [format "%s = %.9g" $name [dict get $params $name]]
    }
    close $handle
}

proc model::read_params {path} {
    variable names
    set handle [open $path]
    set params {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            close $handle
            error "model: $path holds '$line', not name = value"
        }
        dict set params $name $value
    }
    close $handle
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model: $path gives no $name"
        }
    }
    return $params
}
