# SULCA core leaf cells

namespace eval core_cells {
    variable rail 0.40
}

# Paint one box in microns
proc core_cells::rect {layer x0 y0 x1 y1} {
    box [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]
    paint $layer
}

# Drop a Via1 with landing pads long in y
proc core_cells::via1 {x y} {
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.100}] [expr {$y - 0.145}] [expr {$x + 0.100}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.100}] [expr {$y - 0.100}] [expr {$x + 0.100}] [expr {$y + 0.100}]
}

# Place a kit device with its channel center at x y
proc core_cells::device {name type x y args} {
    set params [dict merge {viasrc 0 viadrn 0 viagate 0 topc 0 botc 0} $args]
    set orient 0
    if {[dict exists $params orient]} {
        set orient [dict get $params orient]
        dict unset params orient
    }
    set cell [magic::gencell_makecell sg13g2::$type {*}$params]
    set shift [expr {0.095 * ([dict get $params botc] - [dict get $params topc])}]
    if {$orient == 0} {
        set ox $x
        set oy [expr {$y - $shift}]
    } else {
        set ox [expr {$x - $shift}]
        set oy $y
    }
    getcell $cell $orient child 0 0 parent [format %.3f $ox] [format %.3f $oy]
    identify $name
}

# Draw a tied rail across the cell
proc core_cells::rail {y x1 {tap ""}} {
    variable rail
    set half [expr {$rail / 2.0}]
    rect metal1 0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    switch $tap {
        ptap {
            rect psd 0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
            rect psc 0.20 [expr {$y - 0.08}] [expr {$x1 - 0.20}] [expr {$y + 0.08}]
        }
        ntap {
            rect nsd 0.25 [expr {$y - 0.15}] [expr {$x1 - 0.25}] [expr {$y + 0.15}]
            rect nsc 0.35 [expr {$y - 0.08}] [expr {$x1 - 0.35}] [expr {$y + 0.08}]
        }
    }
}

# Label a port on a metal box
proc core_cells::pin {name layer index x0 y0 x1 y1} {
    box [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]
    label $name c $layer
    port make $index
}

# Set the rail and direction that band offsets refer to
proc core_cells::band {y direction} {
    variable base $y
    variable sense $direction
}

# Paint a box whose y values are offsets into the current band
proc core_cells::brect {layer x0 x1 o0 o1} {
    variable base
    variable sense
    set y0 [expr {$base + $sense * $o0}]
    set y1 [expr {$base + $sense * $o1}]
    if {$y0 > $y1} {
        lassign [list $y1 $y0] y0 y1
    }
    rect $layer $x0 $y0 $x1 $y1
}

# Return the y of a band offset
proc core_cells::by {offset} {
    variable base
    variable sense
    return [expr {$base + $sense * $offset}]
}

# Open a new cell for drawing in microns, or return 0 if it exists already
proc core_cells::begin {cell} {
    variable saved_units
    variable saved_box
    if {[cellname list exists $cell] != 0} {
        return 0
    }
    set saved_units [units]
    units microns
    set saved_box [box values]
    cellname create $cell
    pushstack $cell
    return 1
}

# Close the cell and give back the edit cell, box and units
proc core_cells::end {width height} {
    variable saved_units
    variable saved_box
    property FIXED_BBOX "0 0 $width $height"
    popstack
    select clear
    box values {*}$saved_box
    units {*}$saved_units
}

# core_switch: 4.00 x 13.85 um, abuts unmirrored at its pitch.
# Rails (M1, 0.40 wide, full width): vss at y 0.30 and 6.35, vddf at y 3.40
# and 9.50, vref at y 13.42. Pins (M2 stubs 0.20 wide): d at x 1.04 from the
# bottom edge, bp at x 1.15 to the top edge.
set switch_pitch 4.0
set switch_height 13.85
set switch_vss_y {0.30 6.35}
set switch_vddf_y {3.40 9.50}
set switch_vref_y 13.42
set switch_d_x 1.04
set switch_bp_x 1.15

proc draw_core_switch {} {
    global switch_pitch switch_height switch_vss_y switch_vddf_y switch_vref_y
    global switch_d_x switch_bp_x
    if {![core_cells::begin core_switch]} {
        return
    }
    set w $switch_pitch
    set h $switch_height
    lassign $switch_vss_y r0 r2
    lassign $switch_vddf_y r1 r3
    set rv $switch_vref_y

    # Set the columns, the last one close enough to the edge that the kit's
    # own n-well around the p devices stays inside the cell
    set c1 1.04
    set c2 2.15
    set c3 3.26
    set nb 0.85
    set pad [expr {$nb - 0.255}]

    # Draw the rails, ties and wells
    core_cells::rail $r0 $w ptap
    core_cells::rail $r1 $w ntap
    core_cells::rail $r2 $w ptap
    core_cells::rail $r3 $w ntap
    core_cells::rail $rv $w ntap
    core_cells::rect nwell 0 1.95 $w 4.85
    core_cells::rect nwell 0 8.05 $w 9.95
    core_cells::rect nwell 0 11.80 $w $h

    # Draw band 1, the NAND on d and yi and the inverter from x to xi
    core_cells::band $r0 1
    set mid [expr {$nb + 0.45 + 0.30}]
    set pb [expr {$nb + 0.45 + 0.70}]
    set pr [expr {$r1 - $r0 - 0.2}]
    core_cells::device XMNA1 sg13_lv_nmos $c1 [core_cells::by [expr {$nb + 0.225}]] w 0.45 l 0.13 botc 1
    core_cells::device XMPA1 sg13_lv_pmos $c1 [core_cells::by [expr {$pb + 0.15}]] w 0.3 l 0.18
    core_cells::device XMNA2 sg13_lv_nmos $c2 [core_cells::by [expr {$nb + 0.225}]] w 0.45 l 0.13 botc 1
    core_cells::device XMPA2 sg13_lv_pmos $c2 [core_cells::by [expr {$pb + 0.15}]] w 0.3 l 0.18
    core_cells::device XMNI1 sg13_lv_nmos $c3 [core_cells::by [expr {$nb + 0.15}]] w 0.3 l 0.13 botc 1
    core_cells::device XMPI1 sg13_lv_pmos $c3 [core_cells::by [expr {$pb + 0.3}]] w 0.6 l 0.18
    foreach {x wn} [list $c1 0.45 $c2 0.45 $c3 0.3] {
        core_cells::brect poly [expr {$x - 0.065}] [expr {$x + 0.065}] [expr {$nb + $wn + 0.05}] [expr {$pb - 0.05}]
        core_cells::brect metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] [expr {$nb - 0.47}] [expr {$nb - 0.11}]
    }
    core_cells::brect metal1 [expr {$c1 - 0.385}] [expr {$c1 - 0.15}] [expr {$nb + 0.07}] [expr {$pb + 0.23}]
    core_cells::brect metal1 [expr {$c1 - 0.385}] 2.695 [expr {$mid - 0.11}] [expr {$mid + 0.11}]
    core_cells::brect metal1 [expr {$c2 + 0.15}] [expr {$c2 + 0.41}] [expr {$mid - 0.11}] [expr {$pb + 0.23}]
    core_cells::brect metal1 [expr {$c1 + 0.125}] [expr {$c2 - 0.125}] [expr {$nb + 0.07}] [expr {$nb + 0.38}]
    core_cells::brect metal1 [expr {$c2 + 0.31}] [expr {$c2 + 0.47}] 0.2 [expr {$nb + 0.38}]
    core_cells::brect metal1 [expr {$c1 + 0.15}] [expr {$c1 + 0.41}] [expr {$pb + 0.07}] $pr
    core_cells::brect metal1 [expr {$c2 - 0.41}] [expr {$c2 - 0.15}] [expr {$pb + 0.07}] $pr
    core_cells::brect metal1 [expr {$c3 - 0.385}] [expr {$c3 - 0.15}] [expr {$nb + 0.07}] [expr {$pb + 0.53}]
    core_cells::brect metal1 [expr {$c3 + 0.31}] [expr {$c3 + 0.47}] 0.2 [expr {$nb + 0.23}]
    core_cells::brect metal1 [expr {$c3 + 0.15}] [expr {$c3 + 0.41}] [expr {$pb + 0.07}] $pr
    set y_pad1 [core_cells::by $pad]
    set y_x [core_cells::by $mid]
    set y_xi [core_cells::by [expr {$pb + 0.3}]]

    # Draw band 2 upside down under r2, the NOR on d and xi and the inverter from y to yi
    core_cells::band $r2 -1
    set mid [expr {$nb + 0.30 + 0.30}]
    set pb [expr {$nb + 0.30 + 0.70}]
    set pr [expr {$r2 - $r1 - 0.2}]
    core_cells::device XMPO1 sg13_lv_pmos $c1 [core_cells::by [expr {$pb + 0.3}]] w 0.6 l 0.18
    core_cells::device XMNO1 sg13_lv_nmos $c1 [core_cells::by [expr {$nb + 0.15}]] w 0.3 l 0.13 topc 1
    core_cells::device XMPO2 sg13_lv_pmos $c2 [core_cells::by [expr {$pb + 0.3}]] w 0.6 l 0.18
    core_cells::device XMNO2 sg13_lv_nmos $c2 [core_cells::by [expr {$nb + 0.15}]] w 0.3 l 0.13 topc 1
    core_cells::device XMPI2 sg13_lv_pmos $c3 [core_cells::by [expr {$pb + 0.3}]] w 0.6 l 0.18
    core_cells::device XMNI2 sg13_lv_nmos $c3 [core_cells::by [expr {$nb + 0.15}]] w 0.3 l 0.13 topc 1
    foreach x [list $c1 $c2 $c3] {
        core_cells::brect poly [expr {$x - 0.065}] [expr {$x + 0.065}] [expr {$nb + 0.35}] [expr {$pb - 0.05}]
        core_cells::brect metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] [expr {$nb - 0.47}] [expr {$nb - 0.11}]
    }
    core_cells::brect metal1 [expr {$c1 - 0.41}] [expr {$c1 - 0.15}] [expr {$pb + 0.07}] $pr
    core_cells::brect metal1 [expr {$c1 + 0.15}] [expr {$c2 - 0.15}] [expr {$pb + 0.07}] [expr {$pb + 0.53}]
    core_cells::brect metal1 [expr {$c1 - 0.385}] [expr {$c1 - 0.125}] [expr {$nb + 0.07}] [expr {$mid + 0.11}]
    core_cells::brect metal1 [expr {$c1 - 0.385}] 2.695 [expr {$mid - 0.11}] [expr {$mid + 0.11}]
    core_cells::brect metal1 [expr {$c2 + 0.15}] [expr {$c2 + 0.385}] [expr {$nb + 0.07}] [expr {$pb + 0.53}]
    core_cells::brect metal1 [expr {$c1 + 0.125}] [expr {$c2 - 0.125}] [expr {$nb + 0.07}] [expr {$nb + 0.23}]
    core_cells::brect metal1 1.45 1.74 0.2 [expr {$nb + 0.23}]
    core_cells::brect metal1 [expr {$c3 - 0.385}] [expr {$c3 - 0.15}] [expr {$nb + 0.07}] [expr {$pb + 0.53}]
    core_cells::brect metal1 [expr {$c3 + 0.31}] [expr {$c3 + 0.47}] 0.2 [expr {$nb + 0.23}]
    core_cells::brect metal1 [expr {$c3 + 0.15}] [expr {$c3 + 0.41}] [expr {$pb + 0.07}] $pr
    set y_pad2 [core_cells::by $pad]
    set y_y [core_cells::by $mid]
    set y_yi [core_cells::by [expr {$pb + 0.3}]]

    # Draw band 3 over r2, MNS and the gate drivers of MPS and MNS
    core_cells::band $r2 1
    set mid [expr {$nb + 0.50 + 0.30}]
    set pb [expr {$nb + 0.50 + 0.70}]
    set pr [expr {$r3 - $r2 - 0.2}]
    core_cells::device XMNS sg13_lv_nmos $c1 [core_cells::by [expr {$nb + 0.25}]] w 0.5 l 0.13 botc 1
    core_cells::device XMNG sg13_lv_nmos $c2 [core_cells::by [expr {$nb + 0.15}]] w 0.3 l 0.13 botc 1
    core_cells::device XMPG sg13_lv_pmos $c2 [core_cells::by [expr {$pb + 0.3}]] w 0.6 l 0.18
    core_cells::device XMNH sg13_lv_nmos $c3 [core_cells::by [expr {$nb + 0.15}]] w 0.3 l 0.13 botc 1
    core_cells::device XMPH sg13_lv_pmos $c3 [core_cells::by [expr {$pb + 0.3}]] w 0.6 l 0.18
    foreach x [list $c1 $c2 $c3] {
        core_cells::brect metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] [expr {$nb - 0.47}] [expr {$nb - 0.11}]
    }
    foreach x [list $c2 $c3] {
        core_cells::brect poly [expr {$x - 0.065}] [expr {$x + 0.065}] [expr {$nb + 0.35}] [expr {$pb - 0.05}]
    }
    set y_bp [core_cells::by [expr {$pb + 0.3}]]
    core_cells::brect metal1 [expr {$c1 - 0.385}] [expr {$c1 - 0.125}] [expr {$nb + 0.07}] [expr {$pb + 0.445}]
    core_cells::brect metal1 [expr {$c1 - 0.385}] 1.255 [expr {$pb + 0.155}] [expr {$pb + 0.445}]
    core_cells::brect metal1 [expr {$c1 + 0.31}] [expr {$c1 + 0.47}] 0.2 [expr {$nb + 0.43}]
    foreach x [list $c2 $c3] {
        core_cells::brect metal1 [expr {$x - 0.385}] [expr {$x - 0.15}] [expr {$nb + 0.07}] [expr {$pb + 0.53}]
        core_cells::brect metal1 [expr {$x + 0.31}] [expr {$x + 0.47}] 0.2 [expr {$nb + 0.23}]
        core_cells::brect metal1 [expr {$x + 0.15}] [expr {$x + 0.41}] [expr {$pb + 0.07}] $pr
    }
    set y_pad3 [core_cells::by $pad]
    set y_gn [core_cells::by $mid]
    set y_gp [core_cells::by [expr {$pb + 0.3}]]

    # Lay MPS on its side under the vref rail, gate contact to the right
    set y_mps [expr {$rv - 0.905}]
    core_cells::device XMPS sg13_lv_pmos 1.82 $y_mps w 3 l 0.13 topc 1 orient 90
    core_cells::rect metal1 0.39 [expr {$y_mps + 0.385}] 3.25 [expr {$rv - 0.2}]
    core_cells::rect metal1 3.46 [expr {$y_mps - 0.13}] 3.81 [expr {$y_mps + 0.13}]
    set y_drain [expr {$y_mps - 0.255}]

    # Route d, x, xi, yi and y in metal2
    core_cells::rect metal2 0.94 0 1.14 [expr {$y_pad2 + 0.145}]
    core_cells::rect metal2 2.49 [expr {$y_x - 0.1}] 3.36 [expr {$y_x + 0.1}]
    core_cells::rect metal2 3.16 [expr {$y_pad1 - 0.145}] 3.36 [expr {$y_x + 0.1}]
    core_cells::rect metal2 2.05 [expr {$y_xi - 0.1}] 3.08 [expr {$y_xi + 0.1}]
    core_cells::rect metal2 2.05 [expr {$y_xi - 0.1}] 2.25 [expr {$y_pad3 + 0.145}]
    core_cells::rect metal2 2.05 [expr {$r0 - 0.1}] 3.89 [expr {$r0 + 0.1}]
    core_cells::rect metal2 2.05 [expr {$r0 - 0.1}] 2.25 [expr {$y_pad1 + 0.145}]
    core_cells::rect metal2 3.69 [expr {$r0 - 0.1}] 3.89 [expr {$y_pad3 + 0.1}]
    core_cells::rect metal2 2.88 [expr {$y_yi - 0.1}] 3.89 [expr {$y_yi + 0.1}]
    core_cells::rect metal2 3.16 [expr {$y_pad3 - 0.1}] 3.89 [expr {$y_pad3 + 0.1}]
    core_cells::rect metal2 2.49 [expr {$y_y - 0.1}] 3.36 [expr {$y_y + 0.1}]
    core_cells::rect metal2 3.16 [expr {$y_y - 0.1}] 3.36 [expr {$y_pad2 + 0.145}]

    # Route gn, gp and bp in metal2
    set y_jog [expr {0.05 * round(($r3 + $y_mps) * 10.0)}]
    core_cells::rect metal2 0.94 [expr {$y_gn - 0.1}] 3.09 [expr {$y_gn + 0.1}]
    core_cells::rect metal2 0.94 [expr {$y_pad3 - 0.145}] 1.14 [expr {$y_gn + 0.1}]
    core_cells::rect metal2 1.77 [expr {$y_gp - 0.145}] 1.97 [expr {$y_jog + 0.1}]
    core_cells::rect metal2 1.77 [expr {$y_jog - 0.1}] 3.76 [expr {$y_jog + 0.1}]
    core_cells::rect metal2 3.56 [expr {$y_jog - 0.1}] 3.76 [expr {$y_mps + 0.145}]
    core_cells::rect metal2 1.05 [expr {$y_bp - 0.145}] 1.25 $h

    # Strap vss r0 to r2 and vddf r1 to r3
    core_cells::rect metal2 0.11 [expr {$r0 - 0.145}] 0.31 [expr {$r2 + 0.145}]
    core_cells::rect metal2 0.52 [expr {$r1 - 0.145}] 0.72 [expr {$r3 + 0.145}]

    # Drop the vias
    foreach {x y} [list 0.21 $r0 0.21 $r2 0.62 $r1 0.62 $r3 \
            $c1 $y_pad1 $c2 $y_pad1 $c3 $y_pad1 \
            $c1 $y_pad2 $c2 $y_pad2 $c3 $y_pad2 \
            $c1 $y_pad3 $c2 $y_pad3 $c3 $y_pad3 \
            2.59 $y_x 2.98 $y_xi 2.59 $y_y 2.98 $y_yi \
            2.99 $y_gn 1.87 $y_gp 1.15 $y_bp 1.15 $y_drain 3.66 $y_mps] {
        core_cells::via1 $x $y
    }

    # Label the pins
    core_cells::pin vddf metal1 1 0 [expr {$r1 - 0.2}] 0.2 [expr {$r1 + 0.2}]
    core_cells::pin vref metal1 2 0 [expr {$rv - 0.2}] 0.2 [expr {$rv + 0.2}]
    core_cells::pin vss metal1 3 0 [expr {$r0 - 0.2}] 0.2 [expr {$r0 + 0.2}]
    core_cells::pin d metal2 4 [expr {$switch_d_x - 0.1}] 0 [expr {$switch_d_x + 0.1}] 0.2
    core_cells::pin bp metal2 5 [expr {$switch_bp_x - 0.1}] [expr {$h - 0.2}] [expr {$switch_bp_x + 0.1}] $h

    core_cells::end $w $h
}

# core_reset: 12.20 x 15.50 um, placed at either end of the switch row.
# Rails (M1, 0.40 wide): vss at y 0.30 and 6.35 and vddf at y 3.40 run the
# full width, as in core_switch; vdd33 at y 12.15 runs from x 2.0 to 10.2.
# Pins (M2 stubs 0.20 wide): arst at x 3.40 from the bottom edge; vtop 3.185,
# vss 4.185, va1 5.185, vbot 6.185 and va2 7.185 to the top edge.
# The lsa sink MN3 and its vss rail reach 15.5 um west of the box.
set reset_width 12.2
set reset_height 15.5
set reset_vss_y {0.30 6.35}
set reset_vddf_y 3.40
set reset_vdd33_y 12.15
set reset_arst_x 3.40
set reset_top_pins {vtop 3.185 vss 4.185 va1 5.185 vbot 6.185 va2 7.185}

proc draw_core_reset {} {
    global reset_width reset_height reset_vss_y reset_vddf_y reset_vdd33_y
    global reset_arst_x reset_top_pins
    if {![core_cells::begin core_reset]} {
        return
    }
    set w $reset_width
    set h $reset_height
    lassign $reset_vss_y r0 r2
    set r1 $reset_vddf_y
    set rh $reset_vdd33_y
    foreach {name x} $reset_top_pins {
        set pin($name) $x
    }

    # Draw the rails shared with the switch row, their ties and the vddf well
    core_cells::rail $r0 $w ptap
    core_cells::rail $r1 $w ntap
    core_cells::rail $r2 $w ptap
    core_cells::rect nwell 0 1.95 $w 4.85

    # Keep the vdd33 well 1.8 um inside both sides, clear of the row's wells
    core_cells::rect nwell 1.89 9.85 10.36 12.95
    core_cells::rect metal1 2.0 [expr {$rh - 0.2}] 10.2 [expr {$rh + 0.2}]
    core_cells::rect hvnsd 2.51 [expr {$rh - 0.15}] 9.74 [expr {$rh + 0.15}]
    core_cells::rect hvnsc 2.60 [expr {$rh - 0.08}] 9.65 [expr {$rh + 0.08}]

    # Place the input inverter MNI, MPI on vddf, output on the right
    set xi 4.6
    core_cells::device XMNI sg13_lv_nmos $xi 1.30 w 0.3 l 0.13 botc 1
    core_cells::device XMPI sg13_lv_pmos $xi 2.60 w 0.6 l 0.18
    core_cells::rect poly [expr {$xi - 0.065}] 1.50 [expr {$xi + 0.065}] 2.25
    core_cells::rect metal1 [expr {$xi - 0.13}] 0.68 [expr {$xi + 0.13}] 1.04
    core_cells::rect metal1 [expr {$xi + 0.15}] 1.22 [expr {$xi + 0.385}] 2.83
    core_cells::rect metal1 [expr {$xi - 0.47}] 0.50 [expr {$xi - 0.31}] 1.38
    core_cells::rect metal1 [expr {$xi - 0.41}] 2.37 [expr {$xi - 0.15}] 3.20

    # Place the level shifter pull-downs MN1, MN2 and the buffer MNO over r2
    set xa 3.85
    set xb 7.05
    set xo 9.20
    core_cells::device XMN1 sg13_hv_nmos $xa 8.20 w 2 l 0.45 nf 2 botc 1
    core_cells::device XMN2 sg13_hv_nmos $xb 8.20 w 2 l 0.45 nf 2 botc 1
    core_cells::device XMNO sg13_hv_nmos $xo 7.45 w 0.5 l 0.45
    # The gate strap sits 0.22 above the 0.40 r2 rail, as its 1.24 run beside a
    # wide line needs, and 0.18 below the drain finger at 7.27.
    foreach x [list $xa $xb] {
        core_cells::rect metal1 [expr {$x - 0.62}] 6.77 [expr {$x + 0.62}] 7.09
        core_cells::rect metal1 [expr {$x - 0.96}] 6.55 [expr {$x - 0.80}] 9.13
        core_cells::rect metal1 [expr {$x + 0.80}] 6.55 [expr {$x + 0.96}] 9.13
    }
    core_cells::rect metal1 [expr {$xo + 0.285}] 6.55 [expr {$xo + 0.545}] 7.63

    # Place the pull-ups MP1, MP2 and the buffer MPO under vdd33
    core_cells::device XMP1 sg13_hv_pmos $xa 10.65 w 0.3 l 2 botc 1
    core_cells::device XMP2 sg13_hv_pmos $xb 10.65 w 0.3 l 2 botc 1
    core_cells::device XMPO sg13_hv_pmos $xo 11.00 w 1 l 0.4 botc 1
    core_cells::rect poly [expr {$xo - 0.2}] 7.75 [expr {$xo + 0.2}] 10.40
    foreach {x half} [list $xa 0.98 $xb 0.98 $xo 0.18] {
        core_cells::rect metal1 [expr {$x - $half}] 10.03 [expr {$x + $half}] 10.39
    }
    set top [expr {$rh - 0.2}]
    core_cells::rect metal1 [expr {$xa + 1.06}] 10.57 [expr {$xa + 1.32}] $top
    core_cells::rect metal1 [expr {$xb - 1.32}] 10.57 [expr {$xb - 1.06}] $top
    core_cells::rect metal1 [expr {$xo + 0.26}] 10.57 [expr {$xo + 0.52}] $top

    # Run lsa in metal1 under the pull-up gates, where it crosses lsb in metal2
    core_cells::rect metal1 2.555 9.55 [expr {$xo + 0.08}] 9.75
    core_cells::rect metal1 [expr {$xb - 0.08}] 9.55 [expr {$xb + 0.08}] 10.10
    core_cells::rect metal1 [expr {$xo - 0.08}] 9.55 [expr {$xo + 0.08}] 10.10
    core_cells::rect metal1 2.53 10.57 2.79 10.93
    core_cells::rect metal1 8.11 10.57 8.37 10.93

    # Place the reset switches MR0, MR1, MR2 under their pins
    set xr {3.6 5.6 7.6}
    foreach x $xr name {XMR0 XMR1 XMR2} {
        core_cells::device $name sg13_hv_nmos $x 13.85 w 0.5 l 0.45 botc 1
        core_cells::rect metal1 [expr {$x + 0.285}] 13.67 [expr {$x + 0.545}] 14.58
    }
    core_cells::rect metal1 3.395 13.13 8.895 13.49
    core_cells::rect metal1 3.885 14.28 8.145 14.58

    # Place the lsa sink MN3 west of the box, clear of the vtop, va1 and va2 pins
    # Its 14 um channel does not fit in the cell. The drain joins the lsa run,
    # the gate the vdd33 rail, and the source an extension of the r2 rail.
    set xs -7.8
    core_cells::device XMN3 sg13_hv_nmos $xs 9.655 w 0.15 l 14 topc 1
    core_cells::rect metal1 [expr {$xs + 7.09}] 9.57 2.70 9.73
    core_cells::rect metal1 -1.50 9.875 -1.24 [expr {$rh + 0.2}]
    core_cells::rect metal1 -1.50 [expr {$rh - 0.2}] 2.0 [expr {$rh + 0.2}]
    core_cells::rect metal1 [expr {$xs - 7.35}] $r2 [expr {$xs - 7.09}] 9.73
    set west [expr {$xs - 7.6}]
    core_cells::rect metal1 $west [expr {$r2 - 0.2}] 0 [expr {$r2 + 0.2}]
    core_cells::rect psd $west [expr {$r2 - 0.15}] 0 [expr {$r2 + 0.15}]
    core_cells::rect psc [expr {$west + 0.2}] [expr {$r2 - 0.08}] -0.2 [expr {$r2 + 0.08}]

    # Feed the vss shield pin
    core_cells::rect metal1 0.9 14.78 4.4 15.08

    # Route arst, arstb, lsa, lsb and rg in metal2
    core_cells::rect metal2 [expr {$reset_arst_x - 0.1}] 0 [expr {$reset_arst_x + 0.1}] 7.09
    core_cells::rect metal2 [expr {$reset_arst_x - 0.1}] 0.795 [expr {$xi + 0.1}] 0.995
    core_cells::rect metal2 4.78 2.455 4.98 5.50
    core_cells::rect metal2 4.78 5.30 6.70 5.50
    core_cells::rect metal2 6.50 5.30 6.70 7.09
    core_cells::rect metal2 2.56 8.10 [expr {$xa + 0.1}] 8.30
    core_cells::rect metal2 2.56 8.10 2.76 10.86
    core_cells::rect metal2 [expr {$xb - 0.1}] 8.10 8.34 8.30
    core_cells::rect metal2 8.14 8.10 8.34 10.86
    core_cells::rect metal2 [expr {$xa - 0.1}] 10.145 8.34 10.345
    core_cells::rect metal2 8.69 7.305 8.89 13.49

    # Run the pin stubs to the top edge
    foreach name {vtop va1 va2} {
        core_cells::rect metal2 [expr {$pin($name) - 0.1}] 13.705 [expr {$pin($name) + 0.1}] $h
    }
    core_cells::rect metal2 [expr {$pin(vss) - 0.1}] 14.70 [expr {$pin(vss) + 0.1}] $h
    core_cells::rect metal2 [expr {$pin(vbot) - 0.1}] 14.285 [expr {$pin(vbot) + 0.1}] $h

    # Strap every vss rail in the left margin
    core_cells::rect metal2 0.9 [expr {$r0 - 0.145}] 1.1 15.075

    # Drop the vias
    foreach {x y} [list 1.0 $r0 1.0 $r2 1.0 14.93 $pin(vss) 14.93 $pin(vbot) 14.43 \
            $xi 0.895 [expr {$xi + 0.28}] 2.60 $reset_arst_x 6.945 6.60 6.945 \
            $xa 8.20 $xb 8.20 2.66 9.65 2.66 10.715 8.24 10.715 $xa 10.245 \
            8.79 7.45 8.79 11.00 8.79 13.345] {
        core_cells::via1 $x $y
    }
    foreach x $xr {
        core_cells::via1 [expr {$x - 0.415}] 13.85
    }

    # Label the pins
    core_cells::pin vddf metal1 1 0 [expr {$r1 - 0.2}] 0.2 [expr {$r1 + 0.2}]
    core_cells::pin vdd33 metal1 2 2.0 [expr {$rh - 0.2}] 2.2 [expr {$rh + 0.2}]
    core_cells::pin vss metal1 3 0 [expr {$r0 - 0.2}] 0.2 [expr {$r0 + 0.2}]
    core_cells::pin arst metal2 4 [expr {$reset_arst_x - 0.1}] 0 [expr {$reset_arst_x + 0.1}] 0.2
    set index 5
    foreach name {vbot vtop va1 va2} {
        core_cells::pin $name metal2 $index [expr {$pin($name) - 0.1}] [expr {$h - 0.2}] \
            [expr {$pin($name) + 0.1}] $h
        incr index
    }
    box [expr {$pin(vss) - 0.1}] [expr {$h - 0.2}] [expr {$pin(vss) + 0.1}] $h
    label vss c metal2

    core_cells::end $w $h
}
