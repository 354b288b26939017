namespace eval group_sink {
    variable sizes {w 8 l 4}
    variable shared {vbn VSS}
}

proc group_sink::draw {{sizes {}}} {
    if {$sizes eq {}} {
        set sizes $group_sink::sizes
    }
    dict with sizes {}
    set c $rules::contact
    set pitch $rules::pitch

    # vbn lies where bias_reference and bias_decap have it, and merge_switch keeps vr just above
    set vbn_y1 1.3
    set vbn_y2 1.8
    set x0 6.0
    set y0 2.3
    set top [expr {$y0 + $w + 0.6}]
    if {$x0 + $l + 3.0 > $pitch || $w > 10.0} {
        error "group_sink: sizes $sizes do not fit the pitch of $pitch um"
    }

    # the sink device, drain to the group net
    set device [draw::mos nfet $x0 $y0 $w $l drain]

    # substrate tap under the ground rail, source down to it
    lassign [dict get $device source] sx1 - sx2 -
    set tap_x1 [expr {$sx1 - 1.0}]
    set tap_x2 [expr {$x0 + $l + 1.0}]
    draw::rect psd [expr {$tap_x1 - 0.13}] 0.3 [expr {$tap_x2 + 0.13}] 0.7
    draw::contact psc $tap_x1 0.415 $tap_x2 0.585 1
    draw::via1 [expr {$tap_x1 + 0.2}] 0.37 [expr {$tap_x2 - 0.2}] 0.63
    draw::rect li $sx1 0.415 $sx2 $y0

    # gate down to the vbn rail
    set gate_y [expr {($vbn_y1 + $vbn_y2) / 2.0 - $c / 2}]
    set xc [expr {$x0 + $l / 2.0}]
    draw::rect poly $x0 [expr {$gate_y - 0.08}] [expr {$x0 + $l}] $y0
    draw::contact pc [expr {$xc - $c / 2}] $gate_y [expr {$xc + $c / 2}] [expr {$gate_y + $c}] 1
    draw::via1 [expr {$xc - 0.13}] [expr {$gate_y + $c / 2 - 0.13}] [expr {$xc + 0.13}] [expr {$gate_y + $c / 2 + 0.13}]

    # group net leaves at the top edge
    lassign [dict get $device drain] dx1 dy1 -
    draw::pin sink m1 [expr {$dx1 - 0.03}] $dy1 [expr {$dx1 + 0.5}] $top

    draw::pin VSS m2 0 0 $pitch 1.0 ground
    draw::pin vbn m2 0 $vbn_y1 $pitch $vbn_y2

    # magic's internal unit is 5 nm under the kit's scalegrid
    property FIXED_BBOX "0 0 [expr {int(round($pitch * 200))}] [expr {int(round($top * 200))}]"
}
