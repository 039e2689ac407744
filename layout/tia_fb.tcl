source build/layout/tia_fb.params.tcl

source layout/draw.tcl

# DEVICES

set switch_n [fingers $sw_nmos]
set switch_p [fingers $sw_pmos]
set inverter_n [fingers $inv_nmos]
set inverter_p [fingers $inv_pmos]

set cell_switch_n [mos_cell sg13_hv_nmos $switch_n]
set cell_switch_p [mos_cell sg13_hv_pmos $switch_p]
set cell_inverter_n [mos_cell sg13_hv_nmos $inverter_n]
set cell_inverter_p [mos_cell sg13_hv_pmos $inverter_p]

set unit_count [expr {[tcl::mathop::+ {*}$units] + 2}]
set cell_resistor [magic::gencell_makecell sg13g2::rppd w $unit_w l $unit_l m 1 \
    nx $unit_count bar 0 guard 0 doports 0]

set capacitor_cells {}
foreach side $cf_side count $cf_count {
    lappend capacitor_cells [magic::gencell_makecell sg13g2::cap_cmim w $side l $side \
        nx 1 ny $count bconnect 1 tconnect 1 doports 0]
}

cellname create tia_fb
load tia_fb

# FLOORPLAN
# Switches and inverters sit in four columns, NMOS below and PMOS above in one
# n-well, with the resistor row to their right and the capacitors on top.

set branches [llength $units]
set switch_half [expr {max([half_width $switch_n], [half_width $switch_p])}]
set inverter_half [expr {max([half_width $inverter_n], [half_width $inverter_p])}]
set switch_gap 2.0
set column_gap 2.0
set column_pitch [expr {2 * $switch_half + $switch_gap + 2 * $inverter_half + $column_gap}]
set block_left 0.0
set block_right [expr {$branches * $column_pitch - $column_gap}]

set y_vss 0.0
set y_nmos [expr {$y_vss + 1.2}]
set nmos_height [expr {max([dict get $switch_n width], [dict get $inverter_n width])}]
set pmos_height [expr {max([dict get $switch_p width], [dict get $inverter_p width])}]
set y_pmos [expr {$y_nmos + $nmos_height + 2.2}]
set y_vdd [expr {$y_pmos + $pmos_height + 1.0}]
set well_bottom [expr {$y_pmos - 0.8}]
set well_top [expr {$y_vdd + 0.8}]

# Metal4 tracks over the PMOS row carry out and the branch nodes. x1 to x3 leave
# upward at the resistor row, so the node that leaves furthest right takes the
# lowest of them and no track crosses another.
set track_order {out 0 3 2 1}
foreach name $track_order {
    set track_y($name) [expr {$y_pmos + 1.0 + [lsearch $track_order $name]}]
}

# SWITCHES AND INVERTERS

rectangle nwell [expr {$block_left - 0.8}] $well_bottom [expr {$block_right + 0.8}] $well_top
tap hvpsc hvpsd $block_left $block_right $y_vss
tap hvnsc hvnsd $block_left $block_right $y_vdd

for {set k 0} {$k < $branches} {incr k} {
    set x0 [expr {$block_left + $k * $column_pitch}]
    set x_switch [expr {$x0 + $switch_half}]
    set x_gap [expr {$x0 + 2 * $switch_half + $switch_gap / 2}]
    set x_inverter [expr {$x0 + 2 * $switch_half + $switch_gap + $inverter_half}]

    place $cell_switch_n $x_switch [expr {$y_nmos + [dict get $switch_n width] / 2}]
    place $cell_switch_p $x_switch [expr {$y_pmos + [dict get $switch_p width] / 2}]
    place $cell_inverter_n $x_inverter [expr {$y_nmos + [dict get $inverter_n width] / 2}]
    place $cell_inverter_p $x_inverter [expr {$y_pmos + [dict get $inverter_p width] / 2}]

    set mn [straps $switch_n $x_switch $y_nmos 1]
    set mp [straps $switch_p $x_switch $y_pmos 0]
    set mni [straps $inverter_n $x_inverter $y_nmos 1]
    set mpi [straps $inverter_p $x_inverter $y_pmos 0]

    # switch drains, xk
    set node_x($k) [expr {$x_switch - 0.8}]
    vertical m3 $node_x($k) [dict get $mn inner] [expr {max([dict get $mp inner], $track_y($k))}]
    via via2 $node_x($k) [dict get $mn inner]
    via via2 $node_x($k) [dict get $mp inner]
    via via3 $node_x($k) $track_y($k)

    # switch sources, out
    set out_x($k) [expr {$x_switch + 0.8}]
    vertical m3 $out_x($k) [dict get $mn outer] [expr {max([dict get $mp outer], $track_y(out))}]
    via via2 $out_x($k) [dict get $mn outer]
    via via2 $out_x($k) [dict get $mp outer]
    via via3 $out_x($k) $track_y(out)

    # inverter output sbk to the PMOS switch gate
    foreach inverter [list $mni $mpi] {
        lassign [dict get $inverter inner_span] bottom top
        rectangle m2 [expr {$x_gap - 0.15}] $bottom [dict get $inverter left] $top
        via via2 $x_gap [dict get $inverter inner]
    }
    horizontal m2 [dict get $mp right] $x_gap [dict get $mp gate_low]
    via via2 $x_gap [dict get $mp gate_low]
    vertical m3 $x_gap [dict get $mni inner] [dict get $mpi inner]

    # sk to the NMOS gates and the PMOS inverter gate
    horizontal m2 [dict get $mn left] [dict get $mni right] [dict get $mn gate_low]
    via via2 $x_gap [dict get $mn gate_low]
    vertical m3 $x_inverter [dict get $mni gate_high] [dict get $mpi gate_low]
    via via2 $x_inverter [dict get $mni gate_high]
    via via2 $x_inverter [dict get $mpi gate_low]
    set select_x($k) $x_gap
    set select_y($k) [dict get $mn gate_low]

    # inverter supplies
    vertical m3 $x_inverter $y_vss [dict get $mni outer]
    via via2 $x_inverter [dict get $mni outer]
    stack $x_inverter $y_vss 1 3
    vertical m3 $x_inverter [dict get $mpi outer] $y_vdd
    via via2 $x_inverter [dict get $mpi outer]
    stack $x_inverter $y_vdd 1 3
}

# RESISTOR ROW
# The units of the binary-weighted branches are interleaved in one row
# (D 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 D for 1, 2, 4 and 8 units), so the gain
# steps follow unit matching. Branch k takes every slot that is an odd multiple
# of half its spacing.

set order {}
set slots [expr {$unit_count - 2}]
for {set slot 1} {$slot <= $slots} {incr slot} {
    set branch D
    for {set k 0} {$k < $branches} {incr k} {
        set spacing [expr {($slots + 1) / [lindex $units $k]}]
        if {$slot % $spacing == $spacing / 2} {
            set branch $k
        }
    }
    lappend order $branch
}
set order [concat D $order D]
for {set k 0} {$k < $branches} {incr k} {
    if {[llength [lsearch -all $order $k]] != [lindex $units $k]} {
        error "units $units do not interleave as binary weights"
    }
}

set row [place $cell_resistor 0 0]
select cell $row
lassign [box values] left bottom right top
delete
select clear
set row_width [expr {$right - $left}]
set row_height [expr {$top - $bottom}]
set unit_pitch [expr {($row_width - $unit_w) / ($unit_count - 1)}]
set terminal [expr {$row_height / 2 - [dict get $ruleset poly_surround] \
    - [dict get $ruleset contact_size] / 2}]

set row_left [expr {$block_right + 2.2}]
set row_right [expr {$row_left + $row_width}]
set y_row [expr {($y_vss + $well_top) / 2}]
set y_top [expr {$y_row + $terminal}]
set y_low [expr {$y_row - $terminal}]
place $cell_resistor [expr {$row_left + $row_width / 2}] $y_row
for {set u 0} {$u < $unit_count} {incr u} {
    set unit_x($u) [expr {$row_left + $unit_w / 2 + $u * $unit_pitch}]
}

# Unit ends are joined on Metal3 tracks above and below the row, reached by
# Metal2 stubs from the terminals.
proc track {side level} {
    global y_top y_low
    if {$side eq "top"} {
        expr {$y_top + 1.0 + 0.6 * $level}
    } else {
        expr {$y_low - 1.0 - 0.6 * $level}
    }
}

proc stub {side u y} {
    global unit_x y_top y_low
    vertical m2 $unit_x($u) [expr {$side eq "top" ? $y_top : $y_low}] $y
    via via2 $unit_x($u) $y
}

# series chains, each leaving in at the top of its first unit
set used(top) 0
set used(low) 0
set in_units {}
for {set k [expr {$branches - 1}]} {$k >= 0} {incr k -1} {
    set members [lsearch -all $order $k]
    lappend in_units [lindex $members 0]
    set side low
    set level(top) -1
    set level(low) -1
    for {set i 1} {$i < [llength $members]} {incr i} {
        if {$level($side) < 0} {
            set level($side) $used($side)
            incr used($side)
        }
        set y [track $side $level($side)]
        set first [lindex $members [expr {$i - 1}]]
        set second [lindex $members $i]
        stub $side $first $y
        stub $side $second $y
        horizontal m3 $unit_x($first) $unit_x($second) $y
        set side [expr {$side eq "top" ? "low" : "top"}]
    }
    set exit_unit($k) [lindex $members end]
    set exit_side($k) $side
}

# in on the outermost top track
set in_units [lsort -integer $in_units]
set in_y [track top $used(top)]
foreach u $in_units {
    stub top $u $in_y
}
horizontal m3 $unit_x([lindex $in_units 0]) $unit_x([lindex $in_units end]) $in_y

# dummies to vss on the outermost low track
set vss_y [track low $used(low)]
set x_tie [expr {$block_right + 1.0}]
foreach u [list 0 [expr {$unit_count - 1}]] {
    vertical m2 $unit_x($u) $y_top $vss_y
    via via2 $unit_x($u) $vss_y
}
horizontal m3 $x_tie $unit_x([expr {$unit_count - 1}]) $vss_y
vertical m3 $x_tie $vss_y $y_vss
rectangle m1 $block_right [expr {$y_vss - 0.2}] [expr {$x_tie + 0.2}] [expr {$y_vss + 0.2}]
stack $x_tie $y_vss 1 3

# select inputs down to the bottom edge, below the resistor row's lowest track and
# below the NMOS tap row, whichever is lower
set y_bottom [expr {min($vss_y, $y_vss - 1.0)}]
for {set k 0} {$k < $branches} {incr k} {
    vertical m3 $select_x($k) $y_bottom $select_y($k)
}

# branch nodes from the switches to the chain ends
for {set k 0} {$k < $branches} {incr k} {
    set x $unit_x($exit_unit($k))
    set y_end [expr {$exit_side($k) eq "top" ? $y_top : $y_low}]
    set exit_y($k) [expr {$exit_side($k) eq "top" ? $y_top + 0.25 : $y_low - 0.25}]
    vertical m2 $x $y_end $exit_y($k)
    stack $x $exit_y($k) 2 4
    horizontal m4 $node_x($k) $x $track_y($k)
    vertical m4 $x $track_y($k) $exit_y($k)
}

# out bus
set x_left [expr {$block_left - 0.8}]
horizontal m4 $x_left $out_x([expr {$branches - 1}]) $track_y(out)

# CAPACITORS
# Columns from the left hold C0, C1, then C3 with C2 above it, the last column
# flush with the right end of the resistor row so that x2 and x3 rise straight
# into their plates.

set cap_gap 1.0
set plate_margin 0.6
set y_caps [expr {$in_y + 3.2}]
for {set k 0} {$k < $branches} {incr k} {
    set cap_width($k) [expr {[lindex $cf_side $k] + 2 * $plate_margin}]
    set cap_height($k) [expr {[lindex $cf_count $k] * ($cap_width($k) + $plate_margin) \
        - $plate_margin}]
}
set last_column [expr {max($cap_width(2), $cap_width(3))}]
set cap_x(3) [expr {$row_right - $cap_width(3)}]
set cap_y(3) $y_caps
set cap_x(2) [expr {$row_right - $cap_width(2)}]
set cap_y(2) [expr {$y_caps + $cap_height(3) + $cap_gap}]
set cap_x(1) [expr {$row_right - $last_column - $cap_gap - $cap_width(1)}]
set cap_y(1) $y_caps
set cap_x(0) [expr {$cap_x(1) - $cap_gap - $cap_width(0)}]
set cap_y(0) $y_caps
for {set k 0} {$k < $branches} {incr k} {
    place [lindex $capacitor_cells $k] [expr {$cap_x($k) + $cap_width($k) / 2}] \
        [expr {$cap_y($k) + $cap_height($k) / 2}]
}

# bottom plates, xk
set plate_via(0) [list $node_x(0) [expr {$y_caps + 0.3}]]
set plate_via(1) [list [expr {$cap_x(1) + $cap_width(1) - 0.4}] [expr {$y_caps + 0.3}]]
set plate_via(2) [list $unit_x($exit_unit(2)) [expr {$cap_y(2) + 0.3}]]
set plate_via(3) [list $unit_x($exit_unit(3)) [expr {$y_caps + 0.3}]]
for {set k 0} {$k < $branches} {incr k} {
    lassign $plate_via($k) x y
    if {$x < $cap_x($k) + 0.3 || $x > $cap_x($k) + $cap_width($k) - 0.3} {
        error "x$k misses the plate of C$k"
    }
    via via4 $x $y
}
vertical m4 $node_x(0) $track_y(0) [lindex $plate_via(0) 1]
vertical m4 $unit_x($exit_unit(1)) $exit_y(1) [lindex $plate_via(1) 1]
horizontal m4 $unit_x($exit_unit(1)) [lindex $plate_via(1) 0] [lindex $plate_via(1) 1]
vertical m4 $unit_x($exit_unit(2)) $exit_y(2) [lindex $plate_via(2) 1]
vertical m4 $unit_x($exit_unit(3)) $exit_y(3) [lindex $plate_via(3) 1]

# top plates, in
proc plate {k} {
    global cap_x cap_y cap_width cap_height
    list [expr {$cap_x($k) + 0.8}] [expr {$cap_y($k) + 0.8}] \
        [expr {$cap_x($k) + $cap_width($k) - 0.8}] [expr {$cap_y($k) + $cap_height($k) - 0.8}]
}
foreach {a b} {0 1 1 3} {
    rectangle m6 [expr {[lindex [plate $a] 2] - 1.0}] [expr {$y_caps + 2.0}] \
        [expr {[lindex [plate $b] 0] + 1.0}] [expr {$y_caps + 6.0}]
}
lassign [plate 3] left bottom right top
rectangle m6 [expr {$right - 6.0}] [expr {$top - 1.0}] [expr {$right - 2.0}] \
    [expr {[lindex [plate 2] 1] + 1.0}]

set x_in $unit_x([lindex $in_units 0])
set y_stack [expr {$in_y + 1.2}]
vertical m3 $x_in $in_y $y_stack
stack $x_in $y_stack 3 5
via via5 $x_in $y_stack 0.62 0.62 0.51
rectangle m6 [expr {$x_in - 0.82}] [expr {$y_stack - 0.82}] \
    [expr {max($x_in + 0.82, $left + 2.0)}] [expr {$y_caps + 4.0}]

# PORTS
# Every port leaves at the bottom edge on Metal3: out, vdd and vss down the left
# side, the selects under their switches, and in down the right side of the
# resistor row, furthest from out.

set x_in_exit [expr {$row_right + 1.0}]
horizontal m3 $unit_x([lindex $in_units end]) $x_in_exit $in_y
vertical m3 $x_in_exit $in_y $y_bottom

via via3 $x_left $track_y(out)
vertical m3 $x_left $track_y(out) $y_bottom

set x_vdd_exit [expr {$x_left - 0.6}]
horizontal m1 $x_vdd_exit $block_left $y_vdd 0.4
stack $x_vdd_exit $y_vdd 1 3
vertical m3 $x_vdd_exit $y_vdd $y_bottom

set x_vss_exit [expr {$x_left - 1.2}]
horizontal m1 $x_vss_exit $block_left $y_vss 0.4
stack $x_vss_exit $y_vss 1 3
vertical m3 $x_vss_exit $y_vss $y_bottom

exit_pin in 1 m3 $x_in_exit $y_bottom
exit_pin out 2 m3 $x_left $y_bottom
for {set k 0} {$k < $branches} {incr k} {
    exit_pin s$k [expr {3 + $k}] m3 $select_x($k) $y_bottom
}
for {set k 0} {$k < $branches} {incr k} {
    name_net x$k m4 $node_x($k) $track_y($k)
}
exit_pin vdd [expr {3 + $branches}] m3 $x_vdd_exit $y_bottom
exit_pin vss [expr {4 + $branches}] m3 $x_vss_exit $y_bottom
write_exits tia_fb build/layout/tia_fb.exits.tcl

gds write build/layout/tia_fb.magic.gds
quit -noprompt
