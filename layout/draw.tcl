# draws one analog block of sonchaos from its schematic with the kit's device generators
# rows of devices, each row with a channel of metal3 tracks above it, metal2 risers
# from every terminal to its net's track, and metal2 columns on the right joining channels

proc fail {message} {
    puts stderr "draw: $message"
    exit 1
}

foreach name {LAYOUT_BLOCK LAYOUT_NETLIST LAYOUT_OUT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set block $env(LAYOUT_BLOCK)
set out [file normalize $env(LAYOUT_OUT)]
set netlist [file normalize $env(LAYOUT_NETLIST)]
file mkdir $out
cd $out

# units: 1 = 5 nm, as magic reports the box
proc um {value} {return [expr {round($value * 200.0)}]}
proc at {x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum [expr {$value / 200.0}]}]
}
proc paint_box {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# design rules used here
set via1_size [um 0.26]
set via1_pad [um 0.43]
set track_width [um 0.5]
set track_pitch [um 1.0]
set column_pitch [um 1.0]
set track_clearance [um 1.2]
set device_gap [um 1.6]
set channel_margin [um 1.2]
set piece_limit 13.75
set long_piece_limit 55.0
set long_resistor 1000.0

set finger_limit 10.0
set piece_gap [um 0.21]
set chain_margin [um 0.1]

# schematic
proc read_subckt {path name} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set lines {}
    foreach line [split [read $handle] \n] {
        regsub {\s+\$\s.*$} $line {} line
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set inside 0
    set ports {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends" && $inside} {
            return [list $ports $devices]
        } elseif {$inside && [string index $first 0] eq "x"} {
            set nets {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set params $key $value
                } else {
                    lappend nets $word
                }
            }
            set model [lindex $nets end]
            lappend devices [dict create name [lindex $words 0] model $model nets [lrange $nets 0 end-1] params $params]
        }
    }
    fail "no subcircuit $name in $path"
}

# generator and its parameters for one schematic device
proc generator {device} {
    set model [dict get $device model]
    set params [dict get $device params]
    switch -- $model {
        sky130_fd_pr__nfet_01v8 - sky130_fd_pr__pfet_01v8 {
            global finger_limit
            set fingers [expr {[dict exists $params nf] ? [dict get $params nf] : int(ceil([dict get $params w] / $finger_limit))}]
            set width [expr {[dict get $params w] / double($fingers)}]
            set values [dict merge [sky130::${model}_defaults] [list w $width l [dict get $params l] nf $fingers \
                topc 1 botc 0 viagl 100]]
            return [list $model $values]
        }
        sky130_fd_pr__res_high_po {
            set width [dict get $params w]
            set names {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
            if {![dict exists $names $width]} {
                fail "[dict get $device name]: res_high_po has no generator of width $width"
            }
            set generator sky130_fd_pr__res_high_po_[dict get $names $width]
            set values [dict merge [sky130::${generator}_defaults] [list w $width l [dict get $device piece] guard 0]]
            return [list $generator $values]
        }
        sky130_fd_pr__cap_mim_m3_1 {
            set values [dict merge [sky130::${model}_defaults] [list w [dict get $params w] l [dict get $params l] \
                bconnect 0 tconnect 0]]
            return [list $model $values]
        }
    }
    fail "[dict get $device name]: no generator for $model"
}

# rectangles of a generated cell, by layer, in its own coordinates
proc cell_rects {def} {
    set handle [open $def.mag]
    set layer {}
    set rects {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $rects
}

proc extent {rectlist} {
    set box {}
    foreach rect $rectlist {
        lassign $rect x1 y1 x2 y2
        if {$box eq {}} {
            set box $rect
        } else {
            lassign $box a1 b1 a2 b2
            set box [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
        }
    }
    return $box
}

# touching rectangles of one layer joined into shapes, each given by its extent
proc shapes {rectlist} {
    set groups {}
    foreach rect $rectlist {
        lassign $rect x1 y1 x2 y2
        set joined [list $rect]
        set rest {}
        foreach group $groups {
            set touch 0
            foreach other $group {
                lassign $other a1 b1 a2 b2
                if {$x1 <= $a2 && $a1 <= $x2 && $y1 <= $b2 && $b1 <= $y2} {
                    set touch 1
                    break
                }
            }
            if {$touch} {
                set joined [concat $joined $group]
            } else {
                lappend rest $group
            }
        }
        set groups [concat $rest [list $joined]]
    }
    return [lmap group $groups {extent $group}]
}

# terminals of a generated device in its own coordinates: net, via centre, and the metal that reaches the via
proc terminals {device def} {
    global via1_pad via1_size piece_gap chain_margin
    set rects [cell_rects $def]
    set all [extent [concat {*}[dict values $rects]]]
    lassign $all ex1 ey1 ex2 ey2
    set nets [dict get $device nets]
    set stub_x [expr {$ex2 + [um 0.3] + $via1_size / 2}]
    set found {}
    switch -glob -- [dict get $device model] {
        *fet_01v8 {
            lassign $nets drain gate source body
            set diffusion [extent [concat {*}[lmap layer {ndiff pdiff ndiffc pdiffc} {
                expr {[dict exists $rects $layer] ? [dict get $rects $layer] : [continue]}
            }]]]
            lassign $diffusion dx1 dy1 dx2 dy2
            set stripes {}
            set pads {}
            foreach shape [shapes [dict get $rects metal1]] {
                lassign $shape x1 y1 x2 y2
                if {$x2 < $dx1} {
                    lappend found [list $body [expr {($x1 + $x2) / 2}] [expr {$y2 - $via1_pad / 2}] {} 1]
                } elseif {$y1 >= $dy2} {
                    lappend pads $shape
                } else {
                    lappend stripes $shape
                }
            }
            set index 0
            foreach shape [lsort -integer -index 0 $stripes] {
                lassign $shape x1 y1 x2 y2
                lappend found [list [expr {$index % 2 ? $drain : $source}] [expr {($x1 + $x2) / 2}] [expr {$y2 - $via1_pad / 2}] {} 1]
                incr index
            }
            lassign [extent $pads] px1 py1 px2 py2
            set centre [expr {($py1 + $py2) / 2}]
            lappend found [list $gate $stub_x $centre [list [list metal1 $px1 $py1 [expr {$stub_x + $via1_size / 2}] $py2]] 1]
            if {[llength $stripes] < 2 || [llength $pads] < 1 || [llength $found] != [llength $stripes] + 2} {
                fail "[dict get $device name]: unexpected metal1 in the generated $def"
            }
        }
        *res_high_po* {
            set ends [lsort -integer -decreasing -index 3 [shapes [dict get $rects xpolycontact]]]
            set heads [lsort -integer -decreasing -index 3 [shapes [dict get $rects metal1]]]
            if {[llength $ends] != 2 || [llength $heads] != 2} {
                fail "[dict get $device name]: unexpected ends in the generated $def"
            }
            lassign [lindex $heads 0] hx1 top_low hx2 top_high
            lassign [lindex $heads 1] hx1 bottom_low hx2 bottom_high
            lassign [lindex $ends 0] x1 y1 x2 y2
            set centre [expr {($x1 + $x2) / 2}]
            set top_via [expr {$y2 - $via1_pad / 2 - 5}]
            lassign [lindex $ends 1] x1 y1 x2 y2
            set bottom_via [expr {$y1 + $via1_pad / 2 + 5}]
            set count [dict get $device count]
            set pitch [expr {$ex2 - $ex1 + $piece_gap}]
            set split [expr {[dict exists $device gap] ? $count / 2 : $count}]
            set offsets {}
            for {set piece 0} {$piece < $count} {incr piece} {
                lappend offsets [expr {($piece >= $split ? $piece + [dict get $device gap] : $piece) * $pitch}]
            }
            set last [lindex $offsets end]
            set ex2 [expr {$ex2 + $last}]
            set all [list [expr {$ex1 - $chain_margin}] $ey1 [expr {$ex2 + $chain_margin}] $ey2]
            set stub_x [expr {$ex2 + [um 0.3] + $via1_size / 2}]

            # pieces joined alternately at the top and the bottom
            # the strap across a nested resistor runs outside the heads, clear of the nested ends
            set straps {}
            for {set piece 0} {$piece < $count - 1} {incr piece} {
                set left [expr {$hx1 + [lindex $offsets $piece]}]
                set right [expr {$hx2 + [lindex $offsets $piece+1]}]
                if {$piece + 1 != $split} {
                    if {$piece % 2} {
                        lappend straps [list metal1 $left $bottom_low $right $bottom_high]
                    } else {
                        lappend straps [list metal1 $left $top_low $right $top_high]
                    }
                    continue
                }
                set inner_left [expr {$left + $hx2 - $hx1}]
                set inner_right [expr {$right - $hx2 + $hx1}]
                if {$piece % 2} {
                    set outer [expr {$bottom_low - [um 0.5]}]
                    lappend straps [list metal1 $left $outer $inner_left $bottom_high] \
                        [list metal1 $inner_right $outer $right $bottom_high] \
                        [list metal1 $left $outer $right [expr {$outer + [um 0.3]}]]
                } else {
                    set outer [expr {$top_high + [um 0.5]}]
                    lappend straps [list metal1 $left $top_low $inner_left $outer] \
                        [list metal1 $inner_right $top_low $right $outer] \
                        [list metal1 $left [expr {$outer - [um 0.3]}] $right $outer]
                }
            }

            # a single piece takes its bottom end out to the right, clear of the riser from its top
            lassign [dict get $device nets] first second
            if {$count == 1} {
                lappend found [list $first $centre $top_via {} 1]
                lappend found [list $second $stub_x $bottom_via \
                    [list [list metal1 [expr {$x1 + 10}] [expr {$y1 + 5}] [expr {$stub_x + $via1_size / 2}] [expr {$y1 + 5 + $via1_pad}]]] 1]
            } else {
                lappend found [list $first $centre $bottom_via $straps 1]
                lappend found [list $second [expr {$centre + $last}] [expr {$count % 2 ? $top_via : $bottom_via}] {} 1]
            }
        }
        *cap_mim* {
            lassign [extent [dict get $rects mimcap]] cx1 cy1 cx2 cy2
            lassign [extent [dict get $rects metal3]] mx1 my1 mx2 my2
            set tab [expr {$cx1 + [um 1.0]}]
            set pad_low [expr {$cy2 + [um 1.4]}]
            set pad_high [expr {$pad_low + [um 1.1]}]
            set top_via [expr {$pad_high - [um 0.25]}]
            lappend found [list [lindex $nets 0] $tab $top_via [list \
                [list metal4 [expr {$tab - [um 0.2]}] [expr {$cy2 - [um 1.0]}] [expr {$tab + [um 0.2]}] [expr {$pad_low + [um 0.5]}]] \
                [list metal3 [expr {$tab - [um 0.2]}] $pad_low [expr {$tab + [um 0.2]}] $pad_high] \
                [list via3 [expr {$tab - [um 0.16]}] [expr {$pad_low + [um 0.09]}] [expr {$tab + [um 0.16]}] [expr {$pad_low + [um 0.41]}]] \
                [list via2 [expr {$tab - [um 0.14]}] [expr {$top_via - [um 0.14]}] [expr {$tab + [um 0.14]}] [expr {$top_via + [um 0.14]}]] \
                [list metal2 [expr {$tab - [um 0.14]}] [expr {$top_via - [um 0.225]}] [expr {$tab + [um 0.14]}] [expr {$top_via + [um 0.225]}]]] 0]
            set plate [expr {($cx2 + $mx2) / 2}]
            set plate_via [expr {$my2 - [um 0.5]}]
            lappend found [list [lindex $nets 1] $plate $plate_via [list \
                [list via2 [expr {$plate - [um 0.14]}] [expr {$plate_via - [um 0.14]}] [expr {$plate + [um 0.14]}] [expr {$plate_via + [um 0.14]}]] \
                [list metal2 [expr {$plate - [um 0.14]}] [expr {$plate_via - [um 0.225]}] [expr {$plate + [um 0.14]}] [expr {$plate_via + [um 0.225]}]]] 0]
        }
    }
    set paints [concat {*}[lmap terminal $found {lindex $terminal 3}]]
    set extent [extent [concat [list $all] [lmap paint $paints {lrange $paint 1 end}]]]
    if {[string match *res_high_po* [dict get $device model]]} {
        return [list $extent $found [list $offsets [expr {$ey1 - [lindex $extent 1]}] $pitch]]
    }
    return [list $extent $found {}]
}

# device order by row; a dummy copies its reference with every pin on the reference's body
set plans {
    sonchaos_mvib {
        {dummy:xm1a xm1a xm2a xm2b xm1b dummy:xm1b}
        {xma1 xma3 xma4 xma7 xma8 xrz xma6 xma5 xma2 xmrep xrr1 xrr2 xrr3 xrr4 xrs2 xmat xrs1}
    }
}
if {![dict exists $plans $block]} {
    fail "no row plan for $block"
}
lassign [read_subckt $netlist $block] ports devices

# a resistor is drawn as a chain of straight pieces in series, side by side with no guard ring of their own,
# because a bent one extracts to another length; its body is the substrate
set chained {}
foreach device $devices {
    if {[dict get $device model] eq "sky130_fd_pr__res_high_po"} {
        set length [dict get $device params l]
        set limit [expr {$length > $long_resistor ? $long_piece_limit : $piece_limit}]
        set count [expr {int(ceil($length / $limit - 1e-9))}]
        set device [dict replace $device count $count piece [format %.2f [expr {double($length) / $count}]]]
    }
    lappend chained $device
}
set devices $chained
set by_name {}
foreach device $devices {
    dict set by_name [dict get $device name] $device
}

# rows: the plan first, then every other device by kind, wrapped at the row limit
set rows {}
set listed {}
set nested {}
set dummies 0
foreach row [dict get $plans $block] {
    set names {}
    foreach name $row {
        if {[regexp {^dummy:(\S+)$} $name -> reference]} {
            set device [dict get $by_name $reference]
            set body [lindex [dict get $device nets] 3]
            set name dummy[incr dummies]
            dict set by_name $name [dict replace $device name $name nets [list $body $body $body $body]]
        } elseif {[regexp {^(\S+)/(\S+)$} $name -> name inner]} {
            foreach part [list $name $inner] {
                if {![dict exists $by_name $part] || ![dict exists $by_name $part count]} {
                    fail "the row plan nests $part, which is no resistor of $block"
                }
            }
            dict set by_name $name gap [dict get $by_name $inner count]
            dict set by_name $name inner $inner
            dict set by_name $inner outer $name
            lappend listed $inner
            lappend nested $inner
        } elseif {![dict exists $by_name $name]} {
            fail "the row plan names $name, which $block does not hold"
        }
        lappend names $name
        lappend listed $name
    }
    lappend rows $names
}
foreach kind {nfet pfet res_high_po cap_mim} {
    set names {}
    foreach device $devices {
        set name [dict get $device name]
        if {$name ni $listed && [string match *${kind}* [dict get $device model]]} {
            lappend names $name
            lappend listed $name
        }
    }
    if {[llength $names]} {
        lappend rows $names
    }
}
foreach device $devices {
    if {[dict get $device name] ni $listed} {
        fail "[dict get $device name] ([dict get $device model]) has no place"
    }
}

# devices drawn apart, then read back
load $block -force
set geometry {}
set staged 0
foreach name [concat {*}$rows $nested] {
    lassign [generator [dict get $by_name $name]] gen values
    set staging [um [expr {500 * [incr staged]}]]
    at $staging 0 $staging 0
    set device [dict get $by_name $name]
    if {[dict exists $device count]} {
        for {set piece 1} {$piece <= [dict get $device count]} {incr piece} {
            at [expr {$staging + $piece * [um 5]}] 0 [expr {$staging + $piece * [um 5]}] 0
            magic::gencell sky130::$gen ${name}_$piece {*}$values
        }
        set def [instance list celldef ${name}_1]
    } else {
        magic::gencell sky130::$gen $name {*}$values
        set def [instance list celldef $name]
    }
    writeall force $def
    dict set geometry $name [terminals [dict get $by_name $name] $def]
}

# rows no wider than the widest planned row, and near a square block
set area 0
set widest 0
foreach name [concat {*}$rows] {
    lassign [lindex [dict get $geometry $name] 0] ex1 ey1 ex2 ey2
    set area [expr {$area + ($ex2 - $ex1 + $device_gap) * ($ey2 - $ey1 + 2 * $channel_margin)}]
    set widest [expr {max($widest, $ex2 - $ex1)}]
}
set row_limit [expr {max($widest, sqrt($area))}]
foreach row [lrange $rows 0 [llength [dict get $plans $block]]-1] {
    set width 0
    foreach name $row {
        lassign [lindex [dict get $geometry $name] 0] ex1 ey1 ex2 ey2
        set width [expr {$width + $ex2 - $ex1 + $device_gap}]
    }
    set row_limit [expr {max($row_limit, $width)}]
}

# x along each row; the unplanned rows fill up to the limit, widened a little while the last row is nearly empty
for {set attempt 0} {$attempt < 10} {incr attempt} {
    set placed_rows {}
    set planned [llength [dict get $plans $block]]
    set current {}
    set x 0
    foreach row $rows {
        if {[llength $placed_rows] < $planned} {
            set current {}
            set x 0
        }
        foreach name $row {
            lassign [lindex [dict get $geometry $name] 0] ex1 ey1 ex2 ey2
            if {$x > 0 && $x + $ex2 - $ex1 > $row_limit} {
                lappend placed_rows $current
                set current {}
                set x 0
            }
            lappend current [list $name $x]
            set x [expr {$x + $ex2 - $ex1 + $device_gap}]
        }
        if {[llength $placed_rows] < $planned} {
            lappend placed_rows $current
            set current {}
            set x 0
        }
    }
    if {[llength $current]} {
        lappend placed_rows $current
    }
    if {$x > $row_limit / 4 || [llength $placed_rows] <= $planned + 1} {
        break
    }
    set row_limit [expr {$row_limit * 1.03}]
}

# a nested resistor sits in the gap of its outer one, with its pieces level with the outer pieces
proc row_items {row} {
    global geometry by_name
    set items {}
    foreach item $row {
        lassign $item name x
        lappend items [list $name $x 0]
        if {[dict exists $by_name $name inner]} {
            set inner [dict get $by_name $name inner]
            lassign [lindex [dict get $geometry $name] 2] offsets rise pitch
            lassign [lindex [dict get $geometry $inner] 2] inner_offsets inner_rise
            set split [expr {[dict get $by_name $name count] / 2}]
            lappend items [list $inner [expr {$x + $split * $pitch}] [expr {$rise - $inner_rise}]]
        }
    }
    return $items
}

# rows from the bottom, each with its channel above
set spread {}
foreach row $placed_rows {
    set nets {}
    foreach item [row_items $row] {
        foreach terminal [lindex [dict get $geometry [lindex $item 0]] 1] {
            lappend nets [lindex $terminal 0]
        }
    }
    foreach net [lsort -unique $nets] {
        dict incr spread $net
    }
}
set y 0
set channels {}
set right 0
foreach row $placed_rows {
    set height 0
    foreach item $row {
        lassign [lindex [dict get $geometry [lindex $item 0]] 0] ex1 ey1 ex2 ey2
        set height [expr {max($height, $ey2 - $ey1)}]
    }
    set reached {}
    foreach item [row_items $row] {
        lassign $item name x lift
        lassign [dict get $geometry $name] extent found chain
        lassign $extent ex1 ey1 ex2 ey2
        set dx [expr {$x - $ex1}]
        set dy [expr {$y + $lift - $ey1}]
        set device [dict get $by_name $name]
        if {[dict exists $device count]} {
            lassign $chain offsets rise
            set bottom [expr {$y + $lift + $rise}]
            for {set piece 1} {$piece <= [dict get $device count]} {incr piece} {
                select cell ${name}_$piece
                set left [expr {$x + $chain_margin + [lindex $offsets $piece-1]}]
                move to [format %.3fum [expr {$left / 200.0}]] [format %.3fum [expr {$bottom / 200.0}]]
            }
        } else {
            select cell $name
            move to [format %.3fum [expr {$x / 200.0}]] [format %.3fum [expr {$y / 200.0}]]
        }
        set right [expr {max($right, $x + $ex2 - $ex1 + [um 1.0])}]
        foreach terminal $found {
            lassign $terminal net tx ty paints via
            set moved {}
            foreach paint $paints {
                lassign $paint layer x1 y1 x2 y2
                lappend moved [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            }
            lappend reached [list $net [expr {$tx + $dx}] [expr {$ty + $dy}] $moved $via]
        }
    }
    set bottom [expr {$y + $height + $channel_margin}]
    set nets [lsort -unique [lmap terminal $reached {lindex $terminal 0}]]
    set order [lsort -integer -index 1 [lmap net $nets {
        list $net [tcl::mathfunc::min {*}[lmap terminal $reached {expr {[lindex $terminal 0] eq $net ? [lindex $terminal 1] : [continue]}}]]
    }]]

    # left-edge packing; a net that leaves the row runs on to its column at the right
    set tracks {}
    set ends {}
    foreach entry $order {
        lassign $entry net low
        set high [expr {[dict get $spread $net] > 1 ? 1e12 : [tcl::mathfunc::max {*}[lmap terminal $reached {
            expr {[lindex $terminal 0] eq $net ? [lindex $terminal 1] : [continue]}
        }]]}]
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $track_clearance > $low} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $index $high
        }
        dict set tracks $net [expr {$bottom + $index * $track_pitch + $track_pitch / 2}]
    }
    set index [llength $ends]
    lappend channels [list $reached $tracks]
    set y [expr {$bottom + $index * $track_pitch + $channel_margin}]
}

# nets in more than one channel get a column on the right
set columns {}
foreach channel $channels {
    dict for {net track} [lindex $channel 1] {
        dict lappend seen $net $track
    }
}
foreach net [dict keys $seen] {
    if {[llength [dict get $seen $net]] > 1} {
        dict set columns $net [expr {$right + [dict size $columns] * $column_pitch}]
    }
}

# risers, vias and tracks
proc via2_at {x y} {
    paint_box metal2 [expr {$x - [um 0.14]}] [expr {$y - [um 0.225]}] [expr {$x + [um 0.14]}] [expr {$y + [um 0.225]}]
    paint_box via2 [expr {$x - [um 0.14]}] [expr {$y - [um 0.14]}] [expr {$x + [um 0.14]}] [expr {$y + [um 0.14]}]
}
set label_at {}
foreach channel $channels {
    lassign $channel reached tracks
    set spans {}
    foreach terminal $reached {
        lassign $terminal net x y paints via
        foreach paint $paints {
            paint_box {*}$paint
        }
        set half [expr {$via ? $via1_size / 2 : [um 0.14]}]
        if {$via} {
            paint_box metal1 [expr {$x - $half}] [expr {$y - $via1_pad / 2}] [expr {$x + $half}] [expr {$y + $via1_pad / 2}]
            paint_box metal2 [expr {$x - $half}] [expr {$y - $via1_pad / 2}] [expr {$x + $half}] [expr {$y + $via1_pad / 2}]
            paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        set track [dict get $tracks $net]
        paint_box metal2 [expr {$x - $half}] $y [expr {$x + $half}] $track
        via2_at $x $track
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {[dict exists $columns $net]} {
            set high [dict get $columns $net]
            via2_at $high [dict get $tracks $net]
        }
        set track [dict get $tracks $net]
        paint_box metal3 [expr {$low - $track_width / 2}] [expr {$track - $track_width / 2}] [expr {$high + $track_width / 2}] [expr {$track + $track_width / 2}]
        if {![dict exists $label_at $net]} {
            dict set label_at $net [list $high $track]
        }
    }
}
dict for {net x} $columns {
    set ys [dict get $seen $net]
    paint_box metal2 [expr {$x - [um 0.14]}] [expr {[tcl::mathfunc::min {*}$ys] - [um 0.225]}] [expr {$x + [um 0.14]}] [expr {[tcl::mathfunc::max {*}$ys] + [um 0.225]}]
}

# ports labelled on their tracks
set index 0
foreach port $ports {
    if {![dict exists $label_at $port]} {
        fail "port $port reaches no device"
    }
    lassign [dict get $label_at $port] x track
    at [expr {$x - [um 0.2]}] [expr {$track - [um 0.2]}] [expr {$x + [um 0.2]}] [expr {$track + [um 0.2]}]
    label $port c metal3
    port make [incr index]
}

select top cell
drc check
drc catchup
puts "draw: $block, [llength [concat {*}$rows $nested]] devices, [llength $channels] rows, drc errors [drc list count total]"
save $block
gds write $block.gds
quit -noprompt
