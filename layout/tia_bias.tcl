source build/layout/tia_bias.params.tcl

source layout/draw.tcl
source layout/rows.tcl

# the pitch of tracks and lanes: 0.3 um wires and 0.3 um spaces
set track_pitch 0.6

# DEVICES

proc size {role} {
    global devices
    dict get $devices $role
}

# Units of several devices on one gate, placed row by row from patterns of
# letters, with a dummy finger tied to the rail at each end of each row. The
# letters must take all the fingers of each device.
proc pattern {kind fingers patterns members rail} {
    set rows {}
    set taken [dict create]
    foreach letters $patterns {
        set units {}
        foreach letter [split $letters ""] {
            lassign [dict get $members $letter] role gate high low
            set device [size $role]
            lappend units [unit $kind [unit_device $device $fingers] $gate $high $low]
            dict incr taken $letter $fingers
            set dummy [unit $kind [unit_device $device 1] $rail $rail $rail]
        }
        lappend rows [concat [list $dummy] $units [list $dummy]]
    }
    dict for {letter member} $members {
        set role [lindex $member 0]
        if {[dict get $taken $letter] != [dict get [size $role] ng]} {
            error "patterns $patterns draw [dict get $taken $letter] fingers of $role, not [dict get [size $role] ng]"
        }
    }
    return $rows
}

# the reference core MN1 and MN2 at 1 to 4 and the stack feed MNK, over two rows
set core_rows [pattern nmos 4 {BBABBKKBBABB BBABBKKBBABB} \
    {A {core_n na na vss} B {core_n2 na pb rs} K {core_n na pk vss}} vss]

# the stack MB among its eight parallel units MBX, 1 to 8 in every row
set stack_rows [pattern nmos 4 [lrepeat 8 XXXXTXXXXXXXXTXXXX] \
    {T {stack mid mid sr} X {units midx midx sx}} vss]

# the feed diode MPK, the feed MPS and the boost MPB on pk, 1 to 1 to 8
set feed_row [lindex [pattern pmos 2 BBBBKSBBBBBBBBSKBBBB \
    {K {feed_p pk pk sk} S {feed_p pk vstack ss} B {boost pk bd sb}} vdd] 0]

# the mirror of the reference line pb into vbn and the ready detector
set mirror_units [lindex [pattern pmos 1 ACNRNCA \
    {A {core_p pb na vdd} C {core_p pb pb vdd} N {core_p pb vbn vdd} R {ready_copy pb rr vdd}} vdd] 0]

set switch_row [list \
    [whole nmos stack_replica vdd sr vss] \
    [whole nmos boost_switch boost bd vbx] \
    [whole nmos unit_switch boost sx vss] \
    [whole nmos inverter_nmos boost boostb vss] \
    [whole nmos boost_steer boostb bd vss] \
    [whole nmos reset d1b vbx vss] \
    [whole nmos reset d2s vbx vss] \
    [whole nmos bypass bypass vbx vref] \
    [whole nmos hold hold vfilt vref] \
    [whole nmos ready_nmos rr rdb vss] \
    [whole nmos inverter_nmos rdb ready vss]]

set logic_row [list \
    [whole nmos reset pd n1 vss] \
    [whole nmos reset pd n2 vss] \
    [whole nmos reset pd n3 vss] \
    [whole nmos reset pd n4 vss] \
    [whole nmos reset pd su vss] \
    [whole nmos reset pd na vss] \
    [whole nmos reset pd vbn vss] \
    [whole nmos inverter_nmos pd pdb vss] \
    [whole nmos nor3_nmos pd boost vss] \
    [whole nmos nor3_nmos pd bypass vss] \
    [whole nmos nor2_nmos pd hold vss] \
    [whole nmos inverter_nmos n1 d1b vss] \
    [whole nmos inverter_nmos d1b d1 vss] \
    [whole nmos nor3_nmos d1b boost vss] \
    [whole nmos inverter_nmos n2 d2b vss] \
    [whole nmos inverter_nmos d2b d2 vss] \
    [whole nmos nor3_nmos d2 bypass vss] \
    [whole nmos inverter_nmos n3 d1sb vss] \
    [whole nmos inverter_nmos d1sb d1s vss] \
    [whole nmos nor3_nmos d1sb bypass vss] \
    [whole nmos nor2_nmos d1sb hold vss] \
    [whole nmos inverter_nmos n4 d2sb vss] \
    [whole nmos inverter_nmos d2sb d2s vss] \
    [whole nmos nor3_nmos d2s boost vss]]

set start_row [list \
    [whole nmos vbp_copy na vcp vss] \
    [whole nmos startup_sense na su vss] \
    [whole nmos startup su vdd na] \
    [whole nmos startup_hold su na vss] \
    [whole nmos vbn_diode vbn vbn vss]]

set pmos_row [concat $mirror_units [list \
    [whole pmos vbp_diode vbp vbp vdd] \
    [whole pmos startup_pullup pd su vdd] \
    [whole pmos nor3_pmos pd boost g1b] \
    [whole pmos nor3_pmos pd bypass g2b] \
    [whole pmos nor2_pmos pd hold g3a] \
    [whole pmos inverter_pmos pd pdb vdd] \
    [whole pmos pullup pdb pb vdd] \
    [whole pmos pullup pdb pk vdd] \
    [whole pmos pullup pdb vbp vdd] \
    [whole pmos ready_pmos rr rdb vdd] \
    [whole pmos inverter_pmos rdb ready vdd] \
    [whole pmos inverter_pmos boost boostb vdd] \
    [whole pmos inverter_pmos n1 d1b vdd] \
    [whole pmos inverter_pmos d1b d1 vdd] \
    [whole pmos nor3_pmos d1b g1a vdd] \
    [whole pmos nor3_pmos d2s g1b g1a] \
    [whole pmos inverter_pmos n2 d2b vdd] \
    [whole pmos inverter_pmos d2b d2 vdd] \
    [whole pmos nor3_pmos d2 g2b g2a] \
    [whole pmos inverter_pmos n3 d1sb vdd] \
    [whole pmos inverter_pmos d1sb d1s vdd] \
    [whole pmos nor3_pmos d1sb g2a vdd] \
    [whole pmos nor2_pmos d1sb g3a vdd] \
    [whole pmos inverter_pmos n4 d2sb vdd] \
    [whole pmos inverter_pmos d2sb d2s vdd]]]

# RESISTORS
# Every resistor is drawn as equal straight segments in series. The segment
# count is the generator's choice, and the sizes stay those of the design file.

proc resistor {role} {
    global resistors
    dict get $resistors $role
}

proc segments {role count} {
    expr {[dict get [resistor $role] l] / $count}
}

# the stack RT in the middle of its parallel units RTX
set stack_segments 6
set half_units [expr {[dict get [resistor units] count] / 2}]
set chains [concat [lrepeat $half_units [list vbx midx $stack_segments]] \
    [list [list vstack mid $stack_segments]] [lrepeat $half_units [list vbx midx $stack_segments]]]
if {[dict get [resistor stack] w] != [dict get [resistor units] w] \
        || [dict get [resistor stack] l] != [dict get [resistor units] l]} {
    error "the stack and its units differ in size"
}
set stack_array [resistor_unit [dict get [resistor stack] w] [segments stack $stack_segments] $chains vss]

# The feed degeneration RK and RSF in the middle of the boost's RB, each split in
# two halves placed K S S K, so that all three share one centroid. The halves of
# one resistor meet on a net of their own at their top ends.
set feed_segments 6
set half [expr {$feed_segments / 2}]
if {$half % 2 == 0} {
    error "halves of $half segments end at the bottom and cannot meet at the top"
}
set half_boost [expr {[dict get [resistor boost_degeneration] count] / 2}]
set chains [concat [lrepeat $half_boost [list vdd sb $feed_segments]] \
    [list [list vdd kj $half] [list vdd sj $half] [list ss sj $half] [list sk kj $half]] \
    [lrepeat $half_boost [list vdd sb $feed_segments]]]
set degeneration_array [resistor_unit [dict get [resistor degeneration] w] \
    [segments degeneration $feed_segments] $chains vss]

# the other resistors, each in segments of about 50 um
proc single {role first last} {
    set size [resistor $role]
    set count [expr {max(1, round([dict get $size l] / 50.0))}]
    resistor_unit [dict get $size w] [segments $role $count] [list [list $first $last $count]]
}

# CAPACITORS

# Magic's generator joins the plates of one column only, so a capacitor of
# several columns is drawn as that many arrays side by side.
proc capacitor {role columns bottom_net top_net} {
    global capacitors
    set size [dict get $capacitors $role]
    set count [dict get $size count]
    if {$count % $columns} {
        error "$count units of the $role capacitor do not fill $columns columns"
    }
    lrepeat $columns [capacitor_unit [dict get $size side] 1 [expr {$count / $columns}] $bottom_net $top_net]
}

# Magic's cap_cmim generator puts no Vmim on a plate under 1.7 um.
dict for {role size} $capacitors {
    if {[dict get $size side] < 1.7} {
        error "the $role capacitor of [dict get $size side] um is under the 1.7 um whose top plate the generator contacts"
    }
}

# the capacitors sit over the two arrays of 2 um segments
proc over {units} {
    lmap u $units {dict set u over 1}
}

set passive_row [list \
    [single filter vstack vfilt] \
    [single ready rr vss] \
    [single start ready n1] \
    [single window d1s n2] \
    [single lead d1 n3] \
    [single skew d2 n4] \
    [single core rs vss] \
    [single vcp vbp vcp]]
set stack_row [concat [list $stack_array] [over [concat \
    [capacitor start 1 vss n1] \
    [capacitor window 1 vss n2] \
    [capacitor lead 1 vss n3] \
    [capacitor skew 1 vss n4]]]]
set degeneration_row [concat [list $degeneration_array] [over [capacitor filter 2 vss vref]]]

# FLOORPLAN
# From the bottom: the NMOS rows in a p+ ring, the PMOS rows in an n-well with
# an n+ ring, and the resistors with the capacitors over them. The channel runs
# up the left side.

set nmos_rows [list $logic_row $switch_row $start_row {*}$core_rows {*}$stack_rows]
set pmos_rows [list $feed_row $pmos_row]
set row_list [concat $nmos_rows $pmos_rows [list $stack_row $degeneration_row $passive_row]]
set first_pmos [llength $nmos_rows]
set last_pmos [expr {$first_pmos + [llength $pmos_rows] - 1}]
set gaps {}
for {set index 0} {$index < [llength $row_list] - 1} {incr index} {
    lappend gaps [expr {$index == $first_pmos - 1 || $index == $last_pmos ? 5.0 : 0.5}]
}

set ports {pd vbn vbp vcp vref vdd vss}
set rows_left 0.0

cellname create tia_bias
load tia_bias

set stubs {}
set levels [dict create]
set rows [dict create]
lassign [stack_rows $row_list $gaps $rows_left 3.0] rows_top right_end

# RINGS AND CHANNEL

# Every port leaves at the bottom edge, below the outer ring. Their lanes lie in
# this order from the rows outwards: pd apart from the bias lines by vdd, and vss
# between vref and the lanes of the logic.
foreach net {pd vdd vbn vbp vcp vref vss} {
    dict set exit_at $net 0.0
}
if {[lsort [dict keys $exit_at]] ne [lsort $ports]} {
    error "the exits of tia_bias are not its ports"
}
enclose $first_pmos $last_pmos
finish_channel $ports
write_exits tia_bias build/layout/tia_bias.exits.tcl

gds write build/layout/tia_bias.magic.gds
quit -noprompt
