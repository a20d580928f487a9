# histogram with bins aligned on multiples of the width

namespace eval histogram {}

# returns the lower edge of the first bin and the count in each bin up to the last value
proc histogram::bins {values width} {
    if {![string is double -strict $width] || $width <= 0} {
        error "histogram: bin width '$width' is not a positive number"
    }
    if {[llength $values] == 0} {
        error "histogram: no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "histogram: '$value' is not a number"
        }
    }
    set low [expr {floor([tcl::mathfunc::min {*}$values] / $width) * $width}]
    set high [tcl::mathfunc::max {*}$values]
    set counts [lrepeat [expr {int(floor(($high - $low) / $width)) + 1}] 0]
    foreach value $values {
        set bin [expr {int(floor(($value - $low) / $width))}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return [list $low $counts]
}
