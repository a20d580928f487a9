# block runs that the model is fitted from, each at a header's models, supply and temperature

source [file join [file dirname [info script]] .. tcl model.tcl]

# chaos on bench currents with a and b held through 1 kohm at 1.0 V, 6 us on a uniform 0.5 ns grid
proc chaos_run {name header ima} {
    global dir
    set states {v(xdut.x) v(xdut.xb) v(xdut.y) v(xdut.yb) v(xdut.z) v(xdut.zb) v(a) v(b)}
    run_deck $name [join [list \
        "vramp ramp 0 pwl(0 0 1u {vdd})" \
        "rsupply ramp vdd 1" \
        "ichaos vdd ich 10u" \
        "isink ima 0 $ima" \
        "vnode node 0 1.0" \
        "rnodea node a 1k" \
        "rnodeb node b 1k" \
        "xdut vdd 0 ich ima a b sonchaos_chaos" \
        ".control" \
        "save $states" \
        "tran 0.5n 6u 0 0.5n uic" \
        "linearize $states" \
        "let x = v(xdut.x) - v(xdut.xb)" \
        "let y = v(xdut.y) - v(xdut.yb)" \
        "let z = v(xdut.z) - v(xdut.zb)" \
        "let ia = (1.0 - v(a)) / 1k" \
        "let ib = (1.0 - v(b)) / 1k" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.dat x y z ia ib" \
        ".endc"] \n] $header
    set table [measure::read_table [file join $dir $name.dat]]
    set keep {}
    set index 0
    foreach t [measure::column $table time] {
        if {$t >= 1.5e-6} {
            lappend keep $index
        }
        incr index
    }
    if {[llength $keep] < 1000} {
        fail "the $name run holds [llength $keep] points after 1.5 us"
    }
    set first [lindex $keep 0]
    set result {}
    foreach vector {time x y z ia ib} {
        dict set result $vector [lrange [measure::column $table $vector] $first end]
    }
    return $result
}

# sign stage: dc sweep of x with y and z held, the sign deck as it is
proc sign_run {name header} {
    global dir
    run_deck $name [string map [list sign.dat $name.dat] [bench_deck sign.sp]] $header
    set table [measure::read_table [file join $dir $name.dat]]
    return [list [measure::column $table x_diff] [measure::column $table into_z]]
}

# multivibrator alone with both sinks at 2 i0 and the replica at i0, mean of ten periods after 4 us
# the run is 20 us long, so ten periods fit down to 0.7 MHz (code 0 with the ss models at the trim point)
proc mvib_run {name header i0 level} {
    global dir
    set body [bench_deck mvib_alone.sp]
    set body [string map [list \
        "isinka a 0 10u" "isinka a 0 [expr {2 * $i0}]" \
        "isinkb b 0 10u" "isinkb b 0 [expr {2 * $i0}]" \
        "isinkrep irep 0 5u" "isinkrep irep 0 $i0" \
        "mvib_alone.dat" "$name.dat" \
        "tran 2n 12u uic" "tran 2n 20u uic"] $body]
    run_deck $name $body $header
    set table [measure::read_table [file join $dir $name.dat]]
    set rises {}
    foreach edge [measure::crossings [measure::column $table time] [measure::column $table v(slow)] $level rise] {
        if {$edge >= 4e-6} {
            lappend rises $edge
        }
    }
    if {[llength $rises] < 11} {
        fail "the $name run has [llength $rises] rising slow edges from 4 to 20 us, 11 needed"
    }
    return [measure::mean [measure::differences [lrange $rises 0 10]]]
}

# bias block alone at every code, i0a into 0.7 V and ima into 0.55 V (the working levels of a and of the output pair's tail)
proc bias_run {name header} {
    global dir
    set lines [list \
        "vsupply vdd 0 {vdd}" \
        "vhigh high 0 {vdd}"]
    for {set code 0} {$code < 16} {incr code} {
        set pins {}
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend pins [expr {($code >> $bit) & 1 ? "high" : "0"}]
        }
        lappend lines \
            "iref$code vdd iref$code 10u" \
            "rrefpar$code vdd iref$code 10meg" \
            "xbias$code vdd 0 iref$code $pins i0a$code b$code ima$code irep$code ivref$code imv$code ich$code iring$code sonchaos_bias" \
            "vi0a$code a$code 0 0.7" \
            "rhold$code a$code i0a$code 1" \
            "vima$code t$code 0 0.55" \
            "rtail$code t$code ima$code 1" \
            "vrest$code rest$code 0 0.7" \
            "rb$code rest$code b$code 1" \
            "vrep$code irep$code 0 1.4" \
            "vref$code ivref$code 0 1.4" \
            "vmv$code imv$code 0 0.7" \
            "vch$code ich$code 0 0.9" \
            "vring$code iring$code 0 0.7"
    }
    set saves {}
    set lets {}
    for {set code 0} {$code < 16} {incr code} {
        lappend lets "let i0_$code = -i(vi0a$code)" "let ima_$code = -i(vima$code)"
        lappend saves i0_$code ima_$code
    }
    run_deck $name [join [list \
        {*}$lines \
        ".control" \
        "op" \
        {*}$lets \
        "print $saves > $name.txt" \
        ".endc"] \n] $header
    set handle [open [file join $dir $name.txt]]
    set text [read $handle]
    close $handle
    set currents {}
    foreach {all kind code value} [regexp -all -inline {(i0|ima)_(\d+)\s*=\s*(\S+)} $text] {
        dict set currents $kind $code $value
    }
    foreach kind {i0 ima} {
        if {![dict exists $currents $kind] || [dict size [dict get $currents $kind]] != 16} {
            fail "the $name run printed no $kind at every code"
        }
    }
    return $currents
}

# every block run at one point and the fit of every coefficient
proc fit_point {prefix header level} {
    set currents [bias_run ${prefix}_bias $header]
    set codes {}
    set i0 {}
    set ima {}
    for {set code 0} {$code < 16} {incr code} {
        lappend codes $code
        lappend i0 [dict get $currents i0 $code]
        lappend ima [dict get $currents ima $code]
    }
    set params [model::fit_bias $codes $i0 $ima]

    lassign [sign_run ${prefix}_sign $header] sweep into_z
    set sign [model::fit_sign $sweep $into_z]

    set chaos [chaos_run ${prefix}_chaos $header [lindex $ima 7]]
    set params [dict merge $params [model::fit_chaos \
        [dict get $chaos time] [dict get $chaos x] [dict get $chaos y] [dict get $chaos z] $sign]]
    set params [dict merge $params [model::fit_steering \
        [dict get $chaos x] [dict get $chaos ia] [dict get $chaos ib]]]

    set low [lindex $i0 0]
    set high [lindex $i0 15]
    set params [dict merge $params [model::fit_timing \
        [expr {2 * $low}] [mvib_run ${prefix}_mvib_low $header $low $level] \
        [expr {2 * $high}] [mvib_run ${prefix}_mvib_high $header $high $level]]]
    return $params
}
