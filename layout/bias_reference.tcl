namespace eval bias_reference {
    variable sizes {
        diode_w 8 diode_l 4
        filter_strips 4 filter_body 8.6
        sink_w 2 sink_l 4 sink_stack 3
        starve_w 0.42 starve_l 4
        replica_w 10 replica_l 1 replica_fingers 8
        foot_w 0.42 foot_l 11 foot_stack 3
    }
    variable shared {VDD VSS vbn vcasc vsp vsn}

    # xhigh_po end contact (licon.1c with li.5) and the strip width that extracts as res_xhigh_po_0p35
    variable end_length 2.16
    variable strip_width 0.35
    variable strip_pitch 1.0
}

# one 0.35 um xhigh_po strip from x1, its end contacts included; returns the two end boxes
proc bias_reference::strip {x1 y1 body} {
    variable end_length
    variable strip_width
    set y2 [expr {$y1 + $strip_width}]
    set body_x1 [expr {$x1 + $end_length}]
    set body_x2 [expr {$body_x1 + $body}]
    draw::rect xpc $x1 $y1 $body_x1 $y2
    draw::rect xpres $body_x1 $y1 $body_x2 $y2
    draw::rect xpc $body_x2 $y1 [expr {$body_x2 + $end_length}] $y2
    return [list [list $x1 $y1 $body_x1 $y2] [list $body_x2 $y1 [expr {$body_x2 + $end_length}] $y2]]
}

# rows of equal devices under one poly sheet, as the input mirror draws its stacks
proc bias_reference::rows {kind x0 y0 w l count metal} {
    set row_pitch [expr {$w + $rules::diff_spacing}]
    set rows {}
    for {set row 0} {$row < $count} {incr row} {
        lappend rows [draw::mos $kind $x0 [expr {$y0 + $row * $row_pitch}] $w $l $metal]
    }
    set top [expr {$y0 + ($count - 1) * $row_pitch + $w}]
    draw::rect poly $x0 [expr {$y0 - $rules::gate_extension}] [expr {$x0 + $l}] [expr {$top + $rules::gate_extension}]
    return $rows
}

# a column of contact on one side of a row, joined in li to the same side of the next row
proc bias_reference::link {rows side row} {
    lassign [dict get [lindex $rows $row] $side] x1 y1 x2 -
    lassign [dict get [lindex $rows [expr {$row + 1}]] $side] - - - y2
    draw::rect li $x1 $y1 $x2 $y2
}

proc bias_reference::draw {{sizes {}}} {
    if {$sizes eq {}} {
        set sizes $bias_reference::sizes
    }
    dict with sizes {}
    variable end_length
    variable strip_pitch
    set c $rules::contact
    set g $rules::gate_to_contact
    set pitch $rules::pitch
    set finger [expr {$replica_l + 2 * $g + $c}]
    if {$sink_stack != 3 || $foot_stack != 3 || $filter_strips != 4} {
        error "bias_reference: the routing is drawn for stacks of three and four filter strips"
    }
    if {2.0 + 2 * $end_length + $filter_body > 15.0 || 3.0 + $foot_l > 14.0
        || 2.5 + $replica_fingers * $finger > 13.2 || $replica_w > 10.0 + 1e-6
        || 1.6 + $starve_l + 1.2 + $sink_l + 0.85 > 12.0 + 1e-6 || 12.0 + $diode_l > 16.0 + 1e-6
        || $sink_stack * ($sink_w + $rules::diff_spacing) > $diode_w + $rules::diff_spacing + 1e-6} {
        error "bias_reference: sizes $sizes do not fit the pitch of $pitch um"
    }

    # substrate tap under the ground rail, and the VSS spine up the left edge
    draw::rect psd 0.97 0.3 12.73 0.7
    draw::contact psc 1.1 0.415 12.6 0.585 1
    draw::via1 1.3 0.37 12.4 0.63
    set spine_x1 0.6
    set spine_x2 0.9
    draw::rect m1 $spine_x1 0.385 1.2 0.615

    # vbn filter: four strips in series, vbn at the bottom right, ibias at the top right
    set left {}
    set right {}
    for {set index 0} {$index < $filter_strips} {incr index} {
        lassign [strip 2.0 [expr {2.6 + $index * $strip_pitch}] $filter_body] end_left end_right
        lappend left $end_left
        lappend right $end_right
    }
    foreach {side first} {left 0 right 1 left 2} {
        lassign [lindex [set $side] $first] x1 y1 x2 -
        lassign [lindex [set $side] [expr {$first + 1}]] - - - y2
        draw::rect li $x1 $y1 $x2 $y2
    }
    lassign [lindex $right 0] - ry1 rx2 ry2
    set vx [expr {$rx2 - 0.6}]
    set vy [expr {($ry1 + $ry2) / 2.0}]
    draw::mcon [expr {$vx - $c / 2}] [expr {$vy - $c / 2}] [expr {$vx + $c / 2}] [expr {$vy + $c / 2}]
    draw::rect m1 [expr {$vx - 0.215}] 1.335 [expr {$vx + 0.215}] [expr {$vy + 0.145}]
    draw::via1 [expr {$vx - 0.13}] 1.42 [expr {$vx + 0.13}] 1.68

    # vsn diode, 0.1 uA sink stack and reference diode
    # the bar under the row joins the stack's gates to the diode's, clear of the implant magic grows around the strips
    set ya 7.2
    set starve [draw::mos nfet 1.6 $ya $starve_w $starve_l {source drain}]
    set sink_x0 [expr {1.6 + $starve_l + 1.2}]
    set sinks [rows nfet $sink_x0 $ya $sink_w $sink_l $sink_stack {}]
    link $sinks drain 0
    link $sinks source 1
    set diode_x0 12.0
    set diode [draw::mos nfet $diode_x0 $ya $diode_w $diode_l {source drain}]
    set bar_y2 [expr {$ya - $rules::gate_extension}]
    set bar_y1 [expr {$bar_y2 - 0.35}]
    set bar_x2 [expr {$diode_x0 + $diode_l + 0.31}]
    draw::rect poly $sink_x0 $bar_y1 $bar_x2 $bar_y2

    # ibias: gate contact at the end of the bar, diode drain, the top strip's free end and the pin
    lassign [dict get $diode drain] dx1 dy1 dx2 dy2
    set pc_y [expr {$bar_y1 + 0.09}]
    draw::contact pc $dx1 $pc_y $dx2 [expr {$pc_y + $c}]
    lassign [lindex $right end] - ty1 tx2 ty2
    draw::rect li $dx1 $ty1 $dx2 $dy1
    draw::rect li [expr {$tx2 - 0.9}] $ty1 $dx2 $ty2
    draw::pin ibias m1 [expr {$dx1 - 0.07}] 0 [expr {$dx2 + 0.07}] [expr {$dy2 + 0.06}]

    # sources of the row to the tap and the spine
    lassign [dict get $starve source] sx1 sy1 sx2 sy2
    draw::rect m1 $spine_x1 [expr {$sy1 + 0.05}] [expr {$sx2 + 0.03}] [expr {$sy1 + 0.25}]
    lassign [dict get [lindex $sinks 0] source] x1 y1 x2 y2
    draw::mcon $x1 $y1 $x2 $y2
    foreach box [list [dict get [lindex $sinks 0] source] [dict get $diode source]] {
        lassign $box x1 y1 x2 -
        draw::rect m1 [expr {$x1 - 0.03}] 0.385 [expr {$x2 + 0.03}] [expr {$y1 + 0.2}]
    }

    # vsn diode: gate tab above the channel, joined to the drain
    lassign [dict get $starve drain] nx1 ny1 nx2 ny2
    set tab_y [expr {$ya + $starve_w + 0.23}]
    draw::rect poly 1.6 [expr {$ya + $starve_w}] [expr {1.6 + $starve_l}] [expr {$tab_y + $c + 0.08}]
    draw::contact pc [expr {$nx1 - 0.5}] $tab_y [expr {$nx2 - 0.5}] [expr {$tab_y + $c}]
    draw::rect li [expr {$nx1 - 0.5}] $tab_y $nx2 [expr {$tab_y + $c}]
    draw::rect li $nx1 $ny2 $nx2 [expr {$tab_y + $c}]

    # rails over the row: vsn, vsp
    set vsn_y1 [expr {$ya + $diode_w + 0.5}]
    set vsp_y1 [expr {$vsn_y1 + 0.7}]
    set rail 0.4
    draw::rect m1 [expr {$nx1 - 0.03}] $ny1 [expr {$nx2 + 0.03}] [expr {$vsn_y1 + $rail}]
    set nc [expr {($nx1 + $nx2) / 2.0}]
    draw::via1 [expr {$nc - 0.13}] [expr {$vsn_y1 + 0.07}] [expr {$nc + 0.13}] [expr {$vsn_y1 + 0.33}]
    lassign [dict get [lindex $sinks end] drain] px1 py1 px2 py2
    draw::mcon $px1 $py1 $px2 $py2
    set pc [expr {($px1 + $px2) / 2.0}]
    draw::rect m1 [expr {$px1 - 0.03}] $py1 [expr {$px2 + 0.03}] [expr {$vsp_y1 + $rail}]
    draw::via1 [expr {$pc - 0.13}] [expr {$vsp_y1 + 0.07}] [expr {$pc + 0.13}] [expr {$vsp_y1 + 0.33}]

    # pfets under one gate sheet: vsp diode, vsn copy, replica feed
    set yp [expr {$vsp_y1 + 1.5}]
    set pfets [rows pfet 4.0 $yp $starve_w $starve_l 3 drain]
    draw::rect nwell 3.0 [expr {$yp - 0.7}] 12.5 [expr {$yp + 3.3}]
    foreach row {0 1} {
        link $pfets source $row
    }
    set gate_tab_x 6.0
    draw::rect poly [expr {$gate_tab_x - 0.08}] [expr {$yp - 0.6}] [expr {$gate_tab_x + $c + 0.08}] $yp
    draw::contact pc $gate_tab_x [expr {$yp - 0.53}] [expr {$gate_tab_x + $c}] [expr {$yp - 0.53 + $c}]
    lassign [dict get [lindex $pfets 0] drain] qx1 qy1 qx2 qy2
    draw::rect li $gate_tab_x [expr {$yp - 0.53}] $qx2 [expr {$yp - 0.53 + $c}]
    draw::rect li $qx1 [expr {$yp - 0.53}] $qx2 $qy2
    set qc [expr {($qx1 + $qx2) / 2.0}]
    draw::rect m1 [expr {$qc - 0.215}] [expr {$vsp_y1 - 0.02}] [expr {$qc + 0.215}] [expr {$qy2 + 0.06}]
    draw::via1 [expr {$qc - 0.13}] [expr {$vsp_y1 + 0.07}] [expr {$qc + 0.13}] [expr {$vsp_y1 + 0.33}]

    lassign [dict get [lindex $pfets 1] drain] - my1 mx2 my2
    set jog_x1 8.6
    set jog_x2 8.9
    draw::rect m1 [expr {$qx1 - 0.03}] $my1 $jog_x2 $my2
    draw::rect m1 $jog_x1 [expr {$vsn_y1 - 0.02}] $jog_x2 $my2
    draw::via1 [expr {($jog_x1 + $jog_x2) / 2.0 - 0.13}] [expr {$vsn_y1 + 0.07}] \
        [expr {($jog_x1 + $jog_x2) / 2.0 + 0.13}] [expr {$vsn_y1 + 0.33}]
    draw::rect m1 [expr {($jog_x1 + $jog_x2) / 2.0 - 0.215}] [expr {$vsn_y1 - 0.02}] \
        [expr {($jog_x1 + $jog_x2) / 2.0 + 0.215}] [expr {$vsn_y1 + 0.42}]

    set riser_x1 15.0
    set riser_x2 15.3
    lassign [dict get [lindex $pfets 2] drain] - ry1 - ry2
    draw::rect m1 [expr {$qx1 - 0.03}] $ry1 $riser_x2 $ry2

    # n-well tap under the VDD rail, pfet sources up to it in li
    set vdd_y1 [expr {$yp + 2.3}]
    set vdd_y2 [expr {$yp + 3.3}]
    set tap_y [expr {$yp + 2.725}]
    draw::rect nsd 4.0 [expr {$tap_y - 0.125}] 12.0 [expr {$tap_y + 0.295}]
    draw::contact nsc 4.2 $tap_y 11.8 [expr {$tap_y + 0.17}] 1
    draw::via1 4.4 [expr {$tap_y - 0.045}] 11.6 [expr {$tap_y + 0.215}]
    lassign [dict get [lindex $pfets 2] source] sx1 - sx2 sy2
    draw::rect li $sx1 $sy2 $sx2 [expr {$tap_y + 0.17}]
    draw::rect li $sx1 $tap_y 4.2 [expr {$tap_y + 0.17}]

    # foot of the replica: three long devices in series, VSS at row 0, rp at row 2
    set yb [expr {$yp + 4.3}]
    set feet [rows nfet 3.0 $yb $foot_w $foot_l 3 {}]
    link $feet drain 0
    link $feet source 1
    lassign [dict get [lindex $feet 0] source] fx1 fy1 fx2 fy2
    draw::mcon $fx1 $fy1 $fx2 $fy2
    draw::rect m1 $spine_x1 $fy1 [expr {$fx2 + 0.03}] $fy2

    # substrate tap column beside the replica
    set column_top [expr {$yb + 12.5}]
    draw::rect psd 1.0 $yb 1.5 $column_top
    draw::contact psc 1.165 [expr {$yb + 0.2}] 1.335 [expr {$column_top - 0.2}] 1
    draw::rect m1 $spine_x1 [expr {$yb + 0.2}] 1.365 [expr {$column_top - 0.2}]
    draw::rect m1 $spine_x1 0.385 $spine_x2 $column_top

    # replica: fingers with shared contact columns, sources (even columns) on rp, drains on vcasc
    set yr [expr {$yb + 3.0}]
    set xr 2.5
    set columns {}
    for {set index 0} {$index < $replica_fingers} {incr index} {
        set device [draw::mos nfet [expr {$xr + $index * $finger}] $yr $replica_w $replica_l {source drain}]
        if {$index == 0} {
            lappend columns [dict get $device source]
        }
        lappend columns [dict get $device drain]
    }
    set strap_y1 [expr {$yr - 0.8}]
    set strap_y2 [expr {$yr - 0.5}]
    set top_y1 [expr {$yr + $replica_w + 0.7}]
    set top_y2 [expr {$top_y1 + 0.7}]
    for {set index 0} {$index < [llength $columns]} {incr index} {
        lassign [lindex $columns $index] x1 y1 x2 y2
        if {$index % 2 == 0} {
            draw::rect m1 [expr {$x1 - 0.03}] $strap_y1 [expr {$x2 + 0.03}] $y1
        } else {
            draw::rect m1 [expr {$x1 - 0.03}] $y2 [expr {$x2 + 0.03}] $top_y1
        }
    }
    lassign [lindex $columns 0] x_first
    lassign [lindex $columns end] - - x_last
    lassign [dict get [lindex $feet 2] drain] ox1 oy1 ox2 oy2
    draw::mcon $ox1 $oy1 $ox2 $oy2
    draw::rect m1 [expr {$x_first - 0.03}] $strap_y1 [expr {$ox2 + 0.03}] $strap_y2
    draw::rect m1 [expr {$ox1 - 0.03}] $oy1 [expr {$ox2 + 0.03}] $strap_y2

    # replica gates: a bar above the fingers, tied to the drains; the first finger runs down to the foot's sheet
    set gate_x2 [expr {$xr + ($replica_fingers - 1) * $finger + $replica_l}]
    set bar_y1 [expr {$yr + $replica_w + $rules::gate_extension}]
    draw::rect poly $xr $bar_y1 $gate_x2 [expr {$bar_y1 + 0.35}]
    draw::rect poly 3.0 [expr {$yb + 2 * ($foot_w + $rules::diff_spacing) + $foot_w}] [expr {$xr + $replica_l}] $yr
    lassign [lindex $columns 1] gx1 - gx2 gy2
    draw::contact pc $gx1 [expr {$bar_y1 + 0.09}] $gx2 [expr {$bar_y1 + 0.09 + $c}]
    draw::rect li $gx1 $gy2 $gx2 [expr {$bar_y1 + 0.09 + $c + 0.08}]

    # vcasc: drain strap, the feed from the pfet riser, the rail
    set vcasc_y1 [expr {$top_y1 + 0.1}]
    set vcasc_y2 [expr {$vcasc_y1 + 0.5}]
    draw::rect m1 [expr {[lindex $columns 1 0] - 0.03}] $top_y1 [expr {[lindex $columns end-1 2] + 0.03}] $top_y2
    for {set index 1} {$index < [llength $columns]} {incr index 2} {
        lassign [lindex $columns $index] x1 - x2 -
        set x [expr {($x1 + $x2) / 2.0}]
        draw::via1 [expr {$x - 0.13}] [expr {$vcasc_y1 + 0.12}] [expr {$x + 0.13}] [expr {$vcasc_y1 + 0.38}]
    }
    draw::rect m1 $riser_x1 $ry1 $riser_x2 $top_y2
    set riser_x [expr {($riser_x1 + $riser_x2) / 2.0}]
    draw::via1 [expr {$riser_x - 0.13}] [expr {$vcasc_y1 + 0.12}] [expr {$riser_x + 0.13}] [expr {$vcasc_y1 + 0.38}]
    draw::rect m1 [expr {$riser_x - 0.215}] [expr {$vcasc_y1 + 0.035}] [expr {$riser_x + 0.215}] [expr {$vcasc_y2 - 0.035}]

    set top [expr {$vcasc_y2 + 0.3}]
    draw::pin VSS m2 0 0 $pitch 1.0 ground
    draw::pin vbn m2 0 1.3 $pitch 1.8
    draw::pin vsn m2 0 $vsn_y1 $pitch [expr {$vsn_y1 + $rail}]
    draw::pin vsp m2 0 $vsp_y1 $pitch [expr {$vsp_y1 + $rail}]
    draw::pin VDD m2 0 $vdd_y1 $pitch $vdd_y2 power
    draw::pin vcasc m2 0 $vcasc_y1 $pitch $vcasc_y2

    # magic's internal unit is 5 nm under the kit's scalegrid
    property FIXED_BBOX "0 0 [expr {int(round($pitch * 200))}] [expr {int(round($top * 200))}]"
}
