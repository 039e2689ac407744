# Needs layout/draw.tcl first. A generator sets nets and channel_left before it
# routes, or has enclose pack the lanes left of rows_left, and reads rows, stubs
# and levels after it has drawn its rows.

# DEVICES
# Every device is drawn as units of a few fingers, so that the pairs can be
# interleaved. Netgen adds the parallel units back into one device.

proc unit_device {size fingers} {
    dict create width [expr {[dict get $size w] / [dict get $size ng]}] count $fingers \
        length [dict get $size l]
}

proc unit_count {size fingers} {
    set count [dict get $size ng]
    if {$count % $fingers != 0} {
        error "[dict get $size ng] fingers do not split into units of $fingers"
    }
    expr {$count / $fingers}
}

proc unit {kind device gate high low} {
    dict create kind $kind device $device gate $gate high $high low $low
}

# Units of two devices that share their gate net, as AB BA AB ..., with a dummy
# finger tied to the rail at each end.
proc interleave {kind size fingers first second rail} {
    set device [unit_device $size $fingers]
    set dummy [unit_device $size 1]
    set units [list [unit $kind $dummy $rail $rail $rail]]
    for {set i 0} {$i < [unit_count $size $fingers]} {incr i} {
        set pair [list [unit $kind $device {*}$first] [unit $kind $device {*}$second]]
        if {$i % 2} {
            set pair [lreverse $pair]
        }
        lappend units {*}$pair
    }
    lappend units [unit $kind $dummy $rail $rail $rail]
}

proc mos {kind device} {
    mos_cell sg13_hv_$kind $device
}

# a device of the generator's devices dict, all its fingers as one unit
proc whole {kind role gate high low} {
    global devices
    set device [dict get $devices $role]
    unit $kind [unit_device $device [dict get $device ng]] $gate $high $low
}

# ROWS
# A unit sends its even columns up and its odd columns down on Metal3 stubs to
# Metal4 tracks above and below its row. Gates of a run of units on one net
# share a Metal2 bar that reaches left of the run, where one stub takes it down.
# The tracks run left to a channel of Metal3 columns, one for each net.

set unit_gap 0.6
set group_gap 1.6
set reach 0.9
set track_pitch 0.8
set track_clear 0.6
set gate_overhang [expr {[dict get $ruleset gate_to_polycont] + 0.15}]

# A finger under 1.5 um has no room for Metal2 straps between its gate bars, so
# its two columns are led out on Metal1 to pads beyond the bars, the left one
# past the reach of its group's gate bar.
set narrow_width 1.5
set narrow_left 1.35
set narrow_right 0.6
set narrow_margin 1.5

proc narrow {device} {
    global narrow_width
    expr {[dict get $device width] < $narrow_width}
}

proc unit_half {u} {
    global narrow_margin
    switch [dict get $u kind] {
        rppd - cmim {
            expr {[dict get $u span] / 2}
        }
        default {
            set device [dict get $u device]
            set half [half_width $device]
            if {[narrow $device]} {
                set half [expr {$half + $narrow_margin}]
            }
            return $half
        }
    }
}

proc unit_height {u} {
    switch [dict get $u kind] {
        rppd - cmim {
            dict get $u height
        }
        default {
            dict get $u device width
        }
    }
}

# the nets a unit takes to the tracks above and below its row
proc unit_sides {u} {
    switch [dict get $u kind] {
        rppd - cmim {
            list [dict get $u up] [dict get $u down]
        }
        default {
            list [list [dict get $u high]] [list [dict get $u low] [dict get $u gate]]
        }
    }
}

proc side_nets {units} {
    set up {}
    set down {}
    foreach u $units {
        lassign [unit_sides $u] ups downs
        foreach net $ups {
            if {[lsearch -exact $up $net] < 0} {
                lappend up $net
            }
        }
        foreach net $downs {
            if {[lsearch -exact $down $net] < 0} {
                lappend down $net
            }
        }
    }
    list $up $down
}

proc band {count} {
    global track_pitch track_clear
    expr {$count ? $track_clear + $track_pitch * ($count - 1) + 0.15 : 0}
}

proc row_height {units} {
    set height 0
    foreach u $units {
        set height [expr {max($height, [unit_height $u])}]
    }
    return $height
}

proc narrow_straps {device x y0} {
    global gate_offset narrow_left narrow_right
    set width [dict get $device width]
    set left [expr {$x + [column $device 0] - 0.15}]
    set right [expr {$x + [column $device 1] + 0.15}]
    set y [expr {$y0 + $width / 2}]
    set inner_x [expr {$left - $narrow_left}]
    set outer_x [expr {$right + $narrow_right}]
    rectangle m1 [expr {$inner_x - 0.15}] [expr {$y - 0.08}] [expr {$x + [column $device 0]}] [expr {$y + 0.08}]
    rectangle m1 [expr {$x + [column $device 1]}] [expr {$y - 0.08}] [expr {$outer_x + 0.15}] [expr {$y + 0.08}]
    foreach pad [list $inner_x $outer_x] {
        via via1 $pad $y 0.2 0.2 0.1
    }
    set gate_low [expr {$y0 - $gate_offset}]
    set gate_high [expr {$y0 + $width + $gate_offset}]
    foreach level [list $gate_low $gate_high] {
        rectangle m2 $left [expr {$level - 0.15}] $right [expr {$level + 0.15}]
    }
    dict create left $left right $right inner $y outer $y inner_x $inner_x outer_x $outer_x \
        gate_low $gate_low gate_high $gate_high
}

# Places a row with its diffusion from y0, starting at x, and records its
# stubs and track levels. Returns the right end of the row.
proc draw_row {index units x y0} {
    global unit_gap group_gap reach stubs levels gate_overhang track_pitch track_clear rows
    lassign [side_nets $units] up down
    set height [row_height $units]
    set bottom [expr {$y0 - $gate_overhang}]
    set top [expr {$y0 + $height + $gate_overhang}]
    foreach net $up {
        dict set levels $index up $net [expr {$top + $track_clear + $track_pitch * [lsearch $up $net]}]
    }
    foreach net $down {
        dict set levels $index down $net \
            [expr {$bottom - $track_clear - $track_pitch * [lsearch $down $net]}]
    }

    set groups {}
    set previous ""
    set overlays {}
    set start $x
    foreach u $units {
        set kind [dict get $u kind]
        if {[dict exists $u over]} {
            lappend overlays $u
            continue
        }
        if {$kind in {rppd cmim}} {
            set x [expr {$x + $group_gap + [unit_half $u]}]
            draw_$kind $index $u $x $y0
            set x [expr {$x + [unit_half $u]}]
            set previous ""
            continue
        }
        set device [dict get $u device]
        set half [unit_half $u]
        set gate [dict get $u gate]
        # a narrow unit's pads lie beside its gate bar, so it takes a bar of its own
        if {[narrow $device]} {
            set previous ""
        }
        set x [expr {$x + ($gate eq $previous ? $unit_gap : $group_gap) + $half}]
        place [mos $kind $device] $x [expr {$y0 + [dict get $device width] / 2}]
        if {[narrow $device]} {
            set s [narrow_straps $device $x $y0]
            lappend stubs [list $index up [dict get $u high] [dict get $s inner_x] [dict get $s inner]]
            lappend stubs [list $index down [dict get $u low] [dict get $s outer_x] [dict get $s outer]]
        } else {
            set s [straps $device $x $y0 1]
            lappend stubs [list $index up [dict get $u high] $x [dict get $s inner]]
            lappend stubs [list $index down [dict get $u low] $x [dict get $s outer]]
        }
        if {$gate ne $previous} {
            lappend groups [list $gate [dict get $s left] [dict get $s right] [dict get $s gate_low]]
        } else {
            lset groups end 2 [dict get $s right]
        }
        set x [expr {$x + $half}]
        set previous [expr {[narrow $device] ? "" : $gate}]
    }
    foreach group $groups {
        lassign $group gate left right y
        rectangle m2 [expr {$left - $reach}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        lappend stubs [list $index down $gate [expr {$left - $reach / 2}] $y]
    }

    # capacitors over the resistors, centred on the row
    set width 0
    foreach u $overlays {
        set width [expr {$width + [dict get $u span]}]
    }
    if {$width > $x - $start} {
        error "capacitors of [format %.2f $width] um do not fit over row $index of [format %.2f [expr {$x - $start}]] um"
    }
    set left [expr {($start + $x - $width) / 2}]
    foreach u $overlays {
        set centre [expr {$left + [dict get $u span] / 2}]
        draw_cmim $index $u $centre [expr {$y0 + ($height - [dict get $u height]) / 2}]
        set left [expr {$left + [dict get $u span]}]
    }
    dict set rows $index [list $bottom $top $x]
    return $x
}

# PASSIVE UNITS
# A resistor unit is one row of equal straight rppd segments. Each chain takes
# adjacent segments, joined in series on Metal2 at their ends, top and bottom in
# turn, and a dummy segment is shorted by Metal3 along it and tied to its net.

set segment_space 0.48
set head_margin 0.2
set clear [dict create]    ;# free columns between the segments of each row

proc resistor_unit {w l chains {dummy ""}} {
    global segment_space head_margin
    set count 0
    foreach chain $chains {
        incr count [lindex $chain 2]
    }
    if {$dummy ne ""} {
        incr count 2
    }
    set up {}
    set down {}
    foreach chain $chains {
        lassign $chain first last segments
        lappend down $first
        if {$segments % 2} {
            lappend up $last
        } else {
            lappend down $last
        }
    }
    if {$dummy ne ""} {
        lappend down $dummy
    }
    set cell [generate rppd w $w l $l m 1 nx $count bar 0 guard 0 doports 0]
    dict create kind rppd cell $cell w $w l $l chains $chains dummy $dummy count $count \
        span [expr {$count * $w + ($count - 1) * $segment_space + 2 * $head_margin}] \
        height [expr {$l + 0.2}] up [lsort -unique $up] down [lsort -unique $down]
}

# the segment's own Metal2 pad is under the least Metal2 area where a stub
# leaves it
proc end_pad {x y} {
    rectangle m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
}

proc draw_rppd {index u x y0} {
    global segment_space head_margin stubs clear
    dict with u {}
    set middle [expr {$y0 + $height / 2}]
    place $cell $x $middle
    set pitch [expr {$w + $segment_space}]
    set first_x [expr {$x - $span / 2 + $head_margin + $w / 2}]
    set ends(top) [expr {$middle + $l / 2 + 0.24}]
    set ends(low) [expr {$middle - $l / 2 - 0.24}]
    set position 0
    set segments [expr {$dummy eq "" ? $chains : [list dummy {*}$chains dummy]}]
    for {set k 0} {$k < $count - 1} {incr k} {
        dict lappend clear $index [expr {$first_x + ($k + 0.5) * $pitch}]
    }
    foreach entry $segments {
        set here [expr {$first_x + $position * $pitch}]
        if {$entry eq "dummy"} {
            vertical m3 $here $ends(low) $ends(top)
            end_pad $here $ends(top)
            end_pad $here $ends(low)
            lappend stubs [list $index down $dummy $here $ends(low)]
            incr position
            continue
        }
        lassign $entry first last length
        end_pad $here $ends(low)
        lappend stubs [list $index down $first $here $ends(low)]
        for {set k 1} {$k < $length} {incr k} {
            set side [expr {$k % 2 ? "top" : "low"}]
            horizontal m2 [expr {$here + ($k - 1) * $pitch}] [expr {$here + $k * $pitch}] $ends($side)
        }
        set tail [expr {$here + ($length - 1) * $pitch}]
        end_pad $tail [expr {$length % 2 ? $ends(top) : $ends(low)}]
        if {$length % 2} {
            lappend stubs [list $index up $last $tail $ends(top)]
        } else {
            lappend stubs [list $index down $last $tail $ends(low)]
        }
        incr position $length
    }
}

# A capacitor unit is one cap_cmim array. Its bottom plate is taken down from
# its left edge and its top plate on TopMetal1 to a stack right of it, both
# beside the lowest plate, and both go to tracks below the row.
set plate_reach 1.5

proc capacitor_unit {side nx ny bottom_net top_net} {
    global plate_reach
    set cell [generate cap_cmim w $side l $side nx $nx ny $ny bconnect 1 tconnect 1 doports 0]
    load $cell
    select top cell
    lassign [box values] left bottom right top
    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    dict create kind cmim cell $cell side $side width $width height $height \
        span [expr {$width + 2 * ($plate_reach + 1.0)}] up {} down [list $bottom_net $top_net] \
        bottom_net $bottom_net top_net $top_net
}

# Over a resistor row, each plate's stub leaves from the free column between
# two segments nearest to it, joined on Metal4.
proc drop {index x} {
    global clear
    if {![dict exists $clear $index]} {
        return $x
    }
    set best ""
    foreach column [dict get $clear $index] {
        if {$best eq "" || abs($column - $x) < abs($best - $x)} {
            set best $column
        }
    }
    return $best
}

proc draw_cmim {index u x y0} {
    global plate_reach stubs
    dict with u {}
    set left [expr {$x - $width / 2}]
    set right [expr {$x + $width / 2}]
    place $cell $x [expr {$y0 + $height / 2}]
    set y [expr {$y0 + min($side / 2, 3.0)}]

    set plate_x [expr {$left + 0.3}]
    set stub_x [drop $index $plate_x]
    stack $plate_x $y 4 5
    horizontal m4 $plate_x $stub_x $y
    via via3 $stub_x $y
    rectangle m2 [expr {$stub_x - 0.2}] [expr {$y - 0.2}] [expr {$stub_x + 0.2}] [expr {$y + 0.2}]
    lappend stubs [list $index down $bottom_net $stub_x $y]

    set stack_x [expr {$right + $plate_reach}]
    set stub_x [drop $index $stack_x]
    set y_top [expr {$y + 1.0}]
    stack $stack_x $y_top 4 5
    via via5 $stack_x $y_top 0.62 0.62 0.51
    rectangle m6 [expr {$right - min(3.0, $side / 2)}] [expr {$y_top - 0.9}] [expr {$stack_x + 0.82}] [expr {$y_top + 0.9}]
    horizontal m4 $stack_x $stub_x $y_top
    via via3 $stub_x $y_top
    rectangle m2 [expr {$stub_x - 0.2}] [expr {$y_top - 0.2}] [expr {$stub_x + 0.2}] [expr {$y_top + 0.2}]
    lappend stubs [list $index down $top_net $stub_x $y_top]
}

proc row_levels {units} {
    lassign [side_nets $units] up down
    list [band [llength $up]] [band [llength $down]]
}

# Rows from y up, each gaps(i) above row i. Returns the top of the last row and
# the right end of the widest.
proc stack_rows {row_list gaps x y} {
    global gate_overhang
    set right_end 0
    for {set index 0} {$index < [llength $row_list]} {incr index} {
        set units [lindex $row_list $index]
        lassign [row_levels $units] above below
        set y0 [expr {$y + $below + $gate_overhang}]
        set right_end [expr {max($right_end, [draw_row $index $units $x $y0])}]
        set y [expr {$y0 + [row_height $units] + $gate_overhang + $above}]
        if {$index < [llength $gaps]} {
            set y [expr {$y + [lindex $gaps $index]}]
        }
    }
    list $y $right_end
}

proc row_middle {index} {
    global rows
    lassign [dict get $rows $index] bottom top
    expr {($bottom + $top) / 2}
}

# CHANNEL

proc lane {net} {
    global channel_left nets track_pitch lane_of channel_right
    if {[info exists lane_of]} {
        if {![dict exists $lane_of $net]} {
            error "net $net has no lane in the channel"
        }
        return [expr {$channel_right - $track_pitch * [dict get $lane_of $net]}]
    }
    set index [lsearch -exact $nets $net]
    if {$index < 0} {
        error "net $net has no lane in the channel"
    }
    expr {$channel_left + $track_pitch * $index}
}

# Nets whose reaches are apart share a lane. Each net, lowest reach first, takes
# the lane nearest the rows that is free from 1 um below it, and the lanes are
# counted leftwards from channel_right. extra holds net and height pairs that
# the rows do not show, such as the ties of the rings.
proc pack_lanes {extra} {
    global levels lane_of lane_count
    set low [dict create]
    set high [dict create]
    set points $extra
    dict for {index sides} $levels {
        dict for {side tracks} $sides {
            dict for {net y} $tracks {
                lappend points $net $y
            }
        }
    }
    foreach {net y} $points {
        if {![dict exists $low $net] || $y < [dict get $low $net]} {
            dict set low $net $y
        }
        if {![dict exists $high $net] || $y > [dict get $high $net]} {
            dict set high $net $y
        }
    }
    # nets of one lowest reach in order of name, but the ports that leave at the edge
    # in the order that exit_at lists them, nearest the rows first
    global exit_at
    set ranked [lsort -integer -index 2 [lmap net [lsort [dict keys $low]] {
        list $net [dict get $low $net] [expr {[dict exists $exit_at $net] ? [lsearch [dict keys $exit_at] $net] : 1000}]
    }]]
    set lane_of [dict create]
    set lane_ends {}
    foreach entry [lsort -real -index 1 $ranked] {
        lassign $entry net bottom
        set chosen -1
        for {set k 0} {$k < [llength $lane_ends]} {incr k} {
            if {[lindex $lane_ends $k] + 1.0 < $bottom} {
                set chosen $k
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $lane_ends]
            lappend lane_ends 0
        }
        lset lane_ends $chosen [dict get $high $net]
        dict set lane_of $net $chosen
    }
    set lane_count [llength $lane_ends]
}

set reaches [dict create]
proc reach_column {net y} {
    global reaches
    dict lappend reaches $net $y
}

# every stub to its track, and every track left to its lane
proc route_tracks {} {
    global stubs levels
    set track_ends [dict create]
    foreach stub $stubs {
        lassign $stub index side net x y
        set track [dict get $levels $index $side $net]
        vertical m3 $x $y $track
        via via2 $x $y
        via via3 $x $track
        set key [list $index $side $net]
        if {![dict exists $track_ends $key] || [dict get $track_ends $key] < $x} {
            dict set track_ends $key $x
        }
    }
    dict for {key x} $track_ends {
        lassign $key index side net
        set track [dict get $levels $index $side $net]
        horizontal m4 [lane $net] $x $track
        via via3 [lane $net] $track
        reach_column $net $track
    }
}

# each lane from its lowest to its highest reach, and a pin on each port's lane.
# A port that exit_at names runs on to that height past the outer ring, and its
# pin sits there.
set exit_at [dict create]
proc finish_channel {ports} {
    global reaches exit_at
    foreach net $ports {
        if {![dict exists $reaches $net]} {
            error "port $net reaches no device"
        }
        if {[dict exists $exit_at $net]} {
            reach_column $net [dict get $exit_at $net]
        }
    }
    dict for {net ys} $reaches {
        vertical m3 [lane $net] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    }
    set index 1
    foreach net $ports {
        if {[dict exists $exit_at $net]} {
            exit_pin $net $index m3 [lane $net] [dict get $exit_at $net]
        } else {
            set ys [dict get $reaches $net]
            pin $net $index m3 [lane $net] [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
        }
        incr index
    }
    dict for {net ys} $reaches {
        if {$net ni $ports} {
            name_net $net m3 [lane $net] [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
        }
    }
}

# RINGS

# A ring's thick-oxide diffusion is 0.4 um wide, because Magic grows ThickGateOx
# around a 0.3 um tap to 0.84 um, under the 0.86 um of TGO.f.
proc ring {contact diffusion x0 y0 x1 y1} {
    foreach {left bottom right top} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
        rectangle $diffusion [expr {$left - 0.2}] [expr {$bottom - 0.2}] [expr {$right + 0.2}] [expr {$top + 0.2}]
        rectangle m1 [expr {$left - 0.2}] [expr {$bottom - 0.2}] [expr {$right + 0.2}] [expr {$top + 0.2}]
        rectangle $contact [expr {$left - 0.08}] [expr {$bottom - 0.08}] [expr {$right + 0.08}] [expr {$top + 0.08}]
    }
}

# a horizontal tap across a ring, to keep every device near a tap
proc strip {contact diffusion x0 x1 y} {
    rectangle $diffusion [expr {$x0 - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y + 0.2}]
    rectangle m1 [expr {$x0 - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y + 0.2}]
    rectangle $contact [expr {$x0 - 0.08}] [expr {$y - 0.08}] [expr {$x1 + 0.08}] [expr {$y + 0.08}]
}

# a ring's Metal1 joined to the column of its net
proc tie {net x y} {
    horizontal m1 [lane $net] $x $y 0.4
    stack [lane $net] $y 1 3
    reach_column $net $y
}

# The NMOS rows below first_pmos in a p+ ring with a tap between every two rows,
# the PMOS rows up to last_pmos in an n-well with an n+ ring, and everything in
# an outer p+ ring, with the channel packed left of rows_left. The rings are
# placed before the tracks, because the lanes are packed from the reaches of the
# tracks and of the ties of the rings.
proc block_right {first last} {
    global rows
    set right 0
    for {set index $first} {$index <= $last} {incr index} {
        set right [expr {max($right, [lindex [dict get $rows $index] 2])}]
    }
    return $right
}

proc enclose {first_pmos last_pmos} {
    global rows rows_left rows_top right_end track_pitch lane_count channel_right
    set margin 1.5
    set nmos_bottom [expr {[lindex [dict get $rows 0] 0] - $margin}]
    set nmos_top [expr {[lindex [dict get $rows [expr {$first_pmos - 1}]] 1] + $margin}]
    set nmos_right [expr {[block_right 0 [expr {$first_pmos - 1}]] + $margin}]
    set well_bottom [expr {[lindex [dict get $rows $first_pmos] 0] - $margin}]
    set well_top [expr {[lindex [dict get $rows $last_pmos] 1] + $margin}]
    set well_right [expr {[block_right $first_pmos $last_pmos] + $margin}]
    set outer_bottom 1.0

    global exit_at
    pack_lanes [list vss $nmos_bottom vdd $well_bottom vss $outer_bottom {*}$exit_at]
    set channel_right [expr {$rows_left - 1.0}]
    set outer_left [expr {$channel_right - $track_pitch * ($lane_count - 1) - 2.0}]

    route_tracks

    ring hvpsc hvpsd $rows_left $nmos_bottom $nmos_right $nmos_top
    tie vss $rows_left $nmos_bottom

    # a tap between every two NMOS rows, under their tracks, for the 20 um from a
    # device to a tap that LU.b allows
    for {set index 1} {$index < $first_pmos} {incr index} {
        set below [lindex [dict get $rows [expr {$index - 1}]] 1]
        set above [lindex [dict get $rows $index] 0]
        strip hvpsc hvpsd $rows_left $nmos_right [expr {($below + $above) / 2}]
    }

    rectangle nwell [expr {$rows_left - 1.0}] [expr {$well_bottom - 1.0}] \
        [expr {$well_right + 1.0}] [expr {$well_top + 1.0}]
    ring hvnsc hvnsd $rows_left $well_bottom $well_right $well_top
    tie vdd $rows_left $well_bottom

    set outer_right [expr {$right_end + 4.5}]
    set outer_top [expr {$rows_top + 2.5}]
    ring hvpsc hvpsd $outer_left $outer_bottom $outer_right $outer_top
    tie vss $outer_left $outer_bottom
}
