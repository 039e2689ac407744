source build/layout/tia_amp.params.tcl

source layout/draw.tcl
source layout/rows.tcl

# DEVICES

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

# FLOORPLAN
# From the bottom: the output stage, the tail and the NMOS mirror and cascodes,
# the input pair in its p+ ring, and the PMOS sources and cascodes in an n-well
# with an n+ ring. cc sits left of the channel.

set nets {hi vss out pd vdd vbn vcp vbp mir m1 m2 tail f2 f1 vref in}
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
set rows_left [expr {$channel_left + $track_pitch * [llength $nets] + 1.0}]

cellname create tia_amp
load tia_amp

set stubs {}
set levels [dict create]
set rows [dict create]
lassign [stack_rows $row_list $block_gap $rows_left 3.0] rows_top right_end

# STUBS AND TRACKS

route_tracks

# RINGS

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
# Every port leaves at the bottom edge, below the outer ring, but in, which
# leaves at the top edge, so that no lane of in crosses the tracks of out.

foreach net $ports {
    dict set exit_at $net [expr {$net eq "in" ? $outer_top + 1.0 : 0.0}]
}
finish_channel $ports
write_exits tia_amp build/layout/tia_amp.exits.tcl

gds write build/layout/tia_amp.magic.gds
quit -noprompt
