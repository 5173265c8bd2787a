# SULCA core layout

# attenuation capacitor widths, w in um
# Catt1 fits up to 9.98 um and Catt2 up to 9.96 um before the wires beside them run out of room.
set catt1_width 9.315
set catt2_width 9.29

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
set gds_path $root/build/layout/core.gds

drc off
snap internal
box values 0 0 0 0

# Snap a coordinate to the 5 nm grid
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Draw a wire through a list of points
proc path {layer width points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x1 == $x2} {
            vwire $layer $x1 $y1 $y2 $width
        } else {
            hwire $layer $x1 $x2 $y1 $width
        }
    }
}

proc path_length {points} {
    set length 0.0
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    return $length
}

# Paint an area less a list of keep-out rectangles
proc paint_around {layer area keepouts} {
    lassign $area ax1 ay1 ax2 ay2
    set xs [list $ax1 $ax2]
    set ys [list $ay1 $ay2]
    foreach keepout $keepouts {
        lassign $keepout kx1 ky1 kx2 ky2
        foreach x [list $kx1 $kx2] {if {$x > $ax1 && $x < $ax2} {lappend xs $x}}
        foreach y [list $ky1 $ky2] {if {$y > $ay1 && $y < $ay2} {lappend ys $y}}
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    foreach {x1} [lrange $xs 0 end-1] {x2} [lrange $xs 1 end] {
        foreach {y1} [lrange $ys 0 end-1] {y2} [lrange $ys 1 end] {
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            set free 1
            foreach keepout $keepouts {
                lassign $keepout kx1 ky1 kx2 ky2
                if {$x > $kx1 && $x < $kx2 && $y > $ky1 && $y < $ky2} {set free 0; break}
            }
            if {$free} {rect $layer $x1 $y1 $x2 $y2}
        }
    }
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place one via between metal n and metal n+1 (n = 1 to 4)
proc via {n x y} {
    square m$n $x $y 0.4
    square m[expr {$n + 1}] $x $y 0.4
    square via$n $x $y 0.3
}

# Place a TopVia1 (Metal5 to TopMetal1)
proc topvia1 {x y} {
    square m5 $x $y 1.0
    square m6 $x $y 2.0
    square via5 $x $y 0.8
}

# Place a TopVia2 (TopMetal1 to TopMetal2)
proc topvia2 {x y} {
    square via6 $x $y 2.2
}

# Step down from metal top to metal bottom, going south from (x, y)
# Vias sit side by side rather than stacked, so every cut keeps its own pads.
proc drop {x y top bottom} {
    set level $top
    while {$level > $bottom} {
        switch $level {
            7 {
                topvia2 $x $y
                vwire m6 $x $y [expr {$y - 1.9}] 2.0
                set y [expr {$y - 1.9}]
            }
            6 {
                topvia1 $x $y
                vwire m5 $x $y [expr {$y - 0.8}] 0.4
                set y [expr {$y - 0.8}]
            }
            default {
                set n [expr {$level - 1}]
                via $n $x $y
                if {$level - 1 > $bottom} {
                    vwire m$n $x $y [expr {$y - 0.45}] 0.4
                    set y [expr {$y - 0.45}]
                }
            }
        }
        incr level -1
    }
    return $y
}

# Label a port on the metal under (x, y)
proc pin {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    port make
}

# Draw the leaf cells
# core_cells.tcl draws both cells and gives their size, rails and pin places.
source $layout_dir/core_cells.tcl
puts "core: drawing the switch and reset cells"
draw_core_switch
draw_core_reset
set bp_y [expr {$switch_height - 0.1}]
set reset_pin_y [expr {$reset_height - 0.1}]
set reset_pins [dict merge $reset_top_pins [list arst $reset_arst_x]]

load core

# Set up the array grid
# The array is 10 x 6 slots of 12 um x 14 um, the outer ring holds dummies.
set pitch_x 12.0
set pitch_y 14.0
set columns 10
set rows 6

# Placement, inner rows 1 to 4 from south to north, inner columns 1 to 8
# The thermometer units pair up point-symmetrically about the array centre,
# bt0 sits next to it and Catt1 takes the slot mirrored from bt0.
# The termination unit sits above Catt1, so no route from row 4 passes under it.
set placement {
    1 {va1  {catt2 bm2 bm2 bm1 bm0 bm1 bm2 bm2}}
    2 {vtop {bt11 bt7 bt3 catt1 bt1 bt5 bt9 bt13}}
    3 {vtop {bt14 bt10 bt6 bt2 bt0 bt4 bt8 bt12}}
    4 {va2  {bl2 bl2 bl1 term bl0 bl1 bl2 bl2}}
}

# Plan the switch row
# The reset cell heads the row under the ring's south-west corner, so va1
# drops straight down the ring channel at x = 12 um onto its pin.
# Units are ordered by the x of their routes, each group kept together.
set switch_count 29
set switch_width $switch_pitch
set reset_x [on_grid [expr {$pitch_x - [dict get $reset_pins va1]}]]
set row_x [expr {$reset_x + $reset_width}]
set bp_x $switch_bp_x
set d_x $switch_d_x

proc slot_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x + $pitch_x / 2.0}]
}

# Lane offsets inside a column for inner rows 1 to 4
set lane_offsets {-2.7 -0.9 0.9 2.7}

# Find Catt1
foreach {row spec} $placement {
    set column [lsearch [lindex $spec 1] catt1]
    if {$column >= 0} {
        set catt1_column [expr {$column + 1}]
        set catt1_row $row
    }
}

# Route the unit above Catt1 around it
# Its lane runs down the channel east of Catt1 and steps back into its
# column in the channel under Catt1, onto the row 4 lane, which the
# termination leaves free.
set bypass_x [expr {[slot_x $catt1_column] + 6.4}]
set bypass_drop [expr {[slot_x $catt1_column] + [lindex $lane_offsets 3]}]

# Collect the switched units
# drop is the x at which a unit's lane reaches the channel.
set units {}
foreach {row spec} $placement {
    lassign $spec top_net names
    set column 1
    foreach name $names {
        if {[regexp {^b[tml]\d+$} $name]} {
            set lane [expr {[slot_x $column] + [lindex $lane_offsets [expr {$row - 1}]]}]
            set drop $lane
            if {$column == $catt1_column && $row == $catt1_row + 1} {
                set drop $bypass_drop
            }
            lappend units [list $name $column $row $lane $drop]
        }
        incr column
    }
}

# Order the switches
set groups [dict create]
foreach unit $units {
    dict lappend groups [lindex $unit 0] $unit
}
set group_order {}
dict for {name members} $groups {
    set sum 0.0
    foreach member $members {set sum [expr {$sum + [lindex $member 4]}]}
    lappend group_order [list $name [expr {$sum / [llength $members]}]]
}
set order {}
foreach entry [lsort -real -index 1 $group_order] {
    foreach member [lsort -real -index 4 [dict get $groups [lindex $entry 0]]] {
        lappend order $member
    }
}

# Assign tracks in the channel under the array
set track_ends {}
set routes {}
set position 0
foreach unit $order {
    lassign $unit name column row lane drop
    set switch_x [expr {$row_x + $position * $switch_width}]
    set bp [expr {$switch_x + $bp_x}]
    set low [expr {min($drop, $bp) - 0.8}]
    set high [expr {max($drop, $bp) + 0.8}]
    set track -1
    for {set t 0} {$t < [llength $track_ends]} {incr t} {
        if {[lindex $track_ends $t] < $low} {set track $t; break}
    }
    if {$track < 0} {
        set track [llength $track_ends]
        lappend track_ends $high
    } else {
        lset track_ends $track $high
    }
    lappend routes [list $name $column $row $lane $position $switch_x $bp $track $drop]
    incr position
}
set track_count [llength $track_ends]
set track_pitch 0.8
set strap_y [expr {$switch_height + 1.0}]
set track_base [expr {$switch_height + 2.2}]
set array_y [on_grid [expr {$track_base + $track_count * $track_pitch + 1.5}]]
puts "core: $track_count tracks, array starts at y = $array_y um"

proc slot_y {row} {
    global array_y pitch_y
    return [expr {$array_y + $row * $pitch_y + $pitch_y / 2.0}]
}

# Place the switch row
foreach route $routes {
    lassign $route name column row lane position switch_x
    box values 0 0 0 0
    getcell core_switch child 0 0 parent [on_grid $switch_x]um 0um
    identify xs_$position
}
set row_end [expr {$row_x + $switch_count * $switch_width}]

# Place the reset cell at the west end of the row
box values 0 0 0 0
getcell core_reset child 0 0 parent ${reset_x}um 0um
identify xreset

# Draw the capacitor array
puts "core: drawing the capacitor array"
# Top-plate pads are no taller than a TopMetal1 strap: their fringe adds to every node's parasitic.
set pad_inset 3.18
set slots [dict create]

proc capacitor {x_left y_bottom width length {contact full} {inset ""}} {
    global pad_inset
    if {$inset eq ""} {set inset $pad_inset}
    set x_right [expr {$x_left + $width}]
    set y_top [expr {$y_bottom + $length}]
    rect m5 [expr {$x_left - 0.6}] [expr {$y_bottom - 0.6}] [expr {$x_right + 0.6}] [expr {$y_top + 0.6}]
    rect mimcap $x_left $y_bottom $x_right $y_top
    set pad [list [expr {$x_left + $inset}] [expr {$y_bottom + $inset}] \
        [expr {$x_right - $inset}] [expr {$y_top - $inset}]]
    rect m6 {*}$pad
    if {$contact eq "full"} {
        rect mimcc {*}$pad
    } else {
        # keep the lower half of the pad free for a TopVia2
        lassign $pad px1 py1 px2 py2
        rect mimcc $px1 [expr {($py1 + $py2) / 2.0 + 0.6}] $px2 $py2
    }
    return [list $x_left $y_bottom $x_right $y_top {*}$pad]
}

# Draw the inner units
foreach {row spec} $placement {
    lassign $spec top_net names
    set column 1
    foreach name $names {
        set x [slot_x $column]
        set y [slot_y $row]
        switch $name {
            catt1 {
                set left [on_grid [expr {$x - $catt1_width / 2.0}]]
                set extent [capacitor $left [expr {$y - 4.0}] $catt1_width 8.0]
                set top va1
            }
            catt2 {
                set left [on_grid [expr {$x - $catt2_width / 2.0 + 0.4}]]
                set extent [capacitor $left [expr {$y - 4.0}] $catt2_width 8.0]
                set top va1
            }
            default {
                set extent [capacitor [expr {$x - 4.0}] [expr {$y - 4.0}] 8.0 8.0]
                set top $top_net
            }
        }
        dict set slots $column,$row [list $name $top $extent]
        incr column
    }
}

# Draw the dummy ring
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        if {$column > 0 && $column < $columns - 1 && $row > 0 && $row < $rows - 1} continue
        set x [slot_x $column]
        set y [slot_y $row]
        set extent [capacitor [expr {$x - 4.0}] [expr {$y - 4.0}] 8.0 8.0 half 1.1]
        dict set slots $column,$row [list dummy vss $extent]
        topvia2 $x [expr {$y - 1.8}]
    }
}

proc pad_of {column row} {
    global slots
    return [lrange [lindex [dict get $slots $column,$row] 2] 4 7]
}

proc mim_of {column row} {
    global slots
    return [lrange [lindex [dict get $slots $column,$row] 2] 0 3]
}

proc plate_of {column row} {
    lassign [mim_of $column $row] x1 y1 x2 y2
    return [list [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]]
}

# Join two pads in a row on TopMetal1
proc strap_east {column row} {
    set left [pad_of $column $row]
    set right [pad_of [expr {$column + 1}] $row]
    hwire m6 [lindex $left 2] [lindex $right 0] [slot_y $row] 1.64
}

# Join two pads in a column on TopMetal1
proc strap_north {column row} {
    set lower [pad_of $column $row]
    set upper [pad_of $column [expr {$row + 1}]]
    vwire m6 [slot_x $column] [lindex $lower 3] [lindex $upper 1] 1.64
}

# Strap the top plates
puts "core: wiring the top plates"
set catt1_west [expr {$catt1_column - 1}]
set catt1_east [expr {$catt1_column + 1}]
foreach column {1 2 3 4 5 6 7} {
    strap_east $column 1
    strap_east $column 3
    strap_east $column 4
    if {$column != $catt1_west && $column != $catt1_column} {
        strap_east $column 2
    }
}

# Tie Catt1's top plate to va1 below it
strap_north $catt1_column 1

# Stub the open ends of the vtop rows
# A vtop unit at the end of a strap run gets a stub over its open plate edge,
# so every vtop unit has TopMetal1 over both side edges and none over its top
# or bottom edge, and all of them couple alike to vtop.
set join_west [expr {$pitch_x - 0.4}]
set join_east [expr {($columns - 1) * $pitch_x + 0.4}]
set join_drop 0.7
foreach row {2 3} {
    set y [slot_y $row]
    hwire m6 $join_west [lindex [pad_of 1 $row] 0] $y 1.64
    hwire m6 [lindex [pad_of 8 $row] 2] $join_east $y 1.64
}
set y [slot_y $catt1_row]
set edge [lindex [plate_of $catt1_east $catt1_row] 0]
rect m6 [expr {$edge - 1.2}] [expr {$y - 0.82}] [lindex [pad_of $catt1_east $catt1_row] 0] [expr {$y + 0.82}]

# Tie Catt1's bottom plate to vtop
# The west stub lands on a tab of Catt1's plate. One TopVia1 cut keeps its
# TopMetal1 0.6 um off Catt1's MIM, and the fill keeps a vss line between
# the tab and the neighbour's plate.
set space 0.24
lassign [plate_of $catt1_column $catt1_row] catt1_x1 catt1_y1 catt1_x2 catt1_y2
set tab_x1 [expr {[lindex [plate_of $catt1_west $catt1_row] 2] + 2 * $space + 0.2}]
set link_x [on_grid [expr {$catt1_x1 - 0.82}]]
if {$link_x - 0.31 < $tab_x1} {
    error "Catt1 is too wide for the TopVia1 on its west tab"
}
rect m5 $tab_x1 [expr {$y - 0.5}] $catt1_x1 [expr {$y + 0.5}]
hwire m6 [lindex [pad_of $catt1_west $catt1_row] 2] $link_x $y 1.64
square via5 $link_x $y 0.62

# Cover the tab with vss Metal4
# The neighbour's meander would otherwise see it past the thin vss line.
rect m4 [expr {$tab_x1 - 0.45}] [expr {$y - 1.45}] [expr {$catt1_x1 + 0.25}] [expr {$y + 0.75}]
via 4 [expr {$tab_x1 - 0.2}] [expr {$y - 1.25}]

# Join rows 2 and 3 under the ring
# The ring stubs drop to Metal4, which runs under the dummies' plates and
# joins the rows under the ring's Metal5 bar, out of the units' reach.
foreach {x_join x_ring} [list $join_west [slot_x 0] $join_east [slot_x 9]] {
    foreach row {2 3} {
        set y [slot_y $row]
        square via5 $x_join $y 0.62
        square m5 $x_join $y 0.62
        vwire m5 $x_join $y [expr {$y - $join_drop}] 0.4
        via 4 $x_join [expr {$y - $join_drop}]
        hwire m4 $x_join $x_ring [expr {$y - $join_drop}] 0.3
    }
    vwire m4 $x_ring [expr {[slot_y 2] - $join_drop}] [expr {[slot_y 3] - $join_drop}] 0.3
}

# Fence the joins from the lanes
# A vss Metal4 line ends the lanes' fringe field short of each landing.
foreach x_join [list $join_west $join_east] side {-1 1} {
    set x [expr {$x_join - 0.85 * $side}]
    foreach row {2 3} {
        set y [slot_y $row]
        vwire m4 $x [expr {$y - 2.1}] [expr {$y + 1.5}] 0.3
        via 4 $x [expr {$y - 1.9}]
        via 4 $x [expr {$y + 1.3}]
    }
}

# Shield va1 from vtop
# The vss line runs in the channel between the va1 and vtop rows, 0.6 um
# under the vtop MIMs to stay far from the va1 straps, and steps down to
# its TopVia2s in the ring channels.
set shield_y [expr {$array_y + 2 * $pitch_y}]
set shield_top [expr {[slot_y 2] - 4.0 - 0.6}]
set shield_bottom [expr {$shield_top - 1.64}]
set ring_x1 [expr {[slot_x 0] + 4.6}]
set ring_x2 [expr {[slot_x 9] - 4.6}]
rect m6 $ring_x1 $shield_bottom $catt1_x1 $shield_top
rect m6 $catt1_x2 $shield_bottom $ring_x2 $shield_top
rect m6 [expr {[slot_x 0] - 1.1}] [expr {$shield_y - 1.0}] $ring_x1 [expr {$shield_y + 1.0}]
rect m6 $ring_x2 [expr {$shield_y - 1.0}] [expr {[slot_x 9] + 1.1}] [expr {$shield_y + 1.0}]
rect m6 [expr {$ring_x1 - 1.64}] [expr {$shield_y - 1.0}] $ring_x1 $shield_top
rect m6 $ring_x2 [expr {$shield_y - 1.0}] [expr {$ring_x2 + 1.64}] $shield_top
topvia2 [slot_x 0] $shield_y
topvia2 [slot_x 9] $shield_y

# Fill the channels with vss Metal5
# Metal5 fills the channels between rows 1 to 4 and between the units of
# rows 2 and 3. It ends the fringe field of every plate edge and hides the
# lanes, so all vtop units see the same surroundings. It keeps 0.35 um off
# the plates and tabs, 1.2 um off Catt1's plate and 0.6 um off the join
# landings to hold down the load it adds, and comes to 0.24 um only beside
# Catt1's tab. The ring's Metal5 bars tie it to vss.
set fill_space 0.35
set catt1_keepout [list [expr {$catt1_x1 - 1.2}] [expr {$catt1_y1 - 1.2}] \
    [expr {$catt1_x2 + 1.2}] [expr {$catt1_y2 + 1.2}]]
set landing_keepouts [list [list [expr {$tab_x1 - $space}] [expr {[slot_y $catt1_row] - 0.5 - $space}] \
    $catt1_x1 [expr {[slot_y $catt1_row] + 0.5 + $space}]]]
foreach x_join [list $join_west $join_east] ring_edge [list $ring_x1 $ring_x2] {
    foreach row {2 3} {
        set y [slot_y $row]
        set x1 [expr {min($x_join - 0.91, $ring_edge)}]
        set x2 [expr {max($x_join + 0.91, $ring_edge)}]
        lappend landing_keepouts [list $x1 [expr {$y - $join_drop - 0.8}] $x2 [expr {$y + 0.91}]]
    }
}
for {set row 1} {$row < 4} {incr row} {
    set y1 [expr {[slot_y $row] + 4.6 + $fill_space}]
    set y2 [expr {[slot_y [expr {$row + 1}]] - 4.6 - $fill_space}]
    set keepouts [list $catt1_keepout]
    foreach route $routes {
        lassign $route name column route_row lane
        if {$route_row == $row + 1} {
            set x_tab [expr {$lane - 0.7}]
            set tab_y [expr {[slot_y $route_row] - 5.4 - $fill_space}]
            lappend keepouts [list [expr {$x_tab - 0.25 - $fill_space}] $tab_y [expr {$x_tab + 0.25 + $fill_space}] $y2]
        }
    }
    paint_around m5 [list [slot_x 0] $y1 [slot_x 9] $y2] $keepouts
}
foreach row {2 3} {
    set y1 [expr {[slot_y $row] - 4.6 - $fill_space}]
    set y2 [expr {[slot_y $row] + 4.6 + $fill_space}]
    set x1 $ring_x1
    for {set column 1} {$column <= 9} {incr column} {
        if {$column < 9} {
            set x2 [expr {[lindex [plate_of $column $row] 0] - $fill_space}]
        } else {
            set x2 $ring_x2
        }
        paint_around m5 [list $x1 $y1 $x2 $y2] [list $catt1_keepout {*}$landing_keepouts]
        if {$column < 9} {
            set gap $fill_space
            if {$row == $catt1_row && $column == $catt1_west} {set gap $space}
            set x1 [expr {[lindex [plate_of $column $row] 2] + $gap}]
        }
    }
}

# Tie the ring to vss
# TopMetal2 joins the dummies' top plates, Metal5 their bottom plates.
set ring_west [slot_x 0]
set ring_east [slot_x 9]
set ring_south [slot_y 0]
set ring_north [slot_y 5]
hwire m7 $ring_west $ring_east [expr {$ring_south - 1.8}] 2.2
hwire m7 $ring_west $ring_east [expr {$ring_north - 1.8}] 2.2
vwire m7 $ring_west [expr {$ring_south - 1.8}] [expr {$ring_north - 1.8}] 2.2
vwire m7 $ring_east [expr {$ring_south - 1.8}] [expr {$ring_north - 1.8}] 2.2
for {set column 0} {$column < $columns - 1} {incr column} {
    hwire m5 [expr {[slot_x $column] + 4.6}] [expr {[slot_x [expr {$column + 1}]] - 4.6}] $ring_south 2.0
    hwire m5 [expr {[slot_x $column] + 4.6}] [expr {[slot_x [expr {$column + 1}]] - 4.6}] $ring_north 2.0
}
for {set row 0} {$row < $rows - 1} {incr row} {
    vwire m5 $ring_west [expr {[slot_y $row] + 4.6}] [expr {[slot_y [expr {$row + 1}]] - 4.6}] 2.0
    vwire m5 $ring_east [expr {[slot_y $row] + 4.6}] [expr {[slot_y [expr {$row + 1}]] - 4.6}] 2.0
}
foreach row {1 4} {
    set y [slot_y $row]
    rect m5 -1.0 [expr {$y - 0.5}] [expr {[slot_x 0] - 4.6}] [expr {$y + 0.5}]
    topvia1 -0.5 $y
    hwire m6 -0.5 [lindex [pad_of 0 $row] 0] $y 2.0
}

# Tie the termination unit's bottom plate to the ring
set term_x [slot_x [expr {[lsearch [lindex [dict get $placement 4] 1] term] + 1}]]
vwire m5 $term_x [expr {[slot_y 4] + 4.6}] [expr {[slot_y 5] - 4.6}] 2.0

# Plan the wires to the reset cell
# Its pins run vtop, vss, va1, vbot, va2 from west to east: vtop comes down
# outside va1 and never crosses it, va2 crosses both on other layers.
set vtop_lane -2.0
set shield_lane -6.5
set va2_lane -11.0
set landing [expr {$reset_height + 1.5}]
foreach net {vtop vss va1 vbot va2 arst} {
    set pin_x($net) [expr {$reset_x + [dict get $reset_pins $net]}]
}

# Bring va1 from Catt2's plate down the ring channel
# TopMetal1 only goes as far as needed to pass Catt2's Metal5 tie to va2.
# A narrow Metal3 line takes va1 the rest of the way, since every micron of
# TopMetal1 adds about 80 aF to va1.
set va1_x $pin_x(va1)
set va1_via_y [expr {[slot_y 1] - 2.55}]
set va1_pin_via_y [expr {$landing + 1.5}]
hwire m6 $va1_x [lindex [pad_of 1 1] 0] [slot_y 1] 1.64
vwire m6 $va1_x [slot_y 1] $va1_via_y 1.64
square m5 $va1_x $va1_via_y 0.62
square via5 $va1_x $va1_via_y 0.62
vwire m5 $va1_x $va1_via_y [expr {$va1_via_y - 0.7}] 0.4
set end [drop $va1_x [expr {$va1_via_y - 0.7}] 5 3]
vwire m3 $va1_x $end $va1_pin_via_y 0.3
via 2 $va1_x $va1_pin_via_y
vwire m2 $va1_x $va1_pin_via_y $reset_pin_y 0.2

# Bring vtop out west from the row join
set vtop_y [expr {$array_y + 3 * $pitch_y}]
set vtop_top [expr {$landing + 3.15}]
hwire m4 [slot_x 0] $vtop_lane $vtop_y 0.3
drop $vtop_lane [expr {$vtop_y + 2.7}] 7 4
vwire m7 $vtop_lane [expr {$vtop_y + 2.7}] $vtop_top 2.0
drop $vtop_lane $vtop_top 7 3
hwire m3 $vtop_lane $pin_x(vtop) $landing 0.3
via 2 $pin_x(vtop) $landing
vwire m2 $pin_x(vtop) $landing $reset_pin_y 0.2
pin vtop m7 $vtop_lane [expr {$array_y + 2 * $pitch_y}]

# Put the reset cell's vss pin between the vtop and va1 drops
vwire m2 $pin_x(vss) $reset_pin_y [expr {$landing - 0.5}] 0.2
via 2 $pin_x(vss) [expr {$landing - 0.5}]
vwire m3 $pin_x(vss) [expr {$landing - 0.5}] [expr {$landing + 1.5}] 0.3

# Bring va2 out west north of its row
set va2_y [expr {$array_y + 5 * $pitch_y}]
set va2_jog [expr {$landing + 4.5}]
set va2_top [expr {$va2_jog + 2.7}]
path m6 1.64 [list [slot_x 1] [lindex [pad_of 1 4] 3] [slot_x 1] $va2_y $va2_lane $va2_y]
topvia2 $va2_lane $va2_y
vwire m7 $va2_lane $va2_y $va2_top 2.0
drop $va2_lane $va2_top 7 4
hwire m4 $va2_lane $pin_x(va2) $va2_jog 0.3
set end [drop $pin_x(va2) $va2_jog 4 2]
vwire m2 $pin_x(va2) $end $reset_pin_y 0.2

# Shield the vtop and va2 lanes from each other
# The vss lane takes its tie from the ring's west TopVia1 under the vtop lane.
hwire m6 -0.5 $shield_lane [slot_y 1] 2.0
topvia2 $shield_lane [slot_y 1]
vwire m7 $shield_lane [expr {$landing + 3.0}] [expr {$vtop_y + 4.0}] 2.0

# Join Catt2's bottom plate to va2 in Metal4, under the ring's vss plate
lassign [mim_of 1 1] mx1 my1 mx2 my2
set catt2_via_x [expr {$mx1 - 1.4}]
rect m5 [expr {$catt2_via_x - 0.3}] [expr {[slot_y 1] - 0.3}] [expr {$mx1 - 0.6}] [expr {[slot_y 1] + 0.3}]
via 4 $catt2_via_x [slot_y 1]
hwire m4 $catt2_via_x $va2_lane [slot_y 1] 0.3
drop $va2_lane [expr {[slot_y 1] + 2.7}] 7 4

# Label vbot and arst at the reset cell
vwire m2 $pin_x(vbot) $reset_pin_y [expr {$reset_height + 0.8}] 0.2
pin vbot m2 $pin_x(vbot) [expr {$reset_height + 0.7}]
vwire m2 $pin_x(arst) 0.1 -3.0 0.2
pin arst m2 $pin_x(arst) -2.8
rect m1 [expr {$reset_x + 2.0}] [expr {$reset_vdd33_y - 0.2}] [expr {$reset_x + 2.4}] [expr {$reset_vdd33_y + 0.2}]
pin vdd33 m1 [expr {$reset_x + 2.2}] $reset_vdd33_y

# Route the bottom plates
# Every route gets the length of the longest one: a Metal3 meander under
# the unit's own bottom plate takes up the difference.
puts "core: routing [llength $routes] bottom plates"
set leg_pitch 0.8

proc meander {x_tab y_tab lane center_x feeder legs east} {
    global leg_pitch
    set west [expr {$center_x - 4.3}]
    set y [expr {$y_tab + $feeder}]
    set points [list $x_tab $y_tab $x_tab $y]
    for {set leg 0} {$leg < $legs} {incr leg} {
        if {$leg == $legs - 1} {
            lappend points $lane $y
        } elseif {$leg % 2 == 0} {
            lappend points $east $y
            set y [expr {$y + $leg_pitch}]
            lappend points $east $y
        } else {
            lappend points $west $y
            set y [expr {$y + $leg_pitch}]
            lappend points $west $y
        }
    }
    return $points
}

# Find the meander that adds the wanted length
# The leg count sets the coarse length, the east turn and the feeder trim it.
proc meander_for {x_tab y_tab lane center_x center_y extra} {
    if {$extra < 1.6} {
        return [list $x_tab $y_tab $lane $y_tab]
    }
    set top [expr {$center_y + 4.3}]
    for {set legs 1} {$legs < 14} {incr legs} {
        for {set east [expr {$center_x + 4.3}]} {$east >= $lane + 1.0} {set east [expr {$east - 0.2}]} {
            set points [meander $x_tab $y_tab $lane $center_x 0.8 $legs $east]
            set base [expr {[path_length $points] + [lindex $points end] - $y_tab - 0.7}]
            set feeder [on_grid [expr {0.8 + ($extra - $base) / 2.0}]]
            if {$feeder < 0.8} continue
            set points [meander $x_tab $y_tab $lane $center_x $feeder $legs $east]
            if {[lindex $points end] <= $top} {
                return $points
            }
        }
    }
    error "no meander fits an extra $extra um"
}

# Find the longest of the shortest routes
# A route around Catt1 adds its legs through the gap and under Catt1.
set bypass_y [expr {[slot_y $catt1_row] - $pitch_y / 2.0}]
proc shortest_route {y_tab lane drop bp} {
    global bp_y bypass_x
    set length [expr {0.7 + $y_tab - $bp_y + abs($bp - $drop)}]
    if {$drop != $lane} {
        set length [expr {$length + abs($bypass_x - $lane) + abs($bypass_x - $drop)}]
    }
    return $length
}
set longest 0.0
foreach route $routes {
    lassign $route name column row lane position switch_x bp track drop
    set y_tab [expr {[slot_y $row] - 5.65}]
    set longest [expr {max($longest, [shortest_route $y_tab $lane $drop $bp])}]
}

set route_lengths {}
foreach route $routes {
    lassign $route name column row lane position switch_x bp track drop
    set center_x [slot_x $column]
    set center_y [slot_y $row]
    set x_tab [expr {$lane - 0.7}]
    set y_via4 [expr {$center_y - 5.2}]
    set y_tab [expr {$y_via4 - 0.45}]
    set track_y [expr {$track_base + $track * $track_pitch}]

    # tab and vias down to Metal3
    rect m5 [expr {$x_tab - 0.25}] [expr {$center_y - 4.6}] [expr {$x_tab + 0.25}] $y_via4
    via 4 $x_tab $y_via4
    vwire m4 $x_tab $y_via4 $y_tab 0.4
    via 3 $x_tab $y_tab

    # meander, lane, track and drop
    set shortest [shortest_route $y_tab $lane $drop $bp]
    set points [meander_for $x_tab $y_tab $lane $center_x $center_y [expr {$longest - $shortest}]]
    set lane_top [lindex $points end]
    if {$drop == $lane} {
        set lane_path [list $lane $lane_top $lane $track_y]
    } else {
        lappend points $bypass_x $lane_top $bypass_x $bypass_y $drop $bypass_y
        set lane_path [list $drop $bypass_y $drop $track_y]
    }
    path m3 0.3 $points
    via 3 {*}[lrange $lane_path 0 1]
    path m4 0.3 $lane_path
    via 3 $drop $track_y
    hwire m3 $drop $bp $track_y 0.3
    via 2 $bp $track_y
    vwire m2 $bp $track_y $bp_y 0.2
    set length [expr {[path_length $points] + [path_length $lane_path] + abs($bp - $drop) + $track_y - $bp_y}]
    lappend route_lengths $name [format %.2f $length]
}
puts "core: bottom-plate route lengths $route_lengths"

# Shield the route around Catt1
# vss Metal4 covers its Metal3 within reach of Catt1's plate, and vss Metal3
# and Metal4 between the route and the plate end the route's own fringe field.
set y1 [expr {$bypass_y - 0.8}]
set x2 [expr {$bypass_x + 0.9}]
rect m4 [expr {$bypass_drop - 0.5}] [expr {$bypass_y + 0.5}] $x2 [expr {$catt1_y1 - 0.05}]
rect m4 [expr {$bypass_drop + 0.5}] $y1 $x2 [expr {$catt1_y1 - 0.05}]
rect m4 [expr {$catt1_x2 - 0.5}] $y1 $x2 [expr {$catt1_y2 + 4.55}]
via 4 [expr {$bypass_x + 0.5}] [expr {$bypass_y - 0.4}]
set blocker_x [expr {$bypass_x - 0.6}]
set blocker_y [expr {$bypass_y + 0.65}]
path m3 0.4 [list [expr {$bypass_drop - 0.3}] $blocker_y $blocker_x $blocker_y $blocker_x [expr {$catt1_y2 + 0.5}]]
via 3 $blocker_x $blocker_y

# Strap the bp outputs of each binary group
foreach group {bm2 bm1 bl2 bl1} {
    set xs {}
    foreach route $routes {
        if {[lindex $route 0] eq $group} {lappend xs [lindex $route 6]}
    }
    hwire m3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $strap_y 0.3
    foreach x $xs {via 2 $x $strap_y}
}

# Wire the code inputs
# Each d input drops below the row, where a group's inputs are strapped and labelled once.
set code_of {bm2 mid2 bm1 mid1 bm0 mid0 bl2 lsb2 bl1 lsb1 bl0 lsb0}
set labelled {}
foreach route $routes {
    lassign $route name column row lane position switch_x
    set x [expr {$switch_x + $d_x}]
    vwire m2 $x 0.1 -3.0 0.2
    if {[dict exists $code_of $name]} {
        set code [dict get $code_of $name]
        set xs {}
        foreach other $routes {
            if {[lindex $other 0] eq $name} {lappend xs [expr {[lindex $other 5] + $d_x}]}
        }
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] -2.8 0.4
    } else {
        set code therm[string range $name 2 end]
    }
    if {$code ni $labelled} {
        pin $code m2 $x -2.8
        lappend labelled $code
    }
}

# Report the switch order
set switch_names {}
foreach route $routes {lappend switch_names [lindex $route 0]}
puts "core: switch order, west to east: $switch_names"

# Extend the rails
# The switch row's rails run east to the filter, the vss rail climbs to the ring there.
puts "core: wiring rails and the filter"
set rail_east [expr {$row_end + 2.4}]
set filter_x1 128.0
set filter_y1 $array_y
set vddf_x [expr {$filter_x1 + 14.0}]
set vss_y [lindex $switch_vss_y 0]
set vddf_y [lindex $switch_vddf_y 0]
hwire m1 $row_end $rail_east $vss_y 0.4
hwire m1 $row_end $vddf_x $vddf_y 0.4
hwire m1 $row_end $rail_east $switch_vref_y 0.4
pin vref m1 [expr {$rail_east - 0.3}] $switch_vref_y

# Tie the vss rail to the ring
set vss_x [expr {$row_end + 1.6}]
drop $vss_x [expr {$vss_y + 1.35}] 5 1
vwire m5 $vss_x [expr {$vss_y + 1.35}] $ring_south 1.0
hwire m5 $vss_x [expr {$ring_east + 4.6}] $ring_south 1.0
pin vss m7 $ring_west [expr {$ring_north - 1.8}]

# Draw the pre-driver rail filter
# The capacitor's bottom plate joins the ring's Metal5, its top plate feeds vddf.
set filter [capacitor $filter_x1 $filter_y1 52.0 52.0 full 1.1]
rect m5 [expr {$ring_east + 4.6}] [expr {[slot_y 2] - 1.0}] [expr {$filter_x1 - 0.6}] [expr {[slot_y 2] + 1.0}]
vwire m6 $vddf_x [lindex $filter 5] [expr {$filter_y1 - 3.2}] 2.0
set end [drop $vddf_x [expr {$filter_y1 - 2.2}] 6 2]
via 1 $vddf_x $vddf_y

# Place the filter resistor from vdd12 to vddf
# The generator puts the resistor's Metal2 terminals 0.19 um and 17.47 um
# above its corner. Magic writes no EXTBlock over it, so a mask hint adds one.
set resistor_x [expr {$vddf_x + 4.0}]
set resistor_y [on_grid [expr {$end - 18.5}]]
box values ${resistor_x}um ${resistor_y}um ${resistor_x}um ${resistor_y}um
magic::gencell sg13g2::rppd xrfilt w 1 l 16.8 bar 0 guard 0 doports 0
set resistor_top [expr {$resistor_y + 17.47}]
vwire m2 $vddf_x $vddf_y [expr {max($end, $resistor_top)}] 0.3
hwire m2 $vddf_x [expr {$resistor_x + 0.5}] $resistor_top 0.36
vwire m2 [expr {$resistor_x + 0.5}] [expr {$resistor_y + 0.19}] [expr {$resistor_y - 1.5}] 0.36
pin vdd12 m2 [expr {$resistor_x + 0.5}] [expr {$resistor_y - 1.4}]
property MASKHINTS_EXTBLOCK "[on_grid [expr {$resistor_x - 0.18}]] [on_grid [expr {$resistor_y - 0.18}]] [on_grid [expr {$resistor_x + 1.18}]] [on_grid [expr {$resistor_y + 17.84}]]"

# Write the layout
select top cell
puts "core: layout spans [box values] um"
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "core: wrote $gds_path"
quit -noprompt
