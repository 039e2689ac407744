random seed 1
drc off
units microns
set ruleset $sg13g2::ruleset

# DRAWING

proc on_grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rectangle {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc horizontal {layer x0 x1 y {width 0.3}} {
    rectangle $layer [expr {min($x0, $x1) - $width / 2}] [expr {$y - $width / 2}] \
        [expr {max($x0, $x1) + $width / 2}] [expr {$y + $width / 2}]
}

proc vertical {layer x y0 y1 {width 0.3}} {
    rectangle $layer [expr {$x - $width / 2}] [expr {min($y0, $y1) - $width / 2}] \
        [expr {$x + $width / 2}] [expr {max($y0, $y1) + $width / 2}]
}

proc via {type x y {width 0.2} {height 0.2} {margin 0.05}} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}}
    foreach metal [dict get $metals $type] {
        rectangle $metal [expr {$x - $width / 2 - $margin}] [expr {$y - $height / 2 - $margin}] \
            [expr {$x + $width / 2 + $margin}] [expr {$y + $height / 2 + $margin}]
    }
    rectangle $type [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# Stacked vias get 0.4 um pads, because a 0.3 um pad misses the minimum metal area.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y 0.2 0.2 0.1
    }
}

proc tap {contact diffusion x0 x1 y} {
    rectangle $diffusion [expr {$x0 - 0.07}] [expr {$y - 0.15}] [expr {$x1 + 0.07}] [expr {$y + 0.15}]
    rectangle m1 [expr {$x0 - 0.12}] [expr {$y - 0.2}] [expr {$x1 + 0.12}] [expr {$y + 0.2}]
    rectangle $contact $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# a label that names an inner net, for our own checks of the built GDS and for
# the top cell, which labels again the inner nets that benches read
set named [dict create]
proc name_net {name layer x y} {
    global named
    dict set named $name [list $layer [on_grid $x] [on_grid $y]]
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
        [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c $layer
}

proc pin {name index layer x y} {
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
        [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# A port's exit is its pin at the cell's edge, where the level above meets it.
# The generator writes them to a file that the top cell's generator reads.
set exits [dict create]
proc exit_pin {name index layer x y} {
    global exits
    pin $name $index $layer $x $y
    dict set exits $name [list $layer [on_grid $x] [on_grid $y]]
}

proc write_exits {cell path} {
    global exits named
    set file [open $path w]
    puts $file "# Written by layout/$cell.tcl (make layout): the layer, x and y in um of each port's"
    puts $file "# exit, and of each inner net's label. Do not edit."
    puts $file [list dict set exits $cell $exits]
    puts $file [list dict set labels $cell $named]
    close $file
}

# DEVICES

proc fingers {size} {
    set count [dict get $size ng]
    dict create width [expr {[dict get $size w] / $count}] count $count length [dict get $size l]
}

proc finger_pitch {device} {
    global ruleset
    expr {[dict get $device length] + 2 * [dict get $ruleset gate_to_diffcont]}
}

proc half_width {device} {
    global ruleset
    expr {[dict get $device count] * [finger_pitch $device] / 2 \
        + [dict get $ruleset contact_size] / 2 + [dict get $ruleset diff_surround]}
}

# contact column j of a device, counted from the left, relative to its centre
proc column {device j} {
    expr {($j - [dict get $device count] / 2.0) * [finger_pitch $device]}
}

# Magic names a generated cell by a short hash of its parameters and draws into
# a cell of that name if it exists, so two sizes can end up merged in one cell.
# A device whose name is taken is drawn by the kit's own procedure into a cell
# of a name of its own.
set generated [dict create]
set made [dict create]
proc generate {device args} {
    global generated made
    set key [list $device {*}$args]
    if {[dict exists $made $key]} {
        return [dict get $made $key]
    }
    set parameters [magic::gencell_defaults $device sg13g2 [dict create {*}$args]]
    set cell ${device}_[magic::get_gencell_hash $parameters]
    if {[dict exists $generated $cell]} {
        set cell ${cell}_[dict size $generated]
        suspendall
        cellname create $cell
        pushstack $cell
        sg13g2::${device}_draw $parameters
        property library sg13g2
        property gencell $device
        property parameters $parameters
        popstack
        resumeall
    } else {
        set cell [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    dict set generated $cell $key
    dict set made $key $cell
    return $cell
}

proc mos_cell {kind device} {
    generate $kind w [dict get $device width] l [dict get $device length] \
        nf [dict get $device count] m 1 guard 0 topc 1 botc 1 conn_gates 1 full_metal 1 \
        viagate 100 viasrc 0 viadrn 0 doports 0
}

# STRAPS
# Every device gets two Metal2 straps across its fingers, the inner one (facing
# the other row) on the drain columns and the outer one on the source columns,
# and a Metal2 bar on the gate contacts at each end. The straps stay 0.24 um
# from the bars (M2.e).

set gate_offset [dict get $ruleset gate_to_polycont]

proc straps {device x y0 inner_up} {
    global gate_offset
    set width [dict get $device width]
    set count [dict get $device count]
    set left [expr {$x + [column $device 0] - 0.15}]
    set right [expr {$x + [column $device $count] + 0.15}]
    set low [list [expr {$y0 + 0.17}] [expr {$y0 + $width / 2 - 0.15}]]
    set high [list [expr {$y0 + $width / 2 + 0.15}] [expr {$y0 + $width - 0.17}]]
    if {$inner_up} {
        set inner $high
        set outer $low
    } else {
        set inner $low
        set outer $high
    }
    foreach band [list $inner $outer] first {0 1} {
        lassign $band bottom top
        rectangle m2 $left $bottom $right $top
        for {set j $first} {$j <= $count} {incr j 2} {
            via via1 [expr {$x + [column $device $j]}] [expr {($bottom + $top) / 2}] \
                0.2 [expr {$top - $bottom - 0.1}]
        }
    }
    set gate_low [expr {$y0 - $gate_offset}]
    set gate_high [expr {$y0 + $width + $gate_offset}]
    foreach y [list $gate_low $gate_high] {
        rectangle m2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    dict create left $left right $right inner_span $inner \
        inner [expr {([lindex $inner 0] + [lindex $inner 1]) / 2}] \
        outer [expr {([lindex $outer 0] + [lindex $outer 1]) / 2}] \
        gate_low $gate_low gate_high $gate_high
}
