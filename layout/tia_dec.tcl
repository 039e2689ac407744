source build/layout/tia_dec.params.tcl

source layout/draw.tcl
source layout/rows.tcl

# the pitch of tracks and lanes: 0.3 um wires and 0.3 um spaces
set track_pitch 0.6

# DEVICES
# Each select is nor(g1 or its inverse, g0 or its inverse, pd). Devices on one
# input sit side by side and share its gate bar.

set inputs {{g1 g0} {g1 g0b} {g1b g0} {g1b g0b}}

set nmos_row [list [whole nmos inverter_nmos g0 g0b vss] [whole nmos inverter_nmos g1 g1b vss]]
set pmos_row [list [whole pmos inverter_pmos g0 g0b vdd] [whole pmos inverter_pmos g1 g1b vdd]]
foreach net {g1 g1b} {
    foreach pair $inputs select {0 1 2 3} {
        if {[lindex $pair 0] eq $net} {
            lappend nmos_row [whole nmos nor_nmos $net s$select vss]
            lappend pmos_row [whole pmos nor_pmos $net a$select vdd]
        }
    }
}
foreach net {g0 g0b} {
    foreach pair $inputs select {0 1 2 3} {
        if {[lindex $pair 1] eq $net} {
            lappend nmos_row [whole nmos nor_nmos $net s$select vss]
            lappend pmos_row [whole pmos nor_pmos $net b$select a$select]
        }
    }
}
foreach select {0 1 2 3} {
    lappend nmos_row [whole nmos nor_nmos pd s$select vss]
    lappend pmos_row [whole pmos nor_pmos pd s$select b$select]
}

# FLOORPLAN
# The NMOS row in a p+ ring, the PMOS row in an n-well with an n+ ring, and the
# channel on the left.

set ports {g0 g1 pd s0 s1 s2 s3 vdd vss}
set rows_left 0.0

cellname create tia_dec
load tia_dec

set stubs {}
set levels [dict create]
set rows [dict create]
lassign [stack_rows [list $nmos_row $pmos_row] {5.0} $rows_left 3.0] rows_top right_end

# every port leaves at the bottom edge, below the outer ring
foreach net $ports {
    dict set exit_at $net 0.0
}
enclose 1 1
finish_channel $ports
write_exits tia_dec build/layout/tia_dec.exits.tcl

gds write build/layout/tia_dec.magic.gds
quit -noprompt
