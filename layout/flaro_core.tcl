# share bank: units of each group per arm, in fill order, and steering switch widths by bit
set share_groups {top2 172 shr 71 unit3 8 unit2 4 unit1 2 unit0 1}
set steer_width {0.42 0.84 1.68 3.36}
set trim_inverter_width 0.42
set share_per_row 16

# discharge capacitor: units per arm and their side; the four units match 255 share units
set cd_units 4
set cd_size 15.69

# discharge resistor: eight res_high_po segments of sixteen strips and one res_generic_po section
set rd_segments 8
set rd_strips 16
set rd_strip_length 46.64
set rd_fine_strips 4
set rd_fine_length 25.0

set unit_size 1.83
set unit_space 0.84
set device_gap 2.3
set track_pitch 0.85
set trunk_pitch 1.0

drc off
units microns
snap internal
set out [pwd]

proc q {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

# a contact with its metal pads, centred on x y
proc via {kind x y} {
    switch $kind {
        mcon {set cut 0.17; set pads {m1 0.29}}
        v1 {set cut 0.26; set pads {m1 0.38 m2 0.38}}
        v2 {set cut 0.28; set pads {m2 0.4 m3 0.5}}
        v3 {set cut 0.32; set pads {m3 0.5 m4 0.5}}
    }
    foreach {layer size} $pads {
        rect $layer [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
    }
    set name [dict get {mcon mcon v1 via1 v2 via2 v3 via3} $kind]
    rect $name [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
}

# vertical wire of a layer from y1 to y2
proc vwire {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hwire {layer y x1 x2 {width 0.23}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

# place a cell with its lower left corner at x y; the generator's cells are
# placed by their fixed bounding box, not by their extent
proc place {def name x y {orient 0}} {
    box [q $x] [q $y] [q $x] [q $y]
    getcell $def $orient
    identify $name
    select clear
}

proc bbox {def} {
    load $def
    select top cell
    set b [box values]
    select clear
    return $b
}

# device geometry of the kit's generator, nf = 1, guard ring on
proc device_def {type w l} {
    global device_defs
    set key $type/$w/$l
    if {![info exists device_defs($key)]} {
        set edit [cellname list self]
        cellname create scratch_$type
        load scratch_$type
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 d w $w l $l nf 1 guard 1
        set def [instance list celldef d]
        load $def
        set device_defs($key) [list $def [property FIXED_BBOX]]
        load $edit
    }
    return $device_defs($key)
}

proc device_size {type w l} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set ring_x [expr {$l / 2 + 0.8}]
    set ring_y [expr {$w / 2 + ($type eq "nfet" ? 0.87 : 0.915)}]
    return [list [expr {2 * $ring_x}] [expr {2 * $ring_y}]]
}

# place one transistor centred on x y and bring its terminals out to pins;
# side down puts the gate and body pins below the device, up above it
proc device {name type w l nets x y side stack {dry 0}} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    lassign $nets drain gate source body
    lassign [device_size $type $w $l] width height
    set ring_x [expr {$width / 2}]
    set ring_y [expr {$height / 2}]
    set s [expr {$side eq "down" ? -1 : 1}]
    set strip [expr {$l / 2 + 0.145}]
    set gate_y [expr {$y + $s * ($w / 2 + ($type eq "nfet" ? 0.275 : 0.32))}]
    set ring_side [expr {$y + $s * ($ring_y - 0.085)}]
    set gate_pin [expr {$y + $s * ($ring_y + 0.5)}]
    set body_pin [expr {$y + $s * ($ring_y + 1.3)}]
    set xs [expr {$x - $ring_x - 0.7}]
    set xd [expr {$x + $ring_x + 0.7}]
    set xb [expr {$x + 0.75}]
    set pins [list [list $source $xs $y] [list $drain $xd $y] [list $gate $x $gate_pin] [list $body $xb $body_pin]]
    if {$dry} {return $pins}

    lassign [device_def $type $w $l] def fixed
    place $def $name [expr {$x + [lindex $fixed 0]}] [expr {$y + [lindex $fixed 1]}]

    # source and drain out to the sides
    hwire m1 $y $xs [expr {$x - $strip}]
    hwire m1 $y [expr {$x + $strip}] $xd

    # gate from its pad, body from a contact on the guard ring; both gate pads are widened
    # because the generator's pads alone are under the metal1 minimum area
    foreach t {-1 1} {
        set edge [expr {$y + $t * ($w / 2 + ($type eq "nfet" ? 0.16 : 0.205))}]
        rect m1 [expr {$x - 0.145}] $edge [expr {$x + 0.145}] [expr {$edge + $t * 0.36}]
    }
    vwire m1 $x $gate_y $gate_pin 0.23
    via mcon $xb $ring_side
    vwire m1 $xb $ring_side $body_pin 0.23

    foreach pin $pins {
        lassign $pin net px py
        via v1 $px $py
        if {$stack} {
            via v2 $px $py
            via v3 $px $py
        }
    }
    return $pins
}

# leakage amplifier capacitor drawn in a row, pins below it
proc mim_item {size top plate x0 y0} {
    set size [expr {double($size)}]
    set cx [expr {$x0 + 1.0}]
    set cy [expr {$y0 + 2.5}]
    rect m3 [expr {$cx - 0.6}] [expr {$cy - 0.6}] [expr {$cx + $size + 0.6}] [expr {$cy + $size + 0.6}]
    rect mimcap $cx $cy [expr {$cx + $size}] [expr {$cy + $size}]
    set mid [expr {$cy + $size / 2}]
    rect m4 [expr {$cx + 0.45}] [expr {$mid - 0.25}] [expr {$cx + $size + 2.2}] [expr {$mid + 0.25}]
    rect mimcc [expr {$cx + 0.5}] [expr {$mid - 0.16}] [expr {$cx + $size - 0.5}] [expr {$mid + 0.16}]
    set xt [expr {$cx + $size + 2.2}]
    via v3 $xt $mid
    via v2 $xt $mid
    vwire m2 $xt [expr {$y0 + 0.3}] $mid
    set xp [expr {$cx + 0.5}]
    via v2 $xp [expr {$cy - 0.35}]
    vwire m2 $xp [expr {$y0 + 0.3}] [expr {$cy - 0.35}]
    return [list [list $plate $xp [expr {$y0 + 0.3}]] [list $top $xt [expr {$y0 + 0.3}]]]
}

proc item_width {item} {
    global device_gap block_size
    switch [lindex $item 0] {
        dev {
            lassign $item kind name type w l
            return [expr {[lindex [device_size $type $w $l] 0] + $device_gap}]
        }
        block {
            return [expr {[lindex $block_size([lindex $item 2]) 0] + $device_gap}]
        }
        mim {
            return [expr {[lindex $item 2] + 3.6 + $device_gap}]
        }
    }
}

proc row_width {items} {
    set width 0
    foreach item $items {set width [expr {$width + [item_width $item]}]}
    return $width
}

proc item_height {item} {
    global block_size
    switch [lindex $item 0] {
        dev {
            lassign $item kind name type w l
            return [expr {[lindex [device_size $type $w $l] 1] + 1.6}]
        }
        block {return [lindex $block_size([lindex $item 2]) 1]}
        mim {return [expr {[lindex $item 2] + 4.0}]}
    }
}

# a row of items from x0; side down: lower edge at y, pins below the items;
# side up: upper edge at y, pins above the items and stacked to metal4
proc row {items x0 y side {dry 0}} {
    global device_gap block_size block_pins
    set pins {}
    set x $x0
    foreach item $items {
        set width [item_width $item]
        set inner [expr {$width - $device_gap}]
        switch [lindex $item 0] {
            dev {
                lassign $item kind name type w l nets
                set height [lindex [device_size $type $w $l] 1]
                set yc [expr {$side eq "down" ? $y + $height / 2 + 1.6 : $y - $height / 2 - 1.6}]
                set p [device $name $type $w $l $nets [expr {$x + $device_gap / 2 + $inner / 2}] $yc $side [expr {$side eq "up"}] $dry]
            }
            block {
                lassign $item kind name def nets
                lassign $block_size($def) bw bh
                set bx [expr {$x + $device_gap / 2}]
                set p {}
                if {$side eq "down"} {
                    if {!$dry} {place $def $name $bx $y}
                    foreach pin $block_pins($def) net $nets {
                        lappend p [list $net [expr {$bx + [lindex $pin 1]}] $y]
                    }
                } else {
                    if {!$dry} {place $def $name $bx [expr {$y - $bh}] v}
                    foreach pin $block_pins($def) net $nets {
                        set px [expr {$bx + [lindex $pin 1]}]
                        if {!$dry} {
                            via v2 $px $y
                            via v3 $px $y
                        }
                        lappend p [list $net $px $y]
                    }
                }
            }
            mim {
                lassign $item kind name size top plate
                set x1 [expr {$x + $device_gap / 2}]
                if {$dry} {
                    set p [list [list $plate [expr {$x1 + 1.5}] $y] [list $top [expr {$x1 + $size + 3.2}] $y]]
                } else {
                    set p [mim_item $size $top $plate $x1 $y]
                }
            }
        }
        foreach pin $p {lappend pins [concat $pin [expr {$side eq "down" ? "m2" : "m4"}]]}
        set x [expr {$x + $width}]
    }
    return $pins
}

proc row_height {items} {
    set height 0
    foreach item $items {set height [expr {max($height, [item_height $item])}]}
    return $height
}

# left-edge assignment of metal3 tracks; pins and taps are {net x ...}
proc assign_tracks {pins taps} {
    set span [dict create]
    foreach pin [concat $pins $taps] {
        lassign $pin net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set order [lsort -real -index 1 [lmap {net s} $span {list $net [lindex $s 0] [lindex $s 1]}]]
    set ends {}
    set tracks [dict create]
    foreach entry $order {
        lassign $entry net a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $a - 1.2} {incr k}
        if {$k == [llength $ends]} {lappend ends $b} else {lset ends $k $b}
        dict set tracks $net [list $k $a $b]
    }
    return [list $tracks [llength $ends]]
}

# tracks on metal3 between a row above (metal2 stubs) and a row below (metal4 stubs);
# taps are trunks on metal2 that reach a track at their x; returns net -> track y
proc channel {pins taps assignment ytop} {
    global track_pitch
    lassign $assignment tracks count
    set ys [dict create]
    dict for {net entry} $tracks {
        lassign $entry k a b
        set ty [expr {$ytop - 0.5 - $k * $track_pitch}]
        dict set ys $net $ty
        hwire m3 $ty [expr {$a - 0.25}] [expr {$b + 0.25}] 0.5
    }
    foreach pin $pins {
        lassign $pin net x y layer
        set ty [dict get $ys $net]
        if {$layer eq "m2"} {
            vwire m2 $x $ty $y 0.2
            via v2 $x $ty
        } else {
            vwire m4 $x $y $ty 0.3
            via v3 $x $ty
        }
    }
    foreach tap $taps {
        lassign $tap net x
        via v2 $x [dict get $ys $net]
    }
    return $ys
}

proc channel_height {assignment} {
    global track_pitch
    return [expr {([lindex $assignment 1] - 1) * $track_pitch + 1.0}]
}

# rows around a channel: the lower row's upper edge at y; returns the channel's tracks and the top
proc stack {top bottom x_top x_bottom y taps} {
    global stack_top
    set bottom_pins [row $bottom $x_bottom $y up]
    set top_dry [row $top $x_top 0 down 1]
    set assignment [assign_tracks [concat $top_dry $bottom_pins] $taps]
    set ybottom [expr {$y + 0.4}]
    set ytop [expr {$ybottom + [channel_height $assignment]}]
    set top_pins [row $top $x_top [expr {$ytop + 0.4}] down]
    set ys [channel [concat $top_pins $bottom_pins] $taps $assignment $ytop]
    set stack_top [expr {$ytop + 0.4 + [row_height $top]}]
    return $ys
}

# a subcell: top row, channel, bottom row, and its ports on metal2 at its lower edge
proc block {def top bottom ports} {
    global block_size block_pins
    cellname create $def
    load $def
    set width [expr {max([row_width $top], [row_width $bottom])}]
    set xp [expr {$width + 0.3}]
    set taps {}
    foreach port $ports {
        lappend taps [list $port $xp]
        set xp [expr {$xp + 0.9}]
    }
    set ylow [expr {-[row_height $bottom] - 0.5}]
    set ys [stack $top $bottom 0 0 0 $taps]
    set block_pins($def) {}
    set index 1
    foreach tap $taps {
        lassign $tap port x
        vwire m2 $x $ylow [dict get $ys $port]
        box [q [expr {$x - 0.1}]] [q $ylow] [q [expr {$x + 0.1}]] [q [expr {$ylow + 0.4}]]
        label $port s m2
        port make $index
        incr index
        lappend block_pins($def) [list $port $x $ylow]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set block_size($def) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    set block_pins($def) [lmap pin $block_pins($def) {list [lindex $pin 0] [expr {[lindex $pin 1] - $x1}] [expr {[lindex $pin 2] - $y1}]}]
}

# T-switches and the leakage amplifier
block flaro_tsw_n {
    {dev m1 nfet 0.42 0.5 {a on mid vss}}
    {dev m2 nfet 0.42 0.5 {mid on b vss}}
} {
    {dev m3 nfet 0.42 0.15 {mid onb vlk vss}}
    {dev m4 pfet 0.42 0.15 {mid on vlk vdd}}
} {vdd vss a b on onb vlk}

block flaro_tsw_p {
    {dev m1 pfet 1 0.5 {a onb mid vdd}}
    {dev m2 pfet 1 0.5 {mid onb b vdd}}
} {
    {dev m3 nfet 0.42 0.15 {mid onb vlk vss}}
    {dev m4 pfet 0.42 0.15 {mid on vlk vdd}}
} {vdd vss a b on onb vlk}

block flaro_leakamp {
    {mim c1 7 out vss}
    {dev m1 pfet 2 4 {t1 pbias vdd vdd}}
    {dev m2 pfet 2 4 {t2 pbias t1 vdd}}
    {dev m3 pfet 2 4 {t3 pbias t2 vdd}}
    {dev m4 pfet 2 4 {tail pbias t3 vdd}}
} {
    {dev m5 pfet 4 1 {n1 in tail tail}}
    {dev m6 pfet 4 1 {out fb tail tail}}
    {dev m7 nfet 1 2 {n1 n1 vss vss}}
    {dev m8 nfet 1 2 {out n1 vss vss}}
} {vdd vss in fb pbias out}

foreach cell {flaro_tsw_n flaro_tsw_p flaro_leakamp} {
    load $cell
    gds write $out/$cell.gds
}
