source build/layout/tia_amp.params.tcl

source layout/draw.tcl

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

set cells [dict create]

proc mos {kind device} {
    global cells
    set key [list $kind {*}[dict values $device]]
    if {![dict exists $cells $key]} {
        dict set cells $key [mos_cell sg13_hv_$kind $device]
    }
    dict get $cells $key
}

# MI1 and MI2 common-centroid in two rows, ABBA over BAAB
set pair_fingers [expr {[dict get $input ng] / 4}]
set pair_unit [unit_device $input $pair_fingers]
set pair_dummy [unit_device $input 1]
set mi1 [unit nmos $pair_unit in f1 tail]
set mi2 [unit nmos $pair_unit vref f2 tail]
set end [unit nmos $pair_dummy vss vss vss]
if {[unit_count $input $pair_fingers] != 4} {
    error "the input pair needs a multiple of 4 fingers"
}
set pair_rows [list [list $end $mi1 $mi2 $mi2 $mi1 $end] [list $end $mi2 $mi1 $mi1 $mi2 $end]]

# the other rows, from the bottom
set output_row [list \
    [unit nmos [unit_device $sink [dict get $sink ng]] vbn out vss] \
    [unit nmos [unit_device $follower [dict get $follower ng]] hi out vdd] \
    [unit nmos [unit_device $pulldown [dict get $pulldown ng]] pd out vss] \
    [unit nmos [unit_device $pulldown [dict get $pulldown ng]] pd hi vss]]
set mirror_row [concat \
    [list [unit nmos [unit_device $tail [dict get $tail ng]] vbn tail vss]] \
    [interleave nmos $mirror 1 {m2 m1 vss} {m2 m2 vss} vss] \
    [interleave nmos $ncascode 1 {mir hi m1} {mir mir m2} vss]]
set source_row [interleave pmos $source [expr {[dict get $source ng] / 4}] \
    {vbp f1 vdd} {vbp f2 vdd} vdd]
set cascode_row [interleave pmos $pcascode [expr {[dict get $pcascode ng] / 5}] \
    {vcp hi f1} {vcp mir f2} vdd]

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

proc side_nets {units} {
    set up {}
    set down {}
    foreach u $units {
        foreach {side key} {up high down low down gate} {
            set net [dict get $u $key]
            if {[lsearch -exact [set $side] $net] < 0} {
                lappend $side $net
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
        set height [expr {max($height, [dict get $u device width])}]
    }
    return $height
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
    foreach u $units {
        set device [dict get $u device]
        set half [half_width $device]
        set gate [dict get $u gate]
        set x [expr {$x + ($gate eq $previous ? $unit_gap : $group_gap) + $half}]
        place [mos [dict get $u kind] $device] $x [expr {$y0 + [dict get $device width] / 2}]
        set s [straps $device $x $y0 1]
        lappend stubs [list $index up [dict get $u high] $x [dict get $s inner]]
        lappend stubs [list $index down [dict get $u low] $x [dict get $s outer]]
        if {$gate ne $previous} {
            lappend groups [list $gate [dict get $s left] [dict get $s right] [dict get $s gate_low]]
        } else {
            lset groups end 2 [dict get $s right]
        }
        set x [expr {$x + $half}]
        set previous $gate
    }
    foreach group $groups {
        lassign $group gate left right y
        rectangle m2 [expr {$left - $reach}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        lappend stubs [list $index down $gate [expr {$left - $reach / 2}] $y]
    }
    dict set rows $index [list $bottom $top $x]
    return $x
}

proc row_levels {units} {
    lassign [side_nets $units] up down
    list [band [llength $up]] [band [llength $down]]
}

# FLOORPLAN
# From the bottom: the output stage, the tail and the NMOS mirror and cascodes,
# the input pair in its p+ ring, and the PMOS sources and cascodes in an n-well
# with an n+ ring. cc sits left of the channel.

set nets {hi vss out vdd pd vbn vcp vbp mir m1 m2 tail f2 f1 vref in}
set ports {in vref pd vbn vbp vcp out vdd vss}

set row_list [list $output_row $mirror_row {*}$pair_rows $source_row $cascode_row]
set block_gap {0.5 4.0 0.5 5.0 0.5}

# Magic's cap_cmim generator puts no Vmim on a plate under 1.7 um, which would
# leave the top plate open.
if {$cc_side < 1.7} {
    error "cc of $cc_side um is under the 1.7 um whose top plate the generator contacts"
}

# cc is measured before the top cell is made. Its lowest unit is a square as
# wide as the whole cell.
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cc_side l $cc_side \
    nx 1 ny $cc_count bconnect 1 tconnect 1 doports 0]
load $cap_cell
select top cell
lassign [box values] left bottom right top
set cap_width [expr {$right - $left}]
set cap_height [expr {$top - $bottom}]
set cap_left 3.0
set cap_right [expr {$cap_left + $cap_width}]
set channel_left [expr {$cap_right + 3.0}]
proc lane {net} {
    global channel_left nets track_pitch
    expr {$channel_left + $track_pitch * [lsearch $nets $net]}
}
set rows_left [expr {$channel_left + $track_pitch * [llength $nets] + 1.0}]

cellname create tia_amp
load tia_amp

set stubs {}
set levels [dict create]
set rows [dict create]
set y 3.0
set right_end 0
for {set index 0} {$index < [llength $row_list]} {incr index} {
    set units [lindex $row_list $index]
    lassign [row_levels $units] above below
    set y0 [expr {$y + $below + $gate_overhang}]
    set right_end [expr {max($right_end, [draw_row $index $units $rows_left $y0])}]
    set y [expr {$y0 + [row_height $units] + $gate_overhang + $above}]
    if {$index < [llength $block_gap]} {
        set y [expr {$y + [lindex $block_gap $index]}]
    }
}
set rows_top $y

# STUBS AND TRACKS

set reaches [dict create]
proc reach_column {net y} {
    global reaches
    dict lappend reaches $net $y
}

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

# a ring's Metal1 joined to the column of its net
proc tie {net x y} {
    horizontal m1 [lane $net] $x $y 0.4
    stack [lane $net] $y 1 3
    reach_column $net $y
}

set ring_margin 1.5
set pair_bottom [expr {[lindex [dict get $rows 2] 0] - $ring_margin}]
set pair_top [expr {[lindex [dict get $rows 3] 1] + $ring_margin}]
set pair_right [expr {max([lindex [dict get $rows 2] 2], [lindex [dict get $rows 3] 2]) + $ring_margin}]
ring hvpsc hvpsd $rows_left $pair_bottom $pair_right $pair_top
tie vss $rows_left $pair_bottom

set well_bottom [expr {[lindex [dict get $rows 4] 0] - $ring_margin}]
set well_top [expr {[lindex [dict get $rows 5] 1] + $ring_margin}]
set well_right [expr {$right_end + $ring_margin}]
rectangle nwell [expr {$rows_left - 1.0}] [expr {$well_bottom - 1.0}] \
    [expr {$well_right + 1.0}] [expr {$well_top + 1.0}]
ring hvnsc hvnsd $rows_left $well_bottom $well_right $well_top
tie vdd $rows_left $well_bottom

set outer_right [expr {$right_end + 4.5}]
set outer_top [expr {max($rows_top, $well_top + 1.0) + 2.5}]
ring hvpsc hvpsd 1.0 1.0 $outer_right $outer_top
tie vss 1.0 1.0

# CC
# Its bottom plate (vss) is reached by Metal4 from the plate's edge, its top
# plate (hi) by TopMetal1 to a stack beside it. Both wires cross the channel in
# the tail row, where no track runs, 0.5 um either side of the middle of the
# lowest unit.

proc row_middle {index} {
    global rows
    lassign [dict get $rows $index] bottom top
    expr {($bottom + $top) / 2}
}

set y_cap [row_middle 1]
set y_vss [expr {$y_cap - 0.5}]
set y_hi [expr {$y_cap + 0.5}]
place $cap_cell [expr {$cap_left + $cap_width / 2}] [expr {$y_cap + ($cap_height - $cap_width) / 2}]

set x_plate [expr {$cap_right - 0.3}]
via via4 $x_plate $y_vss
horizontal m4 $x_plate [lane vss] $y_vss
via via3 [lane vss] $y_vss
reach_column vss $y_vss

set x_hi [expr {$cap_right + 1.5}]
stack $x_hi $y_hi 4 5
via via5 $x_hi $y_hi 0.62 0.62 0.51
rectangle m6 [expr {$cap_right - min(3.0, $cap_width / 2)}] [expr {$y_hi - 0.9}] \
    [expr {$x_hi + 0.82}] [expr {$y_hi + 0.9}]
horizontal m4 $x_hi [lane hi] $y_hi
via via3 [lane hi] $y_hi
reach_column hi $y_hi

# CHANNEL AND PORTS

dict for {net ys} $reaches {
    vertical m3 [lane $net] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}
set index 1
foreach net $ports {
    if {![dict exists $reaches $net]} {
        error "port $net reaches no device"
    }
    set ys [dict get $reaches $net]
    pin $net $index m3 [lane $net] [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
    incr index
}

gds write build/layout/tia_amp.magic.gds
quit -noprompt
