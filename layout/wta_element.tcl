namespace eval wta_element {
    variable sizes {ms_w 12 ms_l 8 mf_w 2 mf_l 0.5}
    variable shared {VSS}
}

proc wta_element::draw {{sizes {}}} {
    if {$sizes eq {}} {
        set sizes $wta_element::sizes
    }
    dict with sizes {}
    set c $rules::contact
    set pitch $rules::pitch

    # substrate tap under the ground rail
    set tap_x2 [expr {1.6 + $ms_l / 2.0}]
    draw::rect psd 0.97 0.3 [expr {$tap_x2 + 0.03}] 0.7
    draw::contact psc 1.1 0.415 [expr {$tap_x2 - 0.1}] 0.585 1
    draw::via1 1.3 0.37 [expr {$tap_x2 - 0.3}] 0.63

    # M_S, gate on the group net, source to ground through li
    set ys 2.0
    set ms [draw::mos nfet 1.6 $ys $ms_w $ms_l drain]
    lassign [dict get $ms source] sx1 - sx2 -
    draw::rect li $sx1 0.415 $sx2 $ys
    draw::rect poly 1.6 1.22 [expr {1.6 + $ms_l}] $ys
    draw::contact pc 2.0 1.3 [expr {1.6 + $ms_l - 0.4}] [expr {1.3 + $c}] 1

    # M_F beside it, gate on a, source on the group net
    set xf [expr {1.6 + $ms_l + 2.4}]
    set yf [expr {$ys + 4.0}]
    set mf [draw::mos nfet $xf $yf $mf_w $mf_l source]
    set xfc [expr {$xf + $mf_l / 2.0}]
    set gate_y [expr {$yf - 0.6}]
    draw::rect poly $xf [expr {$gate_y - 0.08}] [expr {$xf + $mf_l}] $yf
    draw::contact pc [expr {$xfc - $c / 2}] $gate_y [expr {$xfc + $c / 2}] [expr {$gate_y + $c}]
    lassign [dict get $ms drain] ax1 ay1 ax2 ay2
    draw::rect li $ax1 $gate_y [expr {$xfc + $c / 2}] [expr {$gate_y + $c}]

    # group net: a vertical strip the tiler taps onto its track
    set sink_x1 [expr {$xf + $mf_l + 1.5}]
    set sink_x2 [expr {$sink_x1 + 0.5}]
    set top [expr {$ys + $ms_w + 1.0}]
    lassign [dict get $mf source] fx1
    draw::rect m1 $fx1 [expr {$yf + 0.5}] $sink_x1 [expr {$yf + $mf_w - 0.5}]
    draw::rect m1 1.9 1.24 $sink_x1 1.53
    draw::pin sink m1 $sink_x1 1.24 $sink_x2 [expr {$top - 0.5}]

    # M_F drain out to d at the bottom edge
    set d_x1 [expr {$sink_x2 + 0.95}]
    set d_x2 [expr {$d_x1 + 0.4}]
    if {$d_x2 > $pitch - 0.5 + 1e-6} {
        error "wta_element: sizes $sizes do not fit the pitch of $pitch um"
    }
    lassign [dict get $mf drain] dx1 - dx2 dy2
    set dl [expr {$yf + $mf_w + 0.4}]
    draw::rect li $dx1 $dy2 $dx2 [expr {$dl + $c}]
    draw::rect li $dx1 $dl $d_x2 [expr {$dl + $c}]
    draw::mcon [expr {$d_x1 + 0.115}] $dl [expr {$d_x1 + 0.115 + $c}] [expr {$dl + $c}]
    draw::pin d m1 $d_x1 0 $d_x2 [expr {$dl + $c + 0.06}]

    # a leaves at the top edge
    draw::pin a m1 [expr {$ax1 - 0.03}] [expr {$ay1 + 0.2}] [expr {$ax2 + 0.03}] $top

    draw::pin VSS m2 0 0 $pitch 1.0 ground

    # magic's internal unit is 5 nm under the kit's scalegrid
    property FIXED_BBOX "0 0 [expr {int(round($pitch * 200))}] [expr {int(round($top * 200))}]"
}
