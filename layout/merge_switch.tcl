namespace eval merge_switch {
    variable sizes {w 5 l 0.15 fingers 20}
    variable shared {vr VSS}
}

# fingers in one diffusion with vertical gates, the contact columns alternating between sa (even) and sb (odd)
proc merge_switch::fingers {x0 y0 w l count} {
    set g $rules::gate_to_contact
    set c $rules::contact
    set s $rules::diff_surround
    set step [expr {$l + 2 * $g + $c}]
    set y1 [expr {$y0 + $w}]

    draw::rect ndiff $x0 $y0 [expr {$x0 + 2 * $s + $c + $count * $step}] $y1
    set columns {}
    for {set column 0} {$column <= $count} {incr column} {
        set cx [expr {$x0 + $s + $column * $step}]
        draw::contact ndc $cx [expr {$y0 + $s}] [expr {$cx + $c}] [expr {$y1 - $s}] 1
        lappend columns [list $cx [expr {$cx + $c}]]
    }
    set gates {}
    for {set finger 0} {$finger < $count} {incr finger} {
        lappend gates [expr {$x0 + $s + $c + $g + $finger * $step}]
    }
    return [dict create columns $columns gates $gates]
}

proc merge_switch::draw {{sizes {}}} {
    if {$sizes eq {}} {
        set sizes $merge_switch::sizes
    }
    dict with sizes {}
    set c $rules::contact
    set pitch $rules::pitch
    if {$fingers % 2} {
        error "merge_switch: the finger count must be even, so that sa holds both outer columns, got $fingers"
    }

    # vbn of the periphery rails passes at 1.3 um to 1.8 um, so vr sits above it and this cell has no metal2 there
    set vr_y1 2.1
    set vr_y2 2.6
    set bar_y1 2.2
    set bar_y2 2.5
    set x0 2.4
    set y0 [expr {$bar_y2 + 0.2}]
    set y1 [expr {$y0 + $w}]
    set bus_y1 [expr {$y1 + 0.3}]
    set bus_y2 [expr {$bus_y1 + 0.6}]
    set top [expr {$bus_y2 + 0.4}]

    set device [fingers $x0 $y0 $w $l $fingers]
    set columns [dict get $device columns]
    set gates [dict get $device gates]
    set pad_x1 [expr {[lindex $columns end 1] + 0.6}]
    set pad_x2 [expr {$pad_x1 + 0.5}]
    if {$pad_x2 + 1.0 > $pitch} {
        error "merge_switch: sizes $sizes do not fit the pitch of $pitch um"
    }

    # substrate tap under the ground rail
    set tap_x1 [expr {$x0 + 0.13}]
    set tap_x2 [expr {$pad_x2 - 0.13}]
    draw::rect psd $x0 0.3 $pad_x2 0.7
    draw::contact psc $tap_x1 0.415 $tap_x2 0.585 1
    draw::via1 [expr {$tap_x1 + 0.2}] 0.37 [expr {$tap_x2 - 0.2}] 0.63

    # gates joined by a poly bar under the diffusion, contacted at its right end below the vr rail
    foreach gate $gates {
        draw::rect poly $gate $bar_y1 [expr {$gate + $l}] [expr {$y1 + $rules::gate_extension}]
    }
    draw::rect poly [lindex $gates 0] $bar_y1 $pad_x2 $bar_y2
    set pad_y1 [expr {($vr_y1 + $vr_y2) / 2.0 - 0.225}]
    draw::rect poly $pad_x1 $pad_y1 $pad_x2 [expr {$pad_y1 + 0.45}]
    set gate_x [expr {($pad_x1 + $pad_x2) / 2.0}]
    set gate_y [expr {($vr_y1 + $vr_y2) / 2.0}]
    draw::contact pc [expr {$gate_x - $c / 2}] [expr {$gate_y - $c / 2}] [expr {$gate_x + $c / 2}] [expr {$gate_y + $c / 2}] 1
    draw::via1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.13}] [expr {$gate_x + 0.13}] [expr {$gate_y + 0.13}]

    # sa: even columns down to the lower bus, sb: odd columns up to the upper bus
    set sa_x1 1.0
    set sa_x2 1.6
    draw::rect m1 $sa_x1 1.1 [expr {[lindex $columns end 1] + 0.03}] 1.7
    set column 0
    foreach pair $columns {
        lassign $pair cx1 cx2
        if {$column % 2 == 0} {
            draw::rect m1 [expr {$cx1 - 0.03}] 1.7 [expr {$cx2 + 0.03}] $y1
        } else {
            draw::rect m1 [expr {$cx1 - 0.03}] $y0 [expr {$cx2 + 0.03}] $bus_y1
        }
        incr column
    }
    draw::rect m1 [expr {[lindex $columns 1 0] - 0.03}] $bus_y1 [expr {[lindex $columns end-1 1] + 0.03}] $bus_y2

    # both group nets leave at the top edge
    set sb_x1 [expr {([lindex $columns 0 0] + [lindex $columns end 1]) / 2.0 - 0.3}]
    draw::pin sa m1 $sa_x1 1.1 $sa_x2 $top
    draw::pin sb m1 $sb_x1 $bus_y1 [expr {$sb_x1 + 0.6}] $top

    draw::pin VSS m2 0 0 $pitch 1.0 ground
    draw::pin vr m2 0 $vr_y1 $pitch $vr_y2

    # magic's internal unit is 5 nm under the kit's scalegrid
    property FIXED_BBOX "0 0 [expr {int(round($pitch * 200))}] [expr {int(round($top * 200))}]"
}
