proc fail {message} {
    puts stderr "chaos: $message"
    exit 1
}

if {![info exists env(LAYOUT_OUT)]} {
    fail "LAYOUT_OUT is not set"
}
set out [file normalize $env(LAYOUT_OUT)]
file mkdir $out
cd $out
set block sonchaos_chaos
load $block -force

# geometry in um, painted on the 5 nm grid
proc grid {value} {return [expr {round($value * 200.0)}]}
proc paint_box {layer x1 y1 x2 y2} {
    box {*}[lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        format %.3fum [expr {[grid $value] / 200.0}]
    }]
    paint $layer
}

set width {metal1 0.3 metal2 0.3 metal3 0.3 metal4 0.3}

# a wire through corner points; each leg is a rectangle of the layer's width
proc wire {layer points {size {}}} {
    global width
    set half [expr {($size eq {} ? [dict get $width $layer] : $size) / 2.0}]
    for {set index 0} {$index + 3 < [llength $points]} {incr index 2} {
        lassign [lrange $points $index $index+3] x1 y1 x2 y2
        paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# via stacks from the lower metal to the upper one, centred at x y
set cut {via1 0.26 via2 0.28 via3 0.32}
set pad {metal1 0.43 metal2 0.45 metal3 0.5 metal4 0.5}
proc stack {x y from to} {
    global cut pad
    set metals {metal1 metal2 metal3 metal4}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    for {set level $low} {$level <= $high} {incr level} {
        set metal [lindex $metals $level]
        set half [expr {[dict get $pad $metal] / 2.0}]
        if {$metal eq "metal1"} {
            paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.215}] [expr {$x + 0.13}] [expr {$y + 0.215}]
        } else {
            paint_box $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        if {$level < $high} {
            set via via[expr {$level + 1}]
            set half [expr {[dict get $cut $via] / 2.0}]
            paint_box $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

proc name_net {net layer x y} {
    box [format %.3fum [expr {[grid $x] / 200.0}]] [format %.3fum [expr {[grid $y] / 200.0}]] \
        [format %.3fum [expr {[grid $x] / 200.0}]] [format %.3fum [expr {[grid $y] / 200.0}]]
    label $net c $layer
}

# rectangles of a generated cell by layer, in um of its own coordinates
proc cell_rects {def} {
    set handle [open $def.mag]
    set layer {}
    set rects {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict lappend rects $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $handle
    return $rects
}

proc extent {rectlist} {
    set box {}
    foreach rect $rectlist {
        if {$box eq {}} {
            set box $rect
            continue
        }
        lassign $box a1 b1 a2 b2
        lassign $rect x1 y1 x2 y2
        set box [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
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

# every device is generated on its own at its own staging point, then moved;
# a mirrored device is flipped left to right in place
set staged 0
set placed {}
proc generate {name generator values} {
    global staged placed
    set staging [expr {600 * [incr staged]}]
    box ${staging}um -400um ${staging}um -400um
    magic::gencell sky130::$generator $name {*}$values
    set def [instance list celldef $name]
    writeall force $def
    set rects [cell_rects $def]
    dict set placed $name [dict create rects $rects bounds [extent [concat {*}[dict values $rects]]]]
    return $name
}
proc place {name x y mirror} {
    global placed
    select cell $name
    move to [format %.3fum [expr {[grid $x] / 200.0}]] [format %.3fum [expr {[grid $y] / 200.0}]]
    if {$mirror} {
        sideways
    }
    dict set placed $name x [expr {[grid $x] / 200.0}]
    dict set placed $name y [expr {[grid $y] / 200.0}]
    dict set placed $name mirror $mirror
}

# placed by its distance from the axis on one side; side -1 is the left half
proc put {name side inner y mirror} {
    lassign [size $name] w
    place $name [expr {$side < 0 ? -($inner + $w) : $inner}] $y $mirror
}

# a point of a device's own coordinates in the block
proc local {name px py} {
    global placed
    set device [dict get $placed $name]
    lassign [dict get $device bounds] bx1 by1 bx2 by2
    set y [expr {[dict get $device y] + $py - $by1}]
    if {[dict get $device mirror]} {
        return [list [expr {[dict get $device x] + $bx2 - $px}] $y]
    }
    return [list [expr {[dict get $device x] + $px - $bx1}] $y]
}
proc local_rect {name rect} {
    lassign $rect x1 y1 x2 y2
    lassign [local $name $x1 $y1] a1 b1
    lassign [local $name $x2 $y2] a2 b2
    return [list [expr {min($a1, $a2)}] [expr {min($b1, $b2)}] [expr {max($a1, $a2)}] [expr {max($b1, $b2)}]]
}
proc size {name} {
    global placed
    lassign [dict get $placed $name bounds] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
proc bounds {name} {
    global placed
    return [local_rect $name [dict get $placed $name bounds]]
}

# mosfets; more than 10 um of width goes in fingers unless the fingers are given
proc fet {name kind w l {fingers {}}} {
    if {$fingers eq {}} {
        set fingers [expr {$w > 10 ? int(ceil($w / 10.0)) : 1}]
    }
    set model sky130_fd_pr__${kind}_01v8
    generate $name $model [dict merge [sky130::${model}_defaults] \
        [list w [expr {$w / double($fingers)}] l $l nf $fingers topc 1 botc 0 viagl 100]]
}

# terminals of a mosfet in the block: stripes of source and drain, gate pad, guard ring stripe
proc fet_parts {name} {
    global placed
    set rects [dict get $placed $name rects]
    set diffusion [extent [concat {*}[lmap layer {ndiff pdiff} {
        expr {[dict exists $rects $layer] ? [dict get $rects $layer] : [continue]}
    }]]]
    lassign $diffusion dx1 dy1 dx2 dy2
    set stripes {}
    set pads {}
    set ring {}
    foreach shape [shapes [dict get $rects metal1]] {
        lassign $shape x1 y1 x2 y2
        if {$x2 < $dx1} {
            set ring $shape
        } elseif {$y1 >= $dy2} {
            lappend pads $shape
        } else {
            lappend stripes $shape
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    return [list [lmap stripe $stripes {local_rect $name $stripe}] [local_rect $name [extent $pads]] [local_rect $name $ring]]
}

# source or drain stripe: x, bottom and top
proc stripe {name which {index 0}} {
    lassign [fet_parts $name] stripes
    set picked {}
    for {set i [expr {$which eq "d" ? 1 : 0}]} {$i < [llength $stripes]} {incr i 2} {
        lappend picked [lindex $stripes $i]
    }
    lassign [lindex $picked $index] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] $y1 $y2]
}
proc stripes {name which} {
    lassign [fet_parts $name] stripes
    set count [expr {([llength $stripes] + ($which eq "s" ? 1 : 0)) / 2}]
    set all {}
    for {set i 0} {$i < $count} {incr i} {
        lappend all [stripe $name $which $i]
    }
    return $all
}

# gate pad drawn out to the side away from the ring, with a via to metal2 there
proc gate {name {to metal2}} {
    global placed
    lassign [fet_parts $name] stripes pad ring
    lassign $pad px1 py1 px2 py2
    lassign [bounds $name] bx1 by1 bx2 by2
    set y [expr {($py1 + $py2) / 2}]
    set outward [expr {[dict get $placed $name mirror] ? -1 : 1}]
    set x [expr {$outward > 0 ? $bx2 + 0.43 : $bx1 - 0.43}]
    paint_box metal1 [expr {$outward > 0 ? $px1 : $x}] $py1 [expr {$outward > 0 ? $x : $px2}] $py2
    stack $x $y metal1 $to
    return [list $x $y]
}

# guard ring and the given stripes dropped in metal1 to a rail below the device
proc drop {name rail {which {}} {ring 1}} {
    lassign [fet_parts $name] stripes pad guard
    lassign $guard rx1 ry1 rx2 ry2
    set ends [expr {$ring ? [list [list [expr {($rx1 + $rx2) / 2}] $ry1]] : {}}]
    foreach part $which {
        foreach piece [stripes $name $part] {
            lassign $piece x y1
            lappend ends [list $x $y1]
        }
    }
    foreach end $ends {
        lassign $end x y1
        paint_box metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] [expr {$y1 + 0.1}]
        stack $x $rail metal1 metal2
    }
}

# a chain end dropped in metal1 to a rail
proc chain_drop {name index rail} {
    lassign [chain_end $name $index] x y
    paint_box metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $y
    stack $x $rail metal1 metal2
}

# middle of a stripe
proc middle {name which {index 0}} {
    lassign [stripe $name $which $index] x y1 y2
    return [expr {($y1 + $y2) / 2}]
}

# a stripe taken up to a metal at height y
proc tap {name which y to {index 0}} {
    lassign [stripe $name $which $index] x
    stack $x $y metal1 $to
    return [list $x $y]
}

# res_high_po as straight pieces side by side, joined alternately at the top and the bottom
set piece_gap 0.21
proc chain {name w length count x y} {
    global piece_gap placed
    set names {0.35 0p35 1.41 1p41}
    set generator sky130_fd_pr__res_high_po_[dict get $names $w]
    set values [dict merge [sky130::${generator}_defaults] [list w $w l [expr {double($length) / $count}] guard 0]]
    set pitch [expr {$w + $piece_gap}]
    set heads {}
    for {set piece 1} {$piece <= $count} {incr piece} {
        set cell [generate ${name}_$piece $generator $values]
        place $cell [expr {$x + 0.1 + ($piece - 1) * $pitch}] $y 0
        set metal [lsort -real -index 1 [shapes [dict get $placed $cell rects metal1]]]
        lappend heads [list [local_rect $cell [lindex $metal 0]] [local_rect $cell [lindex $metal 1]]]
    }
    for {set piece 0} {$piece < $count - 1} {incr piece} {
        set end [expr {$piece % 2 ? 0 : 1}]
        lassign [lindex $heads $piece $end] x1 y1
        lassign [lindex $heads $piece+1 $end] a1 b1 x2 y2
        paint_box metal1 $x1 $y1 $x2 $y2
    }
    lassign [lindex $heads 0 0] x1 y1 x2 y2
    set first [list [expr {($x1 + $x2) / 2}] [expr {$y1 + 0.3}]]
    set end [expr {$count % 2 ? 1 : 0}]
    lassign [lindex $heads end $end] x1 y1 x2 y2
    set last [list [expr {($x1 + $x2) / 2}] [expr {$end ? $y2 - 0.3 : $y1 + 0.3}]]
    dict set placed $name [dict create ends [list $first $last]]
    return $name
}
proc chain_end {name index} {
    global placed
    return [lindex [dict get $placed $name ends] $index-1]
}

# a column of mim units with their top plates and their bottom plates joined;
# magic extracts the metal4 over a unit's top plate contact as wiring to its bottom plate,
# 3.7 fF a unit at full coverage, so the contact is a narrow stripe down the middle
# and every connection reaches the plate there
proc mim_column {name count} {
    set model sky130_fd_pr__cap_mim_m3_1
    generate $name $model [dict merge [sky130::${model}_defaults] \
        [list w 6 l 6 nx 1 ny $count tconnect 1 bconnect 1 ccov 10]]
}

# units of a mim column, from the bottom
proc plates {name} {
    global placed
    set units {}
    foreach unit [shapes [dict get $placed $name rects mimcap]] {
        lappend units [local_rect $name $unit]
    }
    return [lsort -real -index 1 $units]
}

# plate reached at height y in metal4 from x, or by a jog on the column beside the plates;
# the first link of each column carries the state's name
set linked {}
proc link_plate {mim side x y} {
    global linked
    set units [plates $mim]
    set best {}
    foreach unit $units {
        lassign $unit x1 y1 x2 y2
        set low [expr {$y1 + 0.5}]
        set high [expr {$y2 - 0.5}]
        set near [expr {$y < $low ? $low : ($y > $high ? $high : $y)}]
        if {$best eq {} || abs($near - $y) < abs($best - $y)} {
            set best $near
        }
    }
    lassign [lindex $units 0] x1 y1 x2 y2
    set inner [expr {$side < 0 ? $x2 - 3.0 : $x1 + 3.0}]
    if {![dict exists $linked $mim]} {
        dict set linked $mim [list [expr {$inner - $side * 0.5}] $best]
    }
    if {abs($best - $y) < 0.001} {
        wire metal4 [list $x $y $inner $y]
        return
    }
    set jog [expr {$side * 29.6}]
    wire metal4 [list $x $y $jog $y $jog $best $inner $best]
}

# a mosfet's stripe or gate taken up to metal4 and on to a state's plates
proc state_drain {name which y mim side} {
    lassign [tap $name $which $y metal4] x
    link_plate $mim $side $x $y
}
proc state_gate {name mim side} {
    lassign [gate $name metal4] x y
    link_plate $mim $side $x $y
}

set sides {-1 1}
set half {
    -1 {
        tx xmxb tx_tail xmtxb ty xmya ty_tail xmtya tzx xmzxa tzx_tail xmtzxa tzy xmzyb tzy_tail xmtzyb
        tzz xmzza tzz_tail xmtzza input xmg1 switch xms2 sign_load xrg1 sign_tail_a xmtg1 sign_tail_b xmtg3 output xma1
        load_x xmlx1 sense_x xmcx1 reference_x xmcx2 sense_tail_x xmtcx1 load_y xmly2 sense_y xmcy3 reference_y xmcy4 sense_tail_y xmtcy2
        load_z xmlz1 sense_z xmcz1 reference_z xmcz2 sense_tail_z xmtcz1 mim_x cx mim_y cyb mim_z cz
        x_net x y_net yb z_net z sign_net gxb output_net ia
    }
    1 {
        tx xmxa tx_tail xmtxa ty xmyb ty_tail xmtyb tzx xmzxb tzx_tail xmtzxb tzy xmzya tzy_tail xmtzya
        tzz xmzzb tzz_tail xmtzzb input xmg2 switch xms1 sign_load xrg2 sign_tail_a xmtg2 sign_tail_b xmtg4 output xma2
        load_x xmlx2 sense_x xmcx3 reference_x xmcx4 sense_tail_x xmtcx2 load_y xmly1 sense_y xmcy1 reference_y xmcy2 sense_tail_y xmtcy1
        load_z xmlz2 sense_z xmcz3 reference_z xmcz4 sense_tail_z xmtcz2 mim_x cxb mim_y cy mim_z czb
        x_net xb y_net y z_net zb sign_net gx output_net ib
    }
}
proc role {side key} {
    global half
    return [dict get $half $side $key]
}

# floorplan, from the bottom: reference, sign tails, z band, y band, x band
set row {
    reference 0 bias 16.4 sign_tails 30.4 z_common 43.1 tzz 56.4 sign 76.0 tzx 93.8 tzy 113.4
    ty 133.0 y_common 152.6 tx 165.9 x_common 185.5 top 198.8
}
proc row {name} {
    global row
    return [dict get $row $name]
}
set edge 41.2
set vss_trunk 39.4
set vdd_trunk 40.6
set vt_trunk -2.4
set vcm_trunk 2.4
set spine {x 27.2 y 28.4 z 26.0}

# devices
foreach {name kind w l} {
    xmr1 nfet 4 1 xmr2 nfet 4 1 xmr3 nfet 4 1 xmr4 nfet 4 1 xmr5 nfet 4 1
    xmp1 pfet 12 2 xmp2 pfet 12 2 xmp3 pfet 12 2 xmsu1 nfet 32 1 xmsu2 nfet 1 1 xmt nfet 8 4
    xmg1 nfet 2.8 0.35 xmg2 nfet 2.94 0.35 xms1 nfet 2 0.15 xms2 nfet 2 0.15 xmts nfet 4 4
    xmtg1 nfet 8 4 xmtg2 nfet 8 4 xmtg3 nfet 8 4 xmtg4 nfet 8 4 xma1 nfet 1 0.5 xma2 nfet 1 0.5
    xmdx pfet 4.2 2.6 xmdy pfet 4.2 2.6 xmdz pfet 3.08 2
} {
    fet $name $kind $w $l
}
foreach side $sides {
    foreach key {tx ty tzx tzy tzz} {
        fet [role $side $key] nfet 4 1
        fet [role $side ${key}_tail] nfet 8 4
    }
    # the z load in two fingers, to stay inside its row
    fet [role $side load_x] pfet 4.2 2.6
    fet [role $side load_y] pfet 4.2 2.6
    fet [role $side load_z] pfet 10 2 2
    foreach state {x y z} {
        fet [role $side sense_$state] nfet 1 0.5
        fet [role $side reference_$state] nfet 1 0.5
        fet [role $side sense_tail_$state] nfet 8 4
    }
    mim_column [role $side mim_x] 4
    mim_column [role $side mim_y] 4
    mim_column [role $side mim_z] 9
}
mim_column ccm 1

# mim columns, their bottom plates on the vss trunks
foreach side $sides {
    foreach {key y} {mim_x 167.0 mim_y 134.2 mim_z 63.4} {
        set mim [role $side $key]
        put $mim $side 30.68 $y [expr {$side < 0}]
        lassign [local_rect $mim [extent [dict get $placed $mim rects metal3]]] x1 y1 x2 y2
        set outer [expr {$side < 0 ? $x1 : $x2}]
        paint_box metal3 $outer $y1 [expr {$side * ($vss_trunk + 0.3)}] $y2
    }
}

# power trunks and rails
foreach side $sides {
    wire metal3 [list [expr {$side * $vss_trunk}] 0 [expr {$side * $vss_trunk}] [row top]] 0.6
    wire metal3 [list [expr {$side * $vdd_trunk}] 0 [expr {$side * $vdd_trunk}] [row top]] 0.6
}
proc rails {y {vdd 1}} {
    global vss_trunk vdd_trunk edge
    wire metal2 [list -$edge [expr {$y + 0.35}] $edge [expr {$y + 0.35}]] 0.45
    foreach side {-1 1} {
        stack [expr {$side * $vss_trunk}] [expr {$y + 0.35}] metal2 metal3
    }
    if {$vdd} {
        wire metal2 [list -$edge [expr {$y + 0.95}] $edge [expr {$y + 0.95}]] 0.45
        foreach side {-1 1} {
            stack [expr {$side * $vdd_trunk}] [expr {$y + 0.95}] metal2 metal3
        }
    }
}
foreach {name vdd} {reference 0 bias 1 sign_tails 0 z_common 1 tzz 0 sign 1 tzx 0 tzy 0 ty 0 y_common 1 tx 0 x_common 1} {
    rails [row $name] $vdd
}

# vt taps: the left half in metal3 straight to the trunk, the right half over the vcm trunk in metal4
proc vt_tap {name} {
    global vt_trunk
    set side [expr {[lindex [bounds $name] 0] < 0 ? -1 : 1}]
    lassign [gate $name [expr {$side < 0 ? "metal3" : "metal4"}]] x y
    if {$side < 0} {
        wire metal3 [list $x $y $vt_trunk $y]
    } else {
        wire metal4 [list $x $y $vt_trunk $y]
        stack $vt_trunk $y metal3 metal4
    }
}

# transconductor row: chain across the axis, tail and pair on either side, drains outward
proc transconductor {key y} {
    global sides
    set chain [string map {xmtx xrx xmty xry xmtzx xrzx xmtzy xrzy xmtzz xrzz} [string range [role -1 ${key}_tail] 0 end-1]]
    chain $chain 1.41 220 16 -12.955 [expr {$y + 1.0}]
    foreach side $sides {
        set pair [role $side $key]
        set tail [role $side ${key}_tail]
        put $tail $side 14.555 [expr {$y + 1.0}] [expr {$side > 0}]
        put $pair $side 21.615 [expr {$y + 4.0}] [expr {$side < 0}]
        set source [expr {$y + 5.74}]
        lassign [tap $pair s $source metal2] px
        lassign [tap $tail d $source metal2] tx
        lassign [chain_end $chain [expr {$side < 0 ? 1 : 2}]] cx cy
        stack $cx $cy metal1 metal2
        wire metal2 [list $px $source $cx $source $cx $cy]
        drop $tail [expr {$y + 0.35}] s
        drop $pair [expr {$y + 0.35}]
        vt_tap $tail
    }
}
foreach key {tx ty tzx tzy tzz} {
    transconductor $key [row $key]
}

# common-mode rows: load, sense pair and its tail on either side, the diode load on the axis
proc down {x y track} {
    wire metal2 [list $x $y $x $track]
}
proc common_mode_row {state y} {
    global sides vcm_trunk
    set bottom [expr {$y + 2.9}]
    set diode_track [expr {$y + 1.55}]
    set sense_track [expr {$y + 2.15}]
    set diode [dict get {x xmdx y xmdy z xmdz} $state]
    place $diode [expr {-[lindex [size $diode] 0] / 2}] $bottom 0
    drop $diode [expr {$y + 0.95}] s
    lassign [tap $diode d [middle $diode d] metal2] dx dy
    down $dx $dy $diode_track
    lassign [gate $diode] gx gy
    down $gx $gy $diode_track
    set span {}
    foreach side $sides {
        set load [role $side load_$state]
        set sense [role $side sense_$state]
        set reference [role $side reference_$state]
        set tail [role $side sense_tail_$state]
        set mim [role $side mim_$state]
        put $load $side 21.615 $bottom [expr {$side < 0}]
        put $sense $side 14.595 $bottom [expr {$side < 0}]
        put $tail $side 7.635 $bottom [expr {$side > 0}]
        put $reference $side 4.175 $bottom [expr {$side > 0}]

        drop $load [expr {$y + 0.95}] s
        state_drain $load d [middle $load d] $mim $side
        lassign [gate $load] gx gy
        down $gx $gy $diode_track
        lappend span $gx

        drop $sense [expr {$y + 0.95}] d 0
        drop $sense [expr {$y + 0.35}]
        state_gate $sense $mim $side
        lassign [tap $sense s [middle $sense s] metal2] sx sy
        down $sx $sy $sense_track

        drop $tail [expr {$y + 0.35}] s
        vt_tap $tail
        lassign [tap $tail d [middle $tail d] metal2] tx ty
        down $tx $ty $sense_track

        drop $reference [expr {$y + 0.35}]
        lassign [tap $reference s [middle $reference s] metal2] rx ry
        down $rx $ry $sense_track
        wire metal2 [list $sx $sense_track $rx $sense_track]
        lassign [tap $reference d [middle $reference d] metal2] rx ry
        down $rx $ry $diode_track
        lassign [gate $reference metal4] vx vy
        wire metal4 [list $vx $vy $vcm_trunk $vy]
    }
    stack $vcm_trunk $vy metal3 metal4
    wire metal2 [list {*}[lrange $span 0 0] $diode_track {*}[lrange $span 1 1] $diode_track]
    name_net ${state}d metal2 0 $diode_track
}
foreach state {x y z} {
    common_mode_row $state [row ${state}_common]
}

# output pair beside x, its drains straight up to the block's top edge
set top [row top]
set ima_track [expr {$top + 0.8}]
foreach side $sides {
    set pair [role $side output]
    set y [expr {[row x_common] + 2.9}]
    put $pair $side 18.055 $y [expr {$side < 0}]
    drop $pair [expr {[row x_common] + 0.35}]
    state_gate $pair [role $side mim_x] $side
    lassign [tap $pair d [middle $pair d] metal2] dx dy
    wire metal2 [list $dx $dy $dx [expr {$top + 1.5}]]
    name_net [role $side output_net] metal2 $dx [expr {$top + 1.3}]
    lassign [tap $pair s [middle $pair s] metal2] sx sy
    wire metal2 [list $sx $sy $sx $ima_track]
    stack $sx $ima_track metal2 metal3
    lappend ima $sx
}
wire metal3 [list [lindex $ima 0] $ima_track [lindex $ima 1] $ima_track]
name_net ima metal3 0 $ima_track

# sign stage: input pair, loads and switch pair beside z, tails in a row of their own below the z band
set y [row sign]
set bottom [expr {$y + 2.9}]
place xmts -2.98 $bottom 1
drop xmts [expr {$y + 0.35}] s
vt_tap xmts
lassign [tap xmts d [middle xmts d] metal2] tx ty
down $tx $ty [expr {$y + 2.15}]
set sg_column 22.0
foreach side $sides {
    set input [role $side input]
    set switch [role $side switch]
    set load [role $side sign_load]
    put $input $side 22.265 $bottom [expr {$side < 0}]
    put $switch $side 12.565 $bottom [expr {$side < 0}]
    chain $load 0.35 100 10 [expr {$side < 0 ? -21.265 : 15.675}] $bottom
    set track [expr {$y + 1.55}]
    drop $input [expr {$y + 0.35}]
    drop $switch [expr {$y + 0.35}]
    lassign [tap $input d [middle $input d] metal2] dx dy
    down $dx $dy $track
    lassign [chain_end $load [expr {$side < 0 ? 2 : 1}]] lx ly
    stack $lx $ly metal1 metal2
    down $lx $ly $track
    chain_drop $load [expr {$side < 0 ? 1 : 2}] [expr {$y + 0.95}]
    lassign [gate $switch] gx gy
    down $gx $gy $track
    wire metal2 [list $dx $track $gx $track]
    name_net [role $side sign_net] metal2 [expr {($dx + $gx) / 2}] $track

    # the switch's stripes are too close for vias side by side
    lassign [stripe $switch d] -> y1 y2
    state_drain $switch d [expr {$y2 - 0.4}] [role $side mim_z] $side
    lassign [stripe $switch s] -> y1 y2
    lassign [tap $switch s [expr {$y1 + 0.4}] metal2] sx sy
    down $sx $sy [expr {$y + 2.15}]
    lappend ss $sx

    # input pair sources down to the tail row
    lassign [tap $input s [middle $input s] metal3] sx sy
    wire metal3 [list $sx $sy [expr {$side * $sg_column}] $sy [expr {$side * $sg_column}] [expr {[row sign_tails] + 1.55}]]
    stack [expr {$side * $sg_column}] [expr {[row sign_tails] + 1.55}] metal2 metal3
}
wire metal2 [list [lindex $ss 0] [expr {$y + 2.15}] [lindex $ss 1] [expr {$y + 2.15}]]
name_net ss metal2 0 [expr {$y + 2.15}]

set y [row sign_tails]
set bottom [expr {$y + 2.3}]
foreach side $sides {
    foreach key {sign_tail_a sign_tail_b} inner {14.555 7.595} {
        set tail [role $side $key]
        put $tail $side $inner $bottom [expr {$side > 0}]
        drop $tail [expr {$y + 0.35}] s
        vt_tap $tail
        lassign [tap $tail d [middle $tail d] metal2] tx ty
        down $tx $ty [expr {$y + 1.55}]
    }
}
wire metal2 [list -$sg_column [expr {$y + 1.55}] $sg_column [expr {$y + 1.55}]]
name_net sg metal2 0 [expr {$y + 1.55}]

# transconductor drains and gates
foreach side $sides {
    set mim_x [role $side mim_x]
    set mim_y [role $side mim_y]
    set mim_z [role $side mim_z]
    state_drain [role $side tx] d [expr {[row tx] + 5.74}] $mim_x $side
    state_drain [role $side ty] d [expr {[row ty] + 5.74}] $mim_y $side
    foreach key {tzx tzz} {
        state_drain [role $side $key] d [expr {[row $key] + 5.74}] $mim_z $side
    }
    state_gate [role $side tzz] $mim_z $side

    # y into x, up the y spine
    set column [expr {$side * [dict get $spine y]}]
    lassign [gate [role $side tx] metal3] gx gy
    set start 163.0
    link_plate $mim_y $side $column $start
    stack $column $start metal3 metal4
    wire metal3 [list $column $start $column $gy $gx $gy]

    # z into y
    set column [expr {$side * [dict get $spine z]}]
    lassign [gate [role $side ty] metal3] gx gy
    set start 126.0
    link_plate $mim_z $side $column $start
    stack $column $start metal3 metal4
    wire metal3 [list $column $start $column $gy $gx $gy]

    # x into z and into the sign stage, down its spine
    set column [expr {$side * [dict get $spine x]}]
    lassign [gate [role $side tzx] metal3] gx gy
    lassign [gate [role $side input] metal3] sx sy
    set start 168.6
    link_plate $mim_x $side $column $start
    stack $column $start metal3 metal4
    wire metal3 [list $column $start $column $sy $sx $sy]
    wire metal3 [list $column $gy $gx $gy]
}

# y into z: the pairs sit by their gates' half, so their drains cross the axis to the z plates;
# the two crossings are 2.5 um apart, and the lower one joins the spine of zb on its own side
foreach side $sides level {128.5 126.0} height {6.54 4.94} {
    set pair [role [expr {-$side}] tzy]
    lassign [tap $pair d [expr {[row tzy] + $height}] metal3] dx dy
    wire metal3 [list $dx $dy $dx $level]
    stack $dx $level metal3 metal4
    link_plate [role $side mim_z] $side $dx $level

    # gates from the y plates of their own half
    set column [expr {$side * [dict get $spine y]}]
    lassign [gate [role $side tzy] metal4] gx gy
    set start 136.0
    link_plate [role $side mim_y] $side $column $start
    stack $column $start metal3 metal4
    wire metal3 [list $column $start $column $gy]
    stack $column $gy metal3 metal4
    wire metal4 [list $column $gy $gx $gy]
}

# reference row: beta multiplier pair, its resistor, start-up; tracks above it
set y [row reference]
set bottom [expr {$y + 1.0}]
set tracks {ich 12.8 sb 13.6 vn 14.4 vp 15.2}
proc track {net} {
    global tracks
    return [dict get $tracks $net]
}
set left -38.5
foreach name {xmr1 xmr2 xmr3 xmr4 xmr5} {
    place $name $left $bottom 0
    set left [expr {$left + [lindex [size $name] 0] + 1.0}]
    drop $name [expr {$y + 0.35}] [expr {$name eq "xmr1" ? "s" : ""}]
    lassign [gate $name] gx gy
    wire metal2 [list $gx $gy $gx [track vn]]
    stack $gx [track vn] metal2 metal3
    lappend spans(vn) $gx
    lassign [tap $name d [middle $name d] metal2] dx dy
    set net [expr {$name eq "xmr1" ? "vn" : "vp"}]
    wire metal2 [list $dx $dy $dx [track $net]]
    stack $dx [track $net] metal2 metal3
    lappend spans($net) $dx
    if {$name ne "xmr1"} {
        lassign [tap $name s [middle $name s] metal2] sx sy
        wire metal2 [list $sx $sy $sx [track sb]]
        stack $sx [track sb] metal2 metal3
        lappend spans(sb) $sx
    }
}
chain xrb 1.41 55 8 -18.1 $bottom
lassign [chain_end xrb 1] rx ry
stack $rx $ry metal1 metal2
wire metal2 [list $rx $ry $rx [track sb]]
stack $rx [track sb] metal2 metal3
lappend spans(sb) $rx
chain_drop xrb 2 [expr {$y + 0.35}]

place xmsu1 -3.55 $bottom 0
drop xmsu1 [expr {$y + 0.35}] s
foreach stripe [stripes xmsu1 d] {
    lassign $stripe dx y1 y2
    stack $dx [expr {($y1 + $y2) / 2}] metal1 metal2
    wire metal2 [list $dx [expr {($y1 + $y2) / 2}] $dx [track ich]]
    stack $dx [track ich] metal2 metal3
    lappend spans(ich) $dx
}
lassign [gate xmsu1] gx gy
wire metal2 [list $gx $gy $gx [track vn]]
stack $gx [track vn] metal2 metal3
lappend spans(vn) $gx
place xmsu2 4.88 $bottom 0
drop xmsu2 [expr {$y + 0.35}] s
lassign [gate xmsu2] gx gy
wire metal2 [list $gx $gy $gx [track ich]]
stack $gx [track ich] metal2 metal3
lappend spans(ich) $gx
lassign [tap xmsu2 d [middle xmsu2 d] metal2] dx dy
wire metal2 [list $dx $dy $dx [track vp]]
stack $dx [track vp] metal2 metal3
lappend spans(vp) $dx

# bias row: mirror pfets, the tail master, the vcm divider and its capacitor
set y [row bias]
set bottom [expr {$y + 2.2}]
place xmt -8.79 $bottom 0
drop xmt [expr {$y + 0.35}] s
vt_tap xmt
set left -32.34
foreach name {xmp1 xmp2 xmp3} {
    place $name $left $bottom 0
    set left [expr {$left + [lindex [size $name] 0] + 1.6}]
    drop $name [expr {$y + 0.95}] s
}
lassign [gate xmp1 metal3] vx vy
lassign [gate xmp2 metal3] x2
lassign [gate xmp3 metal3] x3
lassign [tap xmp1 d [middle xmp1 d] metal3] dx dy
wire metal3 [list $dx $dy $dx $vy $x3 $vy]
wire metal3 [list $vx [track vp] $vx $vy]
lappend spans(vp) $vx
set level [expr {$bottom + 4.0}]
lassign [tap xmp2 d $level metal4] nx
wire metal4 [list $nx $level $nx [track vn]]
stack $nx [track vn] metal3 metal4
lappend spans(vn) $nx
lassign [tap xmp3 d $level metal2] px
lassign [tap xmt d $level metal2] tx
lassign [gate xmt] gx gy
wire metal2 [list $px $level $gx $level $gx $gy]

place ccm 4.2 $bottom 0
foreach unit [plates ccm] {
    lassign $unit x1 y1 x2 y2
    set level [expr {($y1 + $y2) / 2}]
    wire metal4 [list [expr {$x1 + 3.0}] $level $vcm_trunk $level]
    stack $vcm_trunk $level metal3 metal4
    lassign [local_rect ccm [extent [dict get $placed ccm rects metal3]]] mx1 my1 mx2 my2
    wire metal3 [list [expr {$mx2 - 0.5}] $my1 [expr {$mx2 - 0.5}] [expr {$y + 0.35}]]
    stack [expr {$mx2 - 0.5}] [expr {$y + 0.35}] metal2 metal3
}
set vcm_low [expr {$y + 1.55}]
chain xrcm1 0.35 84 12 13.66 $bottom
chain xrcm2 0.35 156 24 21.96 $bottom
chain_drop xrcm1 2 [expr {$y + 0.95}]
chain_drop xrcm2 2 [expr {$y + 0.35}]
foreach name {xrcm1 xrcm2} {
    lassign [chain_end $name 1] cx cy
    stack $cx $cy metal1 metal2
    down $cx $cy $vcm_low
    lappend spans(vcm) $cx
}
wire metal2 [list $vcm_trunk $vcm_low [lindex $spans(vcm) end] $vcm_low]
stack $vcm_trunk $vcm_low metal2 metal3

foreach net {ich sb vn vp} {
    set xs [lsort -real $spans($net)]
    wire metal3 [list [lindex $xs 0] [track $net] [lindex $xs end] [track $net]]
}
name_net ich metal3 [lindex [lsort -real $spans(ich)] 0] [track ich]

# bias trunks from the bias row to the x band
set high [expr {[row x_common] + 13.0}]
wire metal3 [list $vt_trunk [expr {[row bias] + 2.2}] $vt_trunk $high]
wire metal3 [list $vcm_trunk $vcm_low $vcm_trunk $high]
name_net vt metal3 $vt_trunk [expr {[row tzx] + 5.0}]
name_net vcm metal3 $vcm_trunk [expr {[row tzx] + 5.0}]

# state names on their plates
foreach side $sides {
    foreach state {x y z} {
        lassign [dict get $linked [role $side mim_$state]] x y
        name_net [role $side ${state}_net] metal4 $x $y
    }
}

# ports
set index 0
foreach {port layer x y} [list \
    VDD metal3 -$vdd_trunk 5.0 VSS metal3 -$vss_trunk 5.0 ich metal3 [lindex [lsort -real $spans(ich)] 0] [track ich] \
    ima metal3 0 $ima_track ia metal2 [lindex $ima 0] [expr {$top + 1.3}] ib metal2 [lindex $ima 1] [expr {$top + 1.3}]] {
    if {$port in {ia ib}} {
        continue
    }
    name_net $port $layer $x $y
    port make [incr index]
}
foreach port {ia ib} {
    select top cell
    findlabel $port
    port make [incr index]
}

select top cell
drc check
drc catchup
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "chaos: [expr {($bx2 - $bx1) / 200.0}] x [expr {($by2 - $by1) / 200.0}] um, drc errors [drc list count total]"
save $block
gds write $block.gds
quit -noprompt
