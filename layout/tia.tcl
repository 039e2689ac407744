# Magic keeps the first of two subcells of one name that two GDS files share, so a
# device drawn differently under one name would fail the LVS of tia.

source layout/draw.tcl

set parts {tia_amp tia_fb tia_bias tia_dec}
set exits [dict create]
set labels [dict create]
foreach part $parts {
    source build/layout/$part.exits.tcl
}
gds readonly true
foreach part $parts {
    gds read build/layout/$part.gds
}

proc extent {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return $values
}
foreach part $parts {
    set bounds($part) [extent $part]
}

cellname create tia
load tia

# WIRES
# Signals are 0.3 um wide at a 0.6 um pitch; vdd and vss are 4 um wide, 0.6 um
# from their neighbours, and meet on arrays of vias.
set signal 0.3
set strap 4.0
set space 0.3
proc width {net} {
    global signal strap
    expr {$net in {vdd vss} ? $strap : $signal}
}

# PLACEMENT
# tia_fb is mirrored so that its in sits over that of tia_amp, and in alone
# takes no track.
proc exit_of {part net} {
    global exits
    lassign [dict get $exits $part $net] layer x y
    list $x $y
}
proc place_at {part x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        set name [getcell $part child 0 0 parent [on_grid $x]um [on_grid $y]um]
    } else {
        set name [getcell $part $orientation child 0 0 parent [on_grid $x]um [on_grid $y]um]
    }
    return $name
}

# BANDS
# A band's tracks, listed from the top, are stacked up from y. Returns a dict of
# net to track height, and the band's top.
proc gap {first second} {
    global space
    expr {[width $first] > 1 || [width $second] > 1 ? 0.6 : $space}
}

proc stack_band {order y} {
    set heights [dict create]
    set previous ""
    foreach net [lreverse $order] {
        if {$previous ne ""} {
            set y [expr {$y + [gap $previous $net]}]
        }
        set w [width $net]
        dict set heights $net [expr {$y + $w / 2}]
        set y [expr {$y + $w}]
        set previous $net
    }
    list $heights $y
}

# the exit drops from its cell to its track, on two cuts where the track is a
# supply's
proc drop {net x y_exit y_track} {
    set w [width $net]
    if {$w > 1} {
        vertical m3 $x [expr {$y_track - $w / 2 + 0.5}] $y_exit
        via via3 $x $y_track 0.2 [expr {$w - 1.0}]
    } else {
        vertical m3 $x $y_track $y_exit
        via via3 $x $y_track
    }
}

proc track {net y xs} {
    horizontal m4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y [width $net]
}

proc joint {net x y} {
    set w [width $net]
    if {$w > 1} {
        via via3 $x $y [expr {$w - 0.4}] [expr {$w - 0.4}] 0.2
    } else {
        via via3 $x $y
    }
}

# band A keeps pd apart from the bias lines by vss, and vref at its top
set band_a {vref vbp vcp vbn vss pd out vdd}
set band_f {vss vdd out s0 s1 s2 s3}
set band_d {g0 g1 pd s0 s1 s2 s3 vdd vss}
set spine {out g1 g0 s3 s2 s1 s0 pd vdd vss}
set pinned {out pd g0 g1 vdd vss}

# The column's x
set amp_x 0.0
lassign [exit_of tia_amp in] amp_in_x amp_in_y
lassign [exit_of tia_fb in] fb_in_x fb_in_y
set x_in [expr {$amp_x + $amp_in_x}]
set fb_x [expr {$x_in + $fb_in_x}]
set column_right [expr {max($amp_x + [lindex $bounds(tia_amp) 2], $fb_x - [lindex $bounds(tia_fb) 0])}]

# The spine's trunks
set spine_left [expr {$column_right + 2.0}]
set x $spine_left
set previous ""
foreach net $spine {
    set w [width $net]
    if {$previous ne ""} {
        set x [expr {$x + [gap $previous $net]}]
    }
    set trunk_x($net) [expr {$x + $w / 2}]
    set x [expr {$x + $w}]
    set previous $net
}
set spine_right $x
set bias_x [expr {$spine_right + 2.0 - [lindex $bounds(tia_bias) 0]}]
set dec_x [expr {$spine_left - 2.0 - [lindex $bounds(tia_dec) 2]}]

# The column's y, band by band from the bottom. Pins sit at y = 0.
lassign [stack_band $band_a 1.5] heights_a top_a
set amp_y [expr {$top_a + 1.0}]
set bias_y $amp_y
lassign [stack_band $band_f [expr {$amp_y + [lindex $bounds(tia_amp) 3] + 1.0}]] heights_f top_f
set fb_y [expr {$top_f + 1.0 - $fb_in_y}]
lassign [stack_band $band_d [expr {$fb_y + [lindex $bounds(tia_fb) 3] + 1.0}]] heights_d top_d
set dec_y [expr {$top_d + 1.0}]

set instance(tia_amp) [place_at tia_amp $amp_x $amp_y]
set instance(tia_fb) [place_at tia_fb $fb_x $fb_y h]
set instance(tia_bias) [place_at tia_bias $bias_x $bias_y]
set instance(tia_dec) [place_at tia_dec $dec_x $dec_y]
foreach {part name} {tia_amp xamp tia_fb xfb tia_bias xbias tia_dec xdec} {
    select cell $instance($part)
    identify $name
    select clear
}

# exit of a placed subcell in tia's coordinates
proc at {part net} {
    global amp_x amp_y fb_x fb_y bias_x bias_y dec_x dec_y
    lassign [exit_of $part $net] x y
    switch $part {
        tia_amp {list [expr {$amp_x + $x}] [expr {$amp_y + $y}]}
        tia_fb {list [expr {$fb_x - $x}] [expr {$fb_y + $y}]}
        tia_bias {list [expr {$bias_x + $x}] [expr {$bias_y + $y}]}
        tia_dec {list [expr {$dec_x + $x}] [expr {$dec_y + $y}]}
    }
}

# ROUTING
# Each band: its members' exits, and the trunk of each of its nets that the
# spine holds, on one track.
set reach [dict create]
foreach net $pinned {
    dict lappend reach $net 0.0
}
foreach {order heights members} [list \
        $band_a $heights_a {tia_amp tia_bias} \
        $band_f $heights_f {tia_fb} \
        $band_d $heights_d {tia_dec}] {
    foreach net $order {
        set y [dict get $heights $net]
        set xs {}
        foreach part $members {
            if {[dict exists $exits $part $net]} {
                lassign [at $part $net] x y_exit
                drop $net $x $y_exit $y
                lappend xs $x
            }
        }
        if {[info exists trunk_x($net)]} {
            joint $net $trunk_x($net) $y
            lappend xs $trunk_x($net)
            dict lappend reach $net $y
        }
        if {[llength $xs] < 2} {
            error "$net has one end only in its band"
        }
        track $net $y $xs
    }
}

foreach net $spine {
    set ys [dict get $reach $net]
    set w [width $net]
    rectangle m3 [expr {$trunk_x($net) - $w / 2}] 0.0 [expr {$trunk_x($net) + $w / 2}] \
        [expr {[tcl::mathfunc::max {*}$ys] + $w / 2}]
}

# in, straight from tia_amp to tia_fb
lassign [at tia_amp in] x y0
lassign [at tia_fb in] x_fb y1
if {abs($x - $x_fb) > 0.001} {
    error "the in exits of tia_amp and tia_fb are not aligned"
}
vertical m3 $x $y0 $y1

# PORTS AND READ NETS

pin in 1 m3 $x_in [expr {($y0 + $y1) / 2}]
set index 2
foreach net {out pd g0 g1 vdd vss} {
    pin $net $index m3 $trunk_x($net) 0.15
    incr index
}
name_net vref m4 [expr {$amp_x + [lindex [exit_of tia_amp vref] 0]}] [dict get $heights_a vref]
# A subcell's net that a bench reads is labelled in tia too, on a patch of the
# subcell's own lane, so that it keeps its name in a netlist extracted with no
# match to the schematic.
lassign [dict get $labels tia_bias bypass] layer x y
if {$layer ne "m3"} {
    error "the label of bypass in tia_bias is not on a Metal3 lane"
}
vertical m3 [expr {$bias_x + $x}] [expr {$bias_y + $y - 0.5}] [expr {$bias_y + $y + 0.5}]
name_net xbias_bypass m3 [expr {$bias_x + $x}] [expr {$bias_y + $y}]

gds write build/layout/tia.magic.gds
quit -noprompt
