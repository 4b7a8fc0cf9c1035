# share bank: units of the fixed groups per arm in fill order, units of each trim group, and the
# bottom-plate NOR of each trim group (two series PMOS, two parallel NMOS)
set share_groups {shr 56 top2 133}
set trim_units {1 2 4 8}
# the top pin stands off the 8-unit group, and the 1-unit group's plate reaches further under the
# top strip, so that each group's wiring to the top strip is in proportion to its units
set trim_pin_gap 6.0
set trim_plate_extra {0.5 0 0 0}
set nor_p_width 0.84
set nor_n_width 0.42
set nor_length 0.15
set share_per_row 16
# each group starts a row of its own, so that every group leaves the array on its own arm's side only
set share_own_rows 1

# discharge capacitor: units per arm and their side length; four units hold the capacitance of 255 share units
set cd_units 4
set cd_size 15.69

# arms of the units along a row, for even and odd rows
set share_patterns {{a b b a} {b a a b}}
set cd_patterns {{a b b a} {b a a b}}

# discharge resistor: 28 res_high_po segments of eight strips per arm and one res_generic_po section,
# in four rows of 14; the fixed part, then the coarse parts of 8, 4, 2 and 1 segments toward rb.
# The thirteen fixed segments are as long as fourteen coarse ones; the generator's strip length
# is 0.41 um longer than the strip that extraction reports.
set rd_columns 14
set rd_strips 8
set rd_strip_length 35.01
set rd_coarse_length 32.54
set rd_fine_strips 4
set rd_fine_length 25.0
# arm a's segments in chain order as {row column}, rows from the bottom; arm b takes the mirror image.
# The fixed part runs left to right through the upper pair of rows, the coarse parts right to left
# through the lower pair, so that each step joins neighbouring columns, and each coarse part of arm b
# lies opposite its partner in arm a.
set rd_fixed_slots {{2 0} {3 1} {3 2} {2 3} {2 4} {3 5} {3 6} {2 7} {2 8} {3 9} {3 10} {2 11} {2 12}}
set rd_coarse_slots {
    {{3 13} {1 13} {0 12} {0 11} {1 10} {1 9} {0 8} {0 7}}
    {{1 6} {1 5} {0 4} {0 3}}
    {{1 2} {1 1}}
    {{0 0}}
}
# the implant around each resistor is drawn per cell, so neighbours keep clear of each other's
set rd_gap 1.8

set unit_size 1.83
set unit_space 0.84
# charge-sharing array: rows this far apart, each arm's buses in the gaps, clear of the top plates
set share_row_space 2.2
set bus_clear 0.5
set bus_width 0.33
set device_gap 2.3
set track_pitch 0.85
set trunk_pitch 0.6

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
proc device {name type w l nets x y side stack {dry 0} {mirror 0}} {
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
    set m [expr {$mirror ? -1 : 1}]
    set xs [expr {$x - $m * ($ring_x + 0.7)}]
    set xd [expr {$x + $m * ($ring_x + 0.7)}]
    set xb [expr {$x + $m * 0.75}]
    set pins [list [list $source $xs $y] [list $drain $xd $y] [list $gate $x $gate_pin] [list $body $xb $body_pin]]
    if {$dry} {return $pins}

    lassign [device_def $type $w $l] def fixed
    place $def $name [expr {$x + [lindex $fixed 0]}] [expr {$y + [lindex $fixed 1]}]

    # source and drain out to the sides
    hwire m1 $y $xs [expr {$x - $m * $strip}]
    hwire m1 $y [expr {$x + $m * $strip}] $xd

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

# units of one MIM group side by side on one bottom plate, their top contacts on one metal4 strip;
# drawn in a row, pins below it. A chained group carries its strip on to the next item's and has no
# top pin, so that groups with one top net share one pin and no channel track runs beside their plates.
proc mim_span {size count} {
    global unit_space
    return [expr {$count * double($size) + ($count - 1) * $unit_space}]
}

proc mim_item {size count top plate x0 y0 {chain 0} {pin_gap 0} {plate_extra 0}} {
    global unit_space device_gap
    set size [expr {double($size)}]
    set span [mim_span $size $count]
    set cx [expr {$x0 + 1.0}]
    set cy [expr {$y0 + 2.5}]
    rect m3 [expr {$cx - 0.6}] [expr {$cy - 0.6}] [expr {$cx + $span + 0.6 + $plate_extra}] [expr {$cy + $size + 0.6}]
    set mid [expr {$cy + $size / 2}]
    for {set k 0} {$k < $count} {incr k} {
        set ux [expr {$cx + $k * ($size + $unit_space)}]
        rect mimcap $ux $cy [expr {$ux + $size}] [expr {$cy + $size}]
        rect mimcc [expr {$ux + 0.5}] [expr {$mid - 0.16}] [expr {$ux + $size - 0.5}] [expr {$mid + 0.16}]
    }
    set xp [expr {$cx + 0.5}]
    via v2 $xp [expr {$cy - 0.35}]
    vwire m2 $xp [expr {$y0 + 0.3}] [expr {$cy - 0.35}]
    set xt [expr {$cx + $span + 2.2 + $pin_gap}]
    if {$chain} {
        rect m4 [expr {$cx + 0.45}] [expr {$mid - 0.25}] [expr {$cx + $span + 3.6 + $device_gap + 0.45}] [expr {$mid + 0.25}]
        return [list [list $plate $xp [expr {$y0 + 0.3}]]]
    }
    rect m4 [expr {$cx + 0.45}] [expr {$mid - 0.25}] $xt [expr {$mid + 0.25}]
    via v3 $xt $mid
    via v2 $xt $mid
    vwire m2 $xt [expr {$y0 + 0.3}] $mid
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
            lassign $item kind name size top plate count chain pin_gap plate_extra
            if {$pin_gap eq ""} {set pin_gap 0}
            return [expr {[mim_span $size [expr {$count eq "" ? 1 : $count}]] + 3.6 + $pin_gap + $device_gap}]
        }
        space {
            return [lindex $item 1]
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
        space {return 0}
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
                lassign $item kind name type w l nets mirror
                set height [lindex [device_size $type $w $l] 1]
                set yc [expr {$side eq "down" ? $y + $height / 2 + 1.6 : $y - $height / 2 - 1.6}]
                set p [device $name $type $w $l $nets [expr {$x + $device_gap / 2 + $inner / 2}] $yc $side [expr {$side eq "up"}] $dry [expr {$mirror eq "mirror"}]]
            }
            block {
                lassign $item kind name def nets mirror
                set mirror [expr {$mirror eq "mirror"}]
                lassign $block_size($def) bw bh
                set bx [expr {$x + $device_gap / 2}]
                set p {}
                if {$side eq "down"} {
                    if {!$dry} {place $def $name $bx $y [expr {$mirror ? "h" : 0}]}
                    foreach pin $block_pins($def) net $nets {
                        set px [lindex $pin 1]
                        lappend p [list $net [expr {$bx + ($mirror ? $bw - $px : $px)}] $y]
                    }
                } else {
                    if {!$dry} {place $def $name $bx [expr {$y - $bh}] [expr {$mirror ? 180 : "v"}]}
                    foreach pin $block_pins($def) net $nets {
                        set px [expr {$bx + ($mirror ? $bw - [lindex $pin 1] : [lindex $pin 1])}]
                        if {!$dry} {
                            via v2 $px $y
                            via v3 $px $y
                        }
                        lappend p [list $net $px $y]
                    }
                }
            }
            space {
                set p {}
            }
            mim {
                lassign $item kind name size top plate count chain pin_gap plate_extra
                if {$count eq ""} {set count 1}
                if {$chain eq ""} {set chain 0}
                if {$pin_gap eq ""} {set pin_gap 0}
                if {$plate_extra eq ""} {set plate_extra 0}
                set x1 [expr {$x + $device_gap / 2}]
                if {$dry} {
                    set p [list [list $plate [expr {$x1 + 1.5}] $y]]
                    if {!$chain} {lappend p [list $top [expr {$x1 + [mim_span $size $count] + 3.2 + $pin_gap}] $y]}
                } else {
                    set p [mim_item $size $count $top $plate $x1 $y $chain $pin_gap $plate_extra]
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

# the net that plays a net's part in the other arm
proc mirror_net {net} {
    set pairs {ph1 ph2 pre1 pre2 pre1b pre2b voa vob}
    set k [lsearch -exact $pairs $net]
    if {$k >= 0} {return [lindex $pairs [expr {$k ^ 1}]]}
    if {[string match *_a $net]} {return [string range $net 0 end-2]_b}
    if {[string match *_b $net]} {return [string range $net 0 end-2]_a}
    return $net
}

# the reference arm's share node floats for a whole phase, and the outputs join it at the swap, so no
# track of these, or of the leakage amplifier's input, lies next to a track of a net that switches.
# The resistor of the reference arm charges up while the other one decays, so no track of one arm's
# resistor lies next to one of the other's.
proc kept_apart {p q} {
    set node {^(cd|rb|n[0-9]|r[0-9]+)_([ab])$}
    if {[regexp $node $p -> - arm_p] && [regexp $node $q -> - arm_q] && $arm_p ne $arm_q} {return 1}
    set p [regsub {_[ab]$} $p {}]
    set q [regsub {_[ab]$} $q {}]
    set phases {ph1 ph2 pre1 pre2 pre1b pre2b phx}
    set decay {cd rb n8 n4 n2 n1}
    foreach {quiet noisy} [list {shr top2 lkin} [concat $decay vo voa vob $phases] {vo voa vob} [concat $decay $phases]] {
        if {($p in $quiet && $q in $noisy) || ($q in $quiet && $p in $noisy)} {return 1}
    }
    return 0
}

# metal3 tracks, first fit from the left; a net and its other-arm partner share a track where
# they do not overlap, so that both arms see the same neighbours. flip assigns from the right,
# which gives a mirrored set of pins the mirror image of the assignment.
proc assign_tracks {pins taps {flip 0}} {
    set span [dict create]
    foreach pin [concat $pins $taps] {
        lassign $pin net x
        if {$flip} {set x [expr {-$x}]}
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set order [lsort -real -index 1 [lmap {net s} $span {list $net [lindex $s 0] [lindex $s 1]}]]
    set used {}
    set tracks [dict create]
    foreach entry $order {
        set net [lindex $entry 0]
        if {[dict exists $tracks $net]} continue
        set group [list $net]
        set partner [mirror_net $net]
        if {$partner ne $net && [dict exists $span $partner] && ![dict exists $tracks $partner]} {
            lassign [dict get $span $net] a1 b1
            lassign [dict get $span $partner] a2 b2
            if {$b1 < $a2 - 1.2 || $b2 < $a1 - 1.2} {lappend group $partner}
        }
        set k 0
        while 1 {
            set free 1
            foreach member $group {
                lassign [dict get $span $member] a b
                foreach interval [lindex [concat $used {{}}] $k] {
                    lassign $interval c d
                    if {!($b < $c - 1.2 || $d < $a - 1.2)} {set free 0}
                }
                foreach near [list [expr {$k - 1}] [expr {$k + 1}]] {
                    if {$near < 0} continue
                    foreach interval [lindex [concat $used {{}}] $near] {
                        lassign $interval c d other
                        if {[kept_apart $member $other] && !($b < $c || $d < $a)} {set free 0}
                    }
                }
            }
            if {$free} break
            incr k
        }
        while {[llength $used] <= $k} {lappend used {}}
        foreach member $group {
            lassign [dict get $span $member] a b
            lset used $k [concat [lindex $used $k] [list [list $a $b $member]]]
            if {$flip} {
                dict set tracks $member [list $k [expr {-$b}] [expr {-$a}]]
            } else {
                dict set tracks $member [list $k $a $b]
            }
        }
    }
    return [list $tracks [llength $used]]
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
proc stack {top bottom x_top x_bottom y taps {flip 0}} {
    global stack_top
    set bottom_pins [row $bottom $x_bottom $y up]
    set top_dry [row $top $x_top 0 down 1]
    set assignment [assign_tracks [concat $top_dry $bottom_pins] $taps $flip]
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

# a MIM unit cell; its contact row sits on the upper or lower bus track of its row,
# or in the middle for a dummy, which is tied to the plate through a via in the gap on its right.
# A unit of kind up or down carries a stub from its contact row to a bus in the gap above or below.
proc mim_cell {def w h contact} {
    global unit_space bus_clear bus_width
    cellname create $def
    load $def
    rect m3 -0.14 -0.14 [expr {$w + 0.14}] [expr {$h + 0.14}]
    rect mimcap 0 0 $w $h
    switch $contact {
        upper - up {set yc [expr {$h - 0.26}]}
        lower - down {set yc 0.26}
        tie {set yc [expr {$h / 2.0}]}
    }
    set x2 [expr {$contact eq "tie" ? $w + 0.575 : $w - 0.095}]
    rect m4 0.095 [expr {$yc - 0.165}] $x2 [expr {$yc + 0.165}]
    rect mimcc 0.1 [expr {$yc - 0.16}] [expr {$w - 0.1}] [expr {$yc + 0.16}]
    if {$contact eq "tie"} {
        set xv [expr {$w + 0.35}]
        rect m3 [expr {$xv - 0.3}] [expr {$yc - 0.3}] [expr {$xv + 0.3}] [expr {$yc + 0.3}]
        rect via3 [expr {$xv - 0.16}] [expr {$yc - 0.16}] [expr {$xv + 0.16}] [expr {$yc + 0.16}]
    }
    set xs1 [expr {$w / 2 - 0.15}]
    set xs2 [expr {$w / 2 + 0.15}]
    if {$contact eq "up"} {
        rect m4 $xs1 $yc $xs2 [expr {$h + $bus_clear + $bus_width}]
    } elseif {$contact eq "down"} {
        rect m4 $xs1 [expr {-$bus_clear - $bus_width}] $xs2 $yc
    }
}

# fill rows of n slots per arm with groups in order, at most two groups a row
# (one reaching the left edge, one the right), or one with own; returns one list of n nets per row
proc fill_rows {groups n {own 0}} {
    set rows {}
    set queue {}
    foreach {net count} $groups {lappend queue [list $net $count]}
    while {[llength $queue]} {
        lassign [lindex $queue 0] net count
        set take [expr {min($count, $n)}]
        set row [lrepeat $take $net]
        if {$count > $take} {
            lset queue 0 [list $net [expr {$count - $take}]]
        } else {
            set queue [lrange $queue 1 end]
            if {!$own && $take < $n && [llength $queue]} {
                lassign [lindex $queue 0] net2 count2
                set take2 [expr {min($count2, $n - $take)}]
                set row [concat $row [lrepeat [expr {$n - $take - $take2}] {}] [lrepeat $take2 $net2]]
                if {$count2 > $take2} {
                    lset queue 0 [list $net2 [expr {$count2 - $take2}]]
                } else {
                    set queue [lrange $queue 1 end]
                }
            }
        }
        while {[llength $row] < $n} {lappend row {}}
        lappend rows $row
    }
    return $rows
}

# rows of an arm's units; arm b's rows are mirrored, so that a part row keeps its units
# at the arm's own side
proc arm_rows {groups n arm {own 0}} {
    set rows [fill_rows [concat {*}[lmap {net count} $groups {list ${net}_$arm $count}]] $n $own]
    return [expr {$arm eq "a" ? $rows : [lmap row $rows {lreverse $row}]}]
}

# the sides on which an array's groups leave it, as mim_array draws them: net -> sides
proc array_exit_sides {rows_a rows_b n patterns} {
    set sides [dict create]
    for {set r 0} {$r < [llength $rows_a]} {incr r} {
        set pattern [lindex $patterns [expr {$r % 2}]]
        set nets [dict create a {} b {}]
        for {set c 0} {$c < 2 * $n} {incr c} {
            set arm [lindex $pattern [expr {$c % 4}]]
            dict lappend nets $arm [lindex [set rows_$arm] $r [llength [dict get $nets $arm]]]
        }
        foreach arm {a b} {
            set units [dict get $nets $arm]
            set used [lsort -unique [lsearch -all -inline -not -exact $units {}]]
            if {[llength $used] == 1} {
                dict lappend sides [lindex $used 0] [expr {$arm eq "a" ? "left" : "right"}]
            } elseif {[llength $used] == 2} {
                dict lappend sides [lindex $units 0] left
                dict lappend sides [lindex $units end] right
            }
        }
    }
    dict for {net list} $sides {dict set sides $net [lsort -unique $list]}
    return $sides
}

# MIM array of arms a and b, the two patterns alternating row by row, with a ring of
# dummies; lower left corner at x0 y0. Returns exits {net side x y} on metal4 at the
# array's sides, and sets array_box to the plate. With gap 0 each row's buses run over the
# row, across the other arm's top plates. Otherwise the rows are gap apart and the buses run
# between them: arm a's above even rows and below odd ones, arm b's the other way round, so
# that a gap holds the buses of one arm only and no bus passes over the other arm's units.
proc mim_array {prefix rows_a rows_b n w h dw dh x0 y0 patterns {gap 0}} {
    global unit_space array_box bus_clear bus_width
    set edit [cellname list self]
    foreach {kind cw ch contact} [list a $w $h upper b $w $h lower up $w $h up down $w $h down d $w $h tie col $dw $h tie row $w $dh tie corner $dw $dh tie] {
        mim_cell ${prefix}_$kind $cw $ch $contact
    }
    load $edit
    set nrows [llength $rows_a]
    set columns [expr {2 * $n}]
    set space_y [expr {$gap > 0 ? $gap : $unit_space}]
    set px [expr {$w + $unit_space}]
    set py [expr {$h + $space_y}]
    set xu [expr {$x0 + $dw + $unit_space}]
    # a bus next to the ring has no partner in its gap, so the ring stands off further
    set ring_y [expr {$gap > 0 ? $space_y + 3.0 : $space_y}]
    set yu [expr {$y0 + $dh + $ring_y}]
    set x_end [expr {$xu + $columns * $px}]
    set y_end [expr {$yu + $nrows * $py - $space_y + $ring_y}]
    set plate_x1 [expr {$x0 - 1.2}]
    set plate_x2 [expr {$x_end + $dw + 1.2}]
    rect m3 $plate_x1 [expr {$y0 - 1.2}] $plate_x2 [expr {$y_end + $dh + 1.2}]
    set array_box [list $plate_x1 [expr {$y0 - 1.2}] $plate_x2 [expr {$y_end + $dh + 1.2}]]

    # the plate is slotted under the buses, so that they carry little wiring to vss; it stays whole
    # at both sides and between the columns' ends
    if {$gap > 0} {
        set sx1 [expr {$xu - 0.14}]
        set sx2 [expr {$xu + ($columns - 1) * $px + $w + 0.14}]
        for {set r -1} {$r < $nrows} {incr r} {
            set low [expr {$r < 0 ? $y0 + $dh : $yu + $r * $py + $h}]
            set high [expr {$r == $nrows - 1 ? $y_end : $yu + ($r + 1) * $py}]
            box [q $sx1] [q [expr {$low + 0.14}]] [q $sx2] [q [expr {$high - 0.14}]]
            erase m3
        }
    }

    # dummy ring; the cells' lower left corner is their plate margin, 0.14 outside the MIM
    foreach y [list $y0 $y_end] {
        place ${prefix}_corner ${prefix}_c[incr ::serial] [expr {$x0 - 0.14}] [expr {$y - 0.14}]
        place ${prefix}_corner ${prefix}_c[incr ::serial] [expr {$x_end - 0.14}] [expr {$y - 0.14}]
        for {set c 0} {$c < $columns} {incr c} {
            place ${prefix}_row ${prefix}_r[incr ::serial] [expr {$xu + $c * $px - 0.14}] [expr {$y - 0.14}]
        }
    }
    set exits {}
    for {set r 0} {$r < $nrows} {incr r} {
        set y [expr {$yu + $r * $py}]
        place ${prefix}_col ${prefix}_l[incr ::serial] [expr {$x0 - 0.14}] [expr {$y - 0.14}]
        place ${prefix}_col ${prefix}_l[incr ::serial] [expr {$x_end - 0.14}] [expr {$y - 0.14}]
        set pattern [lindex $patterns [expr {$r % 2}]]
        set slot [dict create a 0 b 0]
        set columns_of [dict create a {} b {}]
        if {$gap > 0} {
            set above [expr {$r % 2 == 0 ? "a" : "b"}]
            set kinds [dict create a [expr {$above eq "a" ? "up" : "down"}] b [expr {$above eq "b" ? "up" : "down"}]]
        } else {
            set kinds [dict create a a b b]
        }
        for {set c 0} {$c < $columns} {incr c} {
            set arm [lindex $pattern [expr {$c % 4}]]
            set k [dict get $slot $arm]
            dict set slot $arm [expr {$k + 1}]
            set net [lindex [set rows_$arm] $r $k]
            set x [expr {$xu + $c * $px}]
            set kind [expr {$net eq "" ? "d" : [dict get $kinds $arm]}]
            # a cell is placed by its lower left corner, which a downward stub moves below the plate margin
            set drop [expr {$kind eq "down" ? $bus_clear + $bus_width : 0.14}]
            place ${prefix}_$kind ${prefix}_u[incr ::serial] [expr {$x - 0.14}] [expr {$y - $drop}]
            dict lappend columns_of $arm [list $net $x]
        }

        # one bus per arm on that arm's track, cut between its two groups
        foreach arm {a b} {
            if {$gap > 0} {
                set yt [expr {[dict get $kinds $arm] eq "up" ? $y + $h + $bus_clear + $bus_width / 2 : $y - $bus_clear - $bus_width / 2}]
                set y1 [expr {$yt - $bus_width / 2}]
                set y2 [expr {$yt + $bus_width / 2}]
            } else {
                set yt [expr {$arm eq "a" ? $y + $h - 0.26 : $y + 0.26}]
                set y1 [expr {$yt - 0.165}]
                set y2 [expr {$yt + 0.165}]
            }
            set ::drawn_bus {}
            set units [dict get $columns_of $arm]
            set left [lindex $units 0 0]
            set right [lindex $units end 0]
            set used [lsort -unique [lsearch -all -inline -not -exact [lmap unit $units {lindex $unit 0}] {}]]
            if {[llength $used] == 0} continue
            if {[llength $used] == 1} {
                # a row of one group leaves on its arm's own side
                set left [lindex $used 0]
                set first [lsearch -index 0 -exact $units $left]
                set last [lsearch -index 0 -exact -all $units $left]
                set last [lindex $last end]
                if {$arm eq "a"} {
                    bus_rect $plate_x1 $y1 [expr {[lindex $units $last 1] + $w - 0.095}] $y2
                    lappend exits [list $left left $plate_x1 $yt]
                } else {
                    bus_rect [expr {[lindex $units $first 1] + 0.095}] $y1 $plate_x2 $y2
                    lappend exits [list $left right $plate_x2 $yt]
                }
            } else {
                if {$left ne ""} {
                    set last 0
                    while {[lindex $units [expr {$last + 1}] 0] eq $left} {incr last}
                    bus_rect $plate_x1 $y1 [expr {[lindex $units $last 1] + $w - 0.095}] $y2
                    lappend exits [list $left left $plate_x1 $yt]
                }
                if {$right ne ""} {
                    set first [expr {$n - 1}]
                    while {[lindex $units [expr {$first - 1}] 0] eq $right} {incr first -1}
                    bus_rect [expr {[lindex $units $first 1] + 0.095}] $y1 $plate_x2 $y2
                    lappend exits [list $right right $plate_x2 $yt]
                }
            }
        }
    }
    return $exits
}

proc bus_rect {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    lappend ::drawn_bus [list $x1 $y1 $x2 $y2]
}

proc resistor_def {type params} {
    global resistor_defs
    set key $type/$params
    if {![info exists resistor_defs($key)]} {
        set edit [cellname list self]
        cellname create scratch_res
        load scratch_res
        box 0 0 0 0
        magic::gencell sky130::$type r[incr ::serial] {*}$params
        set def [instance list celldef r$::serial]
        load $def
        select top cell
        lassign [box values] x1 y1 x2 y2
        select clear
        set resistor_defs($key) [list $def [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        load $edit
    }
    return $resistor_defs($key)
}

# a resistor with its two terminals on one end; side down: that end at the bottom and
# pins below it; side up: turned over, pins above and stacked to metal4
proc resistor {name kind cx y side nets {dry 0}} {
    global rd_strips rd_strip_length rd_coarse_length rd_fine_strips rd_fine_length
    switch $kind {
        segment {
            lassign [resistor_def sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rd_strip_length nx $rd_strips snake 1 guard 0]] def width height
            set dx [expr {($rd_strips - 1) * 0.415}]
            set half 0.175
        }
        coarse {
            lassign [resistor_def sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rd_coarse_length nx $rd_strips snake 1 guard 0]] def width height
            set dx [expr {($rd_strips - 1) * 0.415}]
            set half 0.175
        }
        dummy {
            lassign [resistor_def sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rd_strip_length nx 2 snake 1 guard 0]] def width height
            set dx 0.415
            set half 0.175
        }
        fine {
            lassign [resistor_def sky130_fd_pr__res_generic_po [list w 0.33 l $rd_fine_length nx $rd_fine_strips snake 1 guard 0]] def width height
            set dx [expr {($rd_fine_strips - 1) * 0.27}]
            set half 0.165
        }
    }
    set x1 [expr {$cx - $width / 2}]
    set pins {}
    if {$dry} {
        foreach t {-1 1} net $nets {lappend pins [list $net [expr {$cx + $t * $dx}]]}
        return $pins
    }
    if {$side eq "down"} {
        place $def $name $x1 $y
        set edge [expr {$kind eq "fine" ? $y + 0.08 : $y}]
        set ym [expr {$y - 0.35}]
        set yp [expr {$y - 1.1}]
    } else {
        place $def $name $x1 [expr {$y - $height}] 180
        set edge [expr {$kind eq "fine" ? $y - 0.08 : $y}]
        set ym [expr {$y + 0.35}]
        set yp [expr {$y + 1.1}]
    }
    foreach t {-1 1} net $nets {
        set x [expr {$cx + $t * $dx}]
        rect li [expr {$x - $half}] $edge [expr {$x + $half}] [expr {$side eq "down" ? $y - 0.6 : $y + 0.6}]
        via mcon $x $ym
        vwire m1 $x $ym $yp 0.23
        via v1 $x $yp
        if {$side eq "up"} {
            via v2 $x $yp
            via v3 $x $yp
        }
        lappend pins [list $net $x $yp [expr {$side eq "down" ? "m2" : "m4"}]]
    }
    return $pins
}

# T-switches and the leakage amplifier
block flaro_tsw_n {
    {dev m1 nfet 0.42 0.5 {a on mid vss}}
    {dev m2 nfet 0.42 0.5 {mid on b vss}}
} {
    {dev m4 pfet 0.42 0.15 {mid on vlk vdd}}
} {vdd vss a b on vlk}

block flaro_tsw_p {
    {dev m1 pfet 1 0.5 {a onb mid vdd}}
    {dev m2 pfet 1 0.5 {mid onb b vdd}}
} {
    {dev m3 nfet 0.42 0.15 {mid onb vlk vss}}
    {dev m4 pfet 0.42 0.15 {mid on vlk vdd}}
} {vdd vss a b on onb vlk}

block flaro_leakamp {
    {mim c1 11 out vss}
    {dev m1 pfet 2 4 {t1 pbias vdd vdd}}
    {dev m2 pfet 2 4 {t2 pbias t1 vdd}}
    {dev m3 pfet 2 4 {t3 pbias t2 vdd}}
    {dev m4 pfet 2 4 {tail pbias t3 vdd}}
} {
    {dev m5 pfet 4 2 {n1 in tail tail}}
    {dev m6 pfet 4 2 {out fb tail tail}}
    {dev m7 nfet 8 8 {n1 n1 vss vss}}
    {dev m8 nfet 8 8 {out n1 vss vss}}
} {vdd vss in fb pbias out}

foreach cell {flaro_tsw_n flaro_tsw_p flaro_leakamp} {
    load $cell
    gds write $out/$cell.gds
}

# arms: a decays in phase 1, b in phase 2
set phases {
    a {ph ph1 phx ph2 pre pre1 preb pre1b prex pre2 prexb pre2b vo voa}
    b {ph ph2 phx ph1 pre pre2 preb pre2b prex pre1 prexb pre1b vo vob}
}

proc arm_nets {arm nets} {
    global phases
    set map [dict get $phases $arm]
    return [lmap net $nets {
        if {[dict exists $map $net]} {
            dict get $map $net
        } elseif {$net in {vdd vss vlk lkin pbias trim0 trim1 trim2 trim3 ctrim0 ctrim1 ctrim2 ctrim3}} {
            set net
        } else {
            set net ${net}_$arm
        }
    }]
}

proc arm_items {arm items} {
    set out {}
    foreach item $items {
        set nets [arm_nets $arm [lindex $item end]]
        set item [lreplace [lreplace $item end end $nets] 1 1 [lindex $item 1]_$arm]
        if {$arm eq "b"} {lappend item mirror}
        lappend out $item
    }
    return [expr {$arm eq "a" ? $out : [lreverse $out]}]
}

set upper_top {
    {dev pcd pfet 0.42 4 {cd prexb vdd vdd}}
    {block out flaro_tsw_n {vdd vss cd vo ph vlk}}
    {block pc1 flaro_tsw_p {vdd vss vdd shr pre preb vlk}}
    {block rc2 flaro_tsw_n {vdd vss vss top2 pre vlk}}
}
set upper_bottom {
    {dev rel nfet 1 0.15 {rb ph vss vss}}
    {dev so nfet 0.42 2 {shr phx vo vss}}
    {dev sh nfet 0.42 0.5 {shr phx top2 vss}}
}
# trim bank: each group's units on one bottom plate, which its NOR drives; the top plates join shr
# on one metal4 strip through all groups
set trim_top {}
set trim_bottom {}
for {set bit 0} {$bit < 4} {incr bit} {
    lappend trim_top [list mim c$bit $unit_size shr bottom$bit [lindex $trim_units $bit] [expr {$bit < 3}] [expr {$bit < 3 ? 0 : $trim_pin_gap}] [lindex $trim_plate_extra $bit]]
    lappend trim_bottom \
        [list dev norp$bit pfet $nor_p_width $nor_length [list stack$bit trim$bit vdd vdd]] \
        [list dev norpx$bit pfet $nor_p_width $nor_length [list bottom$bit phx stack$bit vdd]] \
        [list dev norn$bit nfet $nor_n_width $nor_length [list bottom$bit trim$bit vss vss]] \
        [list dev nornx$bit nfet $nor_n_width $nor_length [list bottom$bit phx vss vss]]
}
block flaro_trim $trim_top $trim_bottom {vdd vss shr phx trim0 trim1 trim2 trim3}

cellname create flaro_core
load flaro_core

set s1_top [concat [arm_items a $upper_top] {{block lk flaro_leakamp {vdd vss lkin vlk pbias vlk}}} [arm_items b $upper_top]]
set s1_bottom [concat [arm_items a $upper_bottom] {{block sela flaro_tsw_n {vdd vss shr_a lkin ph2 vlk}} {block selb flaro_tsw_n {vdd vss shr_b lkin ph1 vlk} mirror}} [arm_items b $upper_bottom]]
# the trim blocks side by side, each facing its ports to its own arm's trunks
set s2_top {{block trim_a flaro_trim {vdd vss shr_a ph2 trim0 trim1 trim2 trim3} mirror} {block trim_b flaro_trim {vdd vss shr_b ph1 trim0 trim1 trim2 trim3}}}
# bypass switches of the coarse parts: those of the 8 and 4-unit parts in the middle of the second
# resistor row, each arm's 8-unit switch on the side of that part, and the others at the ends of the
# lowest row, beside rb
set rd_switches {
    {dev sw0 nfet 1 0.15 {n1 ctrim0 rb vss}}
    {dev sw1 nfet 1 0.15 {n2 ctrim1 n1 vss}}
    {dev sw2 nfet 1 0.15 {n4 ctrim2 n2 vss}}
    {dev sw3 nfet 1 0.15 {n8 ctrim3 n4 vss}}
}
set switch_ends [list [arm_items a [lrange $rd_switches 0 1]] [arm_items b [lrange $rd_switches 0 1]]]
set switch_high [concat [arm_items a [lrange $rd_switches 2 2]] [arm_items b [lrange $rd_switches 3 3]] \
    [arm_items a [lrange $rd_switches 3 3]] [arm_items b [lrange $rd_switches 2 2]]]

# rows of the arrays
set share_rows_a [arm_rows $share_groups $share_per_row a $share_own_rows]
set share_rows_b [arm_rows $share_groups $share_per_row b $share_own_rows]
set cd_rows_a [arm_rows [list cd $cd_units] [expr {$cd_units / 2}] a]
set cd_rows_b [arm_rows [list cd $cd_units] [expr {$cd_units / 2}] b]
set exit_sides [dict merge \
    [array_exit_sides $share_rows_a $share_rows_b $share_per_row $share_patterns] \
    [array_exit_sides $cd_rows_a $cd_rows_b [expr {$cd_units / 2}] $cd_patterns]]

# resistor chains; the fine section joins the fixed part to the 8-unit part at n8
set fine_in r[llength $rd_fixed_slots]
set hops [list n8 r[expr {[llength $rd_fixed_slots] + 1}]]
set segment_nets [dict create]
set segment_kinds [dict create]
foreach arm {a b} {
    set previous cd_$arm
    set index 0
    foreach part [concat [list $rd_fixed_slots] $rd_coarse_slots] end [list $fine_in n4 n2 n1 rb] {
        foreach slot $part {
            incr index
            set next [expr {$slot eq [lindex $part end] ? "${end}_$arm" : "r${index}_$arm"}]
            lassign $slot row column
            set nets [expr {$end eq $fine_in ? [list $previous $next] : [list $next $previous]}]
            set kind [expr {$end eq $fine_in ? "segment" : "coarse"}]
            if {$arm eq "a"} {
                dict set segment_nets [list $row $column] $nets
                dict set segment_kinds [list $row $column] $kind
            } else {
                dict set segment_nets [list $row [expr {$rd_columns - 1 - $column}]] [lreverse $nets]
                dict set segment_kinds [list $row [expr {$rd_columns - 1 - $column}]] $kind
            }
            set previous $next
        }
        if {$end eq $fine_in} {set previous n8_$arm}
    }
}

# sizes of the arrays and the resistor rows
set share_width [expr {2 * $share_per_row * ($unit_size + $unit_space) + 2 * $unit_size + $unit_space + 2.4}]
set cd_width [expr {2 * $cd_units / 2 * ($cd_size + $unit_space) + 2 * 2.0 + $unit_space + 2.4}]
set segment_width [expr {$rd_strips * 0.83 - 0.48}]
set rd_middle [expr {[row_width $switch_high] + 2 * $rd_gap}]
set rd_width [expr {2 * (1.18 + $rd_columns / 2 * ($segment_width + $rd_gap)) + $rd_middle}]
set fine_width [lindex [resistor_def sky130_fd_pr__res_generic_po [list w 0.33 l $rd_fine_length nx $rd_fine_strips snake 1 guard 0]] 1]
# the upper pair has no middle gap, and its fine sections stand beyond its dummies
set fine_x [expr {($rd_width - $rd_middle + $rd_gap) / 2 + $rd_gap + $fine_width / 2}]

set half 0
foreach items [list $s1_top $s1_bottom $s2_top] {
    set half [expr {max($half, [row_width $items] / 2)}]
}
set ends_x [expr {$rd_width / 2 + 2.4}]
set half [expr {max($half, $share_width / 2, $cd_width / 2, $ends_x + [row_width [lindex $switch_ends 0]] + 1.0)}]

# nets of each region, to plan the trunks
proc row_nets {items} {
    set nets {}
    foreach item $items {
        set index [dict get {dev 5 block 3 mim 3 space 1} [lindex $item 0]]
        foreach net [lindex $item $index] {lappend nets $net}
    }
    return $nets
}
set region_nets [dict create]
dict set region_nets s2 [lsort -unique [row_nets $s2_top]]
dict set region_nets s1 [lsort -unique [concat [row_nets $s1_top] [row_nets $s1_bottom]]]
set lower [concat vss [row_nets [concat {*}$switch_ends]] [row_nets $switch_high]]
set upper [list vss n8_a n8_b ${fine_in}_a ${fine_in}_b]
dict for {slot nets} $segment_nets {
    if {[lindex $slot 0] < 2} {lappend lower {*}$nets} else {lappend upper {*}$nets}
}
dict set region_nets lower [lsort -unique $lower]
dict set region_nets upper [lsort -unique $upper]
set share_nets {vss}
foreach {net count} $share_groups {lappend share_nets ${net}_a ${net}_b}
dict set region_nets share $share_nets
dict set region_nets cd {cd_a cd_b vss}

set count [dict create]
dict for {region nets} $region_nets {
    foreach net $nets {dict incr count $net}
}
# trunks in mirrored pairs: arm a's on one side, arm b's at the same distance on the other,
# and shared nets on both sides, so that neither arm carries more wiring than the other
set sides_of [dict create]
dict for {net n} $count {
    if {$n < 2 || [regsub {_[ab]$} $net {}] in $hops} continue
    if {[dict exists $exit_sides $net]} {
        set sides [dict get $exit_sides $net]
    } elseif {[string match *_b $net]} {
        set sides right
    } elseif {[string match *_a $net]} {
        set sides left
    } else {
        set sides {left right}
    }
    dict set sides_of $net $sides
}
# a net and its other-arm partner take the same distance on opposite sides, and a net of both arms
# the same distance on both sides, so that each arm's trunks have the other's neighbours. The nets of
# one arm come innermost and the phases outermost, with the quiet nets of both arms between them;
# since channel tracks are taken from the outside in, no arm's net lies next to a phase in a channel.
proc trunk_class {net} {
    if {[string match *_a $net] || [string match *_b $net]} {return 0}
    if {[mirror_net $net] eq $net} {return 1}
    return 2
}
set trunk_x [dict create]
# the resistor chain passes from the upper pair of rows to the lower at the edge on its arm's side
foreach net $hops offset {0.9 1.6} {
    dict set trunk_x ${net}_a/hop [expr {$rd_width / 2 + $offset}]
    dict set trunk_x ${net}_b/hop [expr {-$rd_width / 2 - $offset}]
}
set x [expr {$half + 2.0}]
set placed {}
foreach net [lsort -command {apply {{p q} {
    set order [expr {[trunk_class $p] - [trunk_class $q]}]
    expr {$order != 0 ? $order : [string compare $p $q]}
}}} [dict keys $sides_of]] {
    if {$net in $placed} continue
    set partner [mirror_net $net]
    lappend placed $net $partner
    # rb swings from vss to vdd while the reference arm's share node floats, so a vss shield
    # runs between its trunk and the share node's
    if {[string match shr_? $net]} {
        set shield_x $x
        set x [expr {$x + $trunk_pitch}]
    }
    if {$partner eq $net} {
        foreach side [dict get $sides_of $net] {
            dict set trunk_x $net/$side [expr {$side eq "left" ? -$x : $x}]
        }
        set x [expr {$x + $trunk_pitch}]
        continue
    }
    foreach side [dict get $sides_of $net] {
        set sign [expr {$side eq "left" ? -1 : 1}]
        dict set trunk_x $net/$side [expr {$sign * $x}]
        if {[dict exists $sides_of $partner]} {
            set mirror [expr {$side eq "left" ? "right" : "left"}]
            dict set trunk_x $partner/$mirror [expr {-$sign * $x}]
        }
        set x [expr {$x + $trunk_pitch}]
    }
}
set trunk_y [dict create]

proc taps_for {nets} {
    global trunk_x
    set taps {}
    dict for {key x} $trunk_x {
        set net [lindex [split $key /] 0]
        if {$net in $nets} {lappend taps [list $net $x]}
    }
    return $taps
}

proc note_taps {taps ys} {
    global trunk_x trunk_y
    foreach tap $taps {
        lassign $tap net x
        dict for {key tx} $trunk_x {
            if {$tx == $x} {dict lappend trunk_y $key [dict get $ys $net]}
        }
    }
}

# switch rows of the arms
set taps [taps_for [dict get $region_nets s1]]
set y [row_height $s1_bottom]
set ys1 [stack $s1_top $s1_bottom [expr {-[row_width $s1_top] / 2}] [expr {-[row_width $s1_bottom] / 2}] $y $taps]
note_taps $taps $ys1

# trim blocks above a channel of their own
set taps [taps_for [dict get $region_nets s2]]
set y [expr {$stack_top + 1.0}]
set ys_s2 [stack $s2_top {} [expr {-[row_width $s2_top] / 2}] 0 $y $taps]
note_taps $taps $ys_s2

# an array exit: metal4 to its trunk, down to metal2
proc exit_to_trunk {net side x y} {
    global trunk_x trunk_y
    set tx [dict get $trunk_x $net/$side]
    hwire m4 $y $x $tx 0.33
    via v3 $tx $y
    via v2 $tx $y
    dict lappend trunk_y $net/$side $y
}

proc plate_to_trunk {x y} {
    global trunk_x trunk_y
    set tx [dict get $trunk_x vss/left]
    hwire m3 $y $tx $x 0.5
    via v2 $tx $y
    dict lappend trunk_y vss/left $y
}

# charge-sharing array, then the discharge capacitors
set y [expr {$stack_top + 3.0}]
set exits [mim_array flaro_unit $share_rows_a $share_rows_b $share_per_row $unit_size $unit_size $unit_size $unit_size [expr {-$share_width / 2 + 1.2}] $y $share_patterns $share_row_space]
foreach exit $exits {exit_to_trunk {*}$exit}
lassign $array_box x1 y1 x2 y2
plate_to_trunk $x1 [expr {$y1 + 0.6}]
set share_top $y2
set y [expr {$y2 + 3.0}]
set exits [mim_array flaro_cd $cd_rows_a $cd_rows_b [expr {$cd_units / 2}] $cd_size $cd_size 2.0 2.0 [expr {-$cd_width / 2 + 1.2}] $y $cd_patterns]
foreach exit $exits {exit_to_trunk {*}$exit}
lassign $array_box x1 y1 x2 y2
plate_to_trunk $x1 [expr {$y1 + 0.6}]

# resistor rows in two pairs around a channel each, ABBA in the lower row of a pair and BAAB in
# the upper; the lower pair holds the coarse parts and their switches
proc resistor_row {row y side middle {dry 0}} {
    global rd_columns rd_gap segment_width segment_nets segment_kinds
    set x [expr {-1.18 - $rd_columns / 2 * ($segment_width + $rd_gap) - $middle / 2}]
    set pins {}
    foreach cx [list [expr {$x + 0.59}] [expr {-$x - 0.59}]] {
        lappend pins {*}[resistor rd_[incr ::serial] dummy $cx $y $side {vss vss} $dry]
    }
    set x [expr {$x + 1.18 + $rd_gap}]
    for {set column 0} {$column < $rd_columns} {incr column} {
        if {$column == $rd_columns / 2} {set x [expr {$x - $rd_gap + $middle}]}
        set nets [dict get $segment_nets [list $row $column]]
        set kind [dict get $segment_kinds [list $row $column]]
        lappend pins {*}[resistor rd_[incr ::serial] $kind [expr {$x + $segment_width / 2}] $y $side $nets $dry]
        set x [expr {$x + $segment_width + $rd_gap}]
    }
    return $pins
}
set segment_height [lindex [resistor_def sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rd_strip_length nx $rd_strips snake 1 guard 0]] 2]
set y_row [expr {$y2 + 3.0 + $rd_strip_length}]
foreach {low high region middle} [list 0 1 lower $rd_middle 2 3 upper $rd_gap] {
    set pins [resistor_row $low $y_row up $middle]
    set dry [resistor_row $high 0 down $middle 1]
    if {$region eq "lower"} {
        set switch_pins [concat [row [lindex $switch_ends 0] [expr {-$ends_x - [row_width [lindex $switch_ends 0]]}] $y_row up] \
            [row [lindex $switch_ends 1] $ends_x $y_row up]]
        lappend pins {*}$switch_pins
        lappend dry {*}[row $switch_high [expr {-[row_width $switch_high] / 2}] 0 down 1]
    } else {
        lappend dry {*}[resistor rd_fine_a fine $fine_x 0 down [list ${fine_in}_a n8_a] 1]
        lappend dry {*}[resistor rd_fine_b fine -$fine_x 0 down [list n8_b ${fine_in}_b] 1]
    }
    set taps [taps_for [dict get $region_nets $region]]
    set assignment [assign_tracks [concat $pins $dry] $taps]
    set ytop [expr {$y_row + 1.5 + [channel_height $assignment]}]
    set y_high [expr {$ytop + 1.5}]
    lappend pins {*}[resistor_row $high $y_high down $middle]
    if {$region eq "lower"} {
        set high_switch_pins [row $switch_high [expr {-[row_width $switch_high] / 2}] $y_high down]
        lappend pins {*}$high_switch_pins
        lappend switch_pins {*}$high_switch_pins
    } else {
        lappend pins {*}[resistor rd_fine_a fine $fine_x $y_high down [list ${fine_in}_a n8_a]]
        lappend pins {*}[resistor rd_fine_b fine -$fine_x $y_high down [list n8_b ${fine_in}_b]]
    }
    set ys_$region [channel $pins $taps $assignment $ytop]
    note_taps $taps [set ys_$region]
    set y_row [expr {$y_high + 2 * $segment_height + $rd_gap}]
}

# trunks on metal2 beside everything
dict for {key x} $trunk_x {
    if {![dict exists $trunk_y $key]} continue
    set values [dict get $trunk_y $key]
    vwire m2 $x [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] 0.2
}

# the shields beside the share node's trunks, tied to the vss trunks between the two arrays
foreach {side sign} {left -1 right 1} {
    set values [dict get $trunk_y shr_[expr {$side eq "left" ? "a" : "b"}]/$side]
    set xs [expr {$sign * $shield_x}]
    set yj [expr {$share_top + 1.5}]
    vwire m2 $xs [tcl::mathfunc::min {*}$values] [expr {max([tcl::mathfunc::max {*}$values], $yj)}] 0.2
    hwire m3 $yj $xs [dict get $trunk_x vss/$side] 0.3
    via v2 $xs $yj
    via v2 [dict get $trunk_x vss/$side] $yj
}

# ports on their tracks, in the order of the subcircuit
set s1_pins [concat [row $s1_top [expr {-[row_width $s1_top] / 2}] 0 down 1] [row $s1_bottom [expr {-[row_width $s1_bottom] / 2}] 0 up 1]]
set s2_pins [row $s2_top [expr {-[row_width $s2_top] / 2}] 0 down 1]
set index 1
foreach port {vdd vss voa vob ph1 ph2 pre1 pre1b pre2 pre2b pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0} {
    foreach {ys pins} [list $ys1 $s1_pins $ys_s2 $s2_pins $ys_lower $switch_pins] {
        if {[dict exists $ys $port]} break
    }
    set ty [dict get $ys $port]
    if {[dict exists $trunk_x $port/left]} {
        set x [expr {[dict get $trunk_x $port/left] + 0.6}]
    } else {
        set x [lindex [lsearch -index 0 -exact -inline $pins $port] 1]
    }
    box [q [expr {$x - 0.1}]] [q [expr {$ty - 0.1}]] [q [expr {$x + 0.1}]] [q [expr {$ty + 0.1}]]
    label $port c m3
    port make $index
    incr index
}

select top cell
puts "core [box values]"
select clear
gds write $out/flaro_core.gds
quit -noprompt
