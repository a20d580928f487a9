source [file join [file dirname [info script]] .. tcl measure.tcl]

set states {x xb y yb z zb}
set frequency 5e6
set band {2e6 20e6}

proc fail {message} {
    puts stderr "chaos_alone_post: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

proc table {name} {
    global dir
    if {[catch {measure::read_table [file join $dir $name]} table]} {
        fail $table
    }
    return $table
}

proc slurp {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# state units of the simulated block, by net: one mim from a state to the block's ground
proc block_units {path} {
    global states
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set ground {}
    set units [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [lindex $fields 1] eq "sonchaos_chaos"} {
            set inside 1
            set ground [lindex $fields 3]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        if {![string match x* $first] || [lindex $fields 3] ne "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        lassign $fields name top bottom
        if {$top ni $states || $bottom ne $ground} {
            continue
        }
        set size [dict create]
        foreach field [lrange $fields 4 end] {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set size [string tolower $key] $value
            }
        }
        foreach key {m mult} {
            if {[dict exists $size $key] && [dict get $size $key] != 1} {
                fail "$path: the state unit $name on $top has $key=[dict get $size $key], one unit an instance expected"
            }
        }
        if {![dict exists $size w] || ![dict exists $size l]} {
            fail "$path: the state unit $name on $top has no w and l"
        }
        dict lappend units $top [list [dict get $size w] [dict get $size l]]
    }
    if {$ground eq {}} {
        fail "$path holds no sonchaos_chaos subcircuit"
    }
    return $units
}

# bench units of the deck, one stack for both sides of a state
proc deck_units {path} {
    set units [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^xmim(x|y|z)[0-9]+\s+mim(\w+)\s+0\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)\s*$} $line -> stack node w l]} {
            if {$node ne $stack} {
                fail "$path: a bench unit of the $stack stack sits on mim$node"
            }
            dict lappend units $stack [list $w $l]
        }
    }
    return $units
}

proc same_size {a b} {
    lassign $a wa la
    lassign $b wb lb
    return [expr {abs($wa - $wb) < 1e-6 && abs($la - $lb) < 1e-6}]
}

# transient
set transient [table chaos_alone.dat]
if {[catch {measure::peak_to_peak [measure::column $transient time] [measure::column $transient chaos_x] 4e-6 5e-6} swing]} {
    fail $swing
}
puts [format "chaos_pp_mv = %.1f" [expr {1000 * $swing}]]

# the operating point that holds the states, one row
set path [file join $dir chaos_op.dat]
set rows [split [string trim [slurp $path]] \n]
if {[llength $rows] != 2 || [llength [lindex $rows 0]] != [llength [lindex $rows 1]]} {
    fail "$path is not a header and one row of values"
}
foreach name [lindex $rows 0] value [lindex $rows 1] {
    set point($name) $value
}
foreach state $states {
    if {![info exists point(op_$state)] || ![string is double -strict $point(op_$state)]} {
        fail "$path holds no value of op_$state"
    }
    set voltage $point(op_$state)
    if {$voltage <= 0.01 || $voltage >= $vdd - 0.01} {
        fail "the operating point puts $state at $voltage V, outside the supply of $vdd V"
    }
}

# unit counts and size
set netlist [file join $dir cells.spice]
set deck [file join [file dirname [info script]] chaos_alone.sp]
set block [block_units $netlist]
set bench [deck_units $deck]
if {[dict size $block] == 0 && ![regexp -line {^\S+\s+(x|xb|y|yb|z|zb)\s} [slurp $netlist]]} {
    fail "$netlist names none of the states [join $states {, }]; an extracted block that no longer matches its schematic loses its net names"
}
foreach state $states {
    if {![dict exists $block $state]} {
        fail "$netlist: no sky130_fd_pr__cap_mim_m3_1 unit from $state to ground in sonchaos_chaos"
    }
}
set unit [lindex [dict get $block x] 0]
foreach state $states {
    foreach size [dict get $block $state] {
        if {![same_size $size $unit]} {
            fail "$netlist: a state unit on $state is [join $size { by }] um, the x units [join $unit { by }] um; all units of one size expected"
        }
    }
    set count($state) [llength [dict get $block $state]]
}
foreach stack {x y z} {
    if {![dict exists $bench $stack]} {
        fail "$deck holds no bench unit xmim${stack}N on mim$stack"
    }
    set stacked [llength [dict get $bench $stack]]
    foreach size [dict get $bench $stack] {
        if {![same_size $size $unit]} {
            fail "$deck: a bench unit of the $stack stack is [join $size { by }] um, the state units [join $unit { by }] um"
        }
    }
    foreach state [list $stack ${stack}b] {
        if {$count($state) != $stacked} {
            fail "$deck stacks $stacked bench units for $stack, the block holds $count($state) on $state; make the stack match"
        }
    }
}

# capacitance per side at the scroll rate, and its movement over the band
set largest_shift 0.0
foreach stack {x y z} {
    set ac [table chaos_ac_$stack.dat]
    set f [measure::column $ac frequency]
    foreach state [list $stack ${stack}b] {
        set values [measure::column $ac c_$state]
        if {[catch {
            set c($state) [measure::value_at $f $values $frequency]
            set inside [measure::window $f $values {*}$band]
        } message]} {
            fail "chaos_ac_$stack.dat: $message"
        }
        if {[lindex $f 0] > [lindex $band 0] || [lindex $f end] < [lindex $band 1]} {
            fail "chaos_ac_$stack.dat runs from [lindex $f 0] to [lindex $f end] Hz, not over [join $band { to }]"
        }
        if {$c($state) <= 0} {
            fail "the ac run reads $c($state) F on $state"
        }
        set range [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}]
        set largest_shift [expr {max($largest_shift, $range / $c($state))}]
    }
    if {[catch {measure::value_at $f [measure::column $ac c_mim_$stack] $frequency} mim($stack)]} {
        fail "chaos_ac_$stack.dat: $mim($stack)"
    }
    if {$mim($stack) <= 0} {
        fail "the bench units of the $stack stack read $mim($stack) F"
    }
}

foreach stack {x y z} {
    set mean($stack) [expr {($c($stack) + $c(${stack}b)) / 2}]
    puts [format "c_%s_ff = %.1f" $stack [expr {$mean($stack) * 1e15}]]
}
foreach stack {x y z} {
    puts [format "c_mim_%s_ff = %.1f" $stack [expr {$mim($stack) * 1e15}]]
}
puts [format "c_shift_pct = %.2f" [expr {100 * $largest_shift}]]

set fractions {}
foreach state $states {
    set fraction [expr {100 * ($c($state) - $mim([string index $state 0])) / $mim([string index $state 0])}]
    lappend fractions $fraction
    puts [format "stray_%s_pct = %.2f" $state $fraction]
}
puts [format "stray_max_pct = %.2f" [tcl::mathfunc::max {*}$fractions]]
puts [format "stray_spread_pts = %.2f" [expr {[tcl::mathfunc::max {*}$fractions] - [tcl::mathfunc::min {*}$fractions]}]]

set a_units [expr {double($count(x)) / $count(z)}]
set a_drawn [expr {$mean(x) / $mean(z)}]
puts [format "a_units = %.4f" $a_units]
puts [format "a_drawn = %.4f" $a_drawn]
puts [format "a_error_pct = %.2f" [expr {100 * abs($a_drawn / $a_units - 1)}]]
