namespace eval wta_element {
    variable sizes {
        ms_w 12 ms_l 2 mf_w 2 mf_l 0.5
        cap_w 3.5 cap_l 3.5
        clamp_w 0.42 clamp_l 8
        follower_w 4 follower_l 0.5
        bias_w 0.42 bias_l 4
    }
    variable shared {VSS VDD}

    # a and d meet the input mirror and the output load at these columns
    variable a_x {9.63 9.86}
    variable d_x {15.45 15.85}
    variable top 20.5
}

proc wta_element::fits {what x2 limit sizes} {
    if {$x2 > $limit + 1e-6} {
        error "wta_element: $what of sizes $sizes does not fit the pitch of $rules::pitch um"
    }
}

proc wta_element::draw {{sizes {}}} {
    variable a_x
    variable d_x
    variable top
    set sizes [dict merge $wta_element::sizes $sizes]
    dict with sizes {}
    set c $rules::contact
    set reach [expr {$rules::gate_to_contact + $c + $rules::diff_surround}]
    set space $rules::diff_spacing
    set pitch $rules::pitch
    lassign $a_x ax1 ax2
    lassign $d_x dx1 dx2

    # M_S: two fingers on one diffusion, the drain on a between them, sources on VSS
    set ys 2.0
    set x1 1.6
    set x2 [expr {$x1 + $ms_l + $rules::gate_to_contact * 2 + $c}]
    set left [draw::mos nfet $x1 $ys $ms_w $ms_l drain]
    set right [draw::mos nfet $x2 $ys $ms_w $ms_l]
    set ms_x2 [expr {$x2 + $ms_l + $reach}]
    set ms_top [expr {$ys + $ms_w}]

    # substrate tap under the ground rail, reaching under the capacitor
    set cap_x [expr {$ms_x2 + $space + $reach + 0.3}]
    set cap_x2 [expr {$cap_x + $cap_l}]
    fits "the capacitor" [expr {$cap_x2 + $reach + $space}] [expr {11.71 - 1e-6}] $sizes
    if {$cap_x > $ax1 - 0.05 || $cap_x2 < $ax2 + 0.05} {
        error "wta_element: a capacitor of length $cap_l from x = $cap_x um does not reach under a"
    }
    set tap_x2 [expr {$cap_x2 + $reach + 0.2}]
    draw::rect psd 0.97 0.3 [expr {$tap_x2 + 0.03}] 0.7
    draw::contact psc 1.1 0.415 [expr {$tap_x2 - 0.1}] 0.585 1
    draw::via1 1.3 0.37 [expr {$tap_x2 - 0.3}] 0.63

    # sources down to the tap
    foreach rect [list [dict get $left source] [dict get $right drain]] {
        lassign $rect sx1 - sx2 -
        draw::rect li $sx1 0.415 $sx2 $ys
    }

    # gates onto the group net at the bottom
    foreach x [list $x1 $x2] {
        draw::rect poly $x 1.22 [expr {$x + $ms_l}] $ys
        draw::contact pc [expr {$x + 0.4}] 1.3 [expr {$x + $ms_l - 0.4}] [expr {1.3 + $c}] 1
    }

    # gate capacitor on a, its diffusion on VSS
    set cap [draw::mos nfet $cap_x $ys $cap_w $cap_l]
    foreach side {source drain} {
        lassign [dict get $cap $side] sx1 - sx2 -
        draw::rect li $sx1 0.415 $sx2 $ys
    }

    # M_F, gate on a, source on the group net
    set xf 12.0
    set gate_y [expr {$ys + $cap_w + 0.28}]
    set yf [expr {$gate_y + $c + 0.35}]
    set mf [draw::mos nfet $xf $yf $mf_w $mf_l source]
    set xfc [expr {$xf + $mf_l / 2.0}]
    draw::rect poly $xf [expr {$gate_y - 0.08}] [expr {$xf + $mf_l}] $yf

    # one strip of li joins the capacitor's gate and M_F's gate under a
    set cap_top [expr {$ys + $cap_w}]
    draw::rect poly $cap_x $cap_top $cap_x2 [expr {$gate_y + $c + 0.08}]
    set acx [expr {($ax1 + $ax2) / 2.0 - $c / 2}]
    draw::contact pc $acx $gate_y [expr {$acx + $c}] [expr {$gate_y + $c}] 1
    draw::contact pc [expr {$xfc - $c / 2}] $gate_y [expr {$xfc + $c / 2}] [expr {$gate_y + $c}]
    draw::rect li $acx $gate_y [expr {$xfc + $c / 2}] [expr {$gate_y + $c}]

    # group net: a vertical strip the tiler taps onto its track
    set sink_x1 [expr {$xf + $mf_l + 1.5}]
    set sink_x2 [expr {$sink_x1 + 0.5}]
    lassign [dict get $mf source] fx1
    draw::rect m1 $fx1 [expr {$yf + 0.5}] $sink_x1 [expr {$yf + $mf_w - 0.5}]
    draw::rect m1 1.9 1.24 $sink_x1 1.53
    draw::pin sink m1 $sink_x1 1.24 $sink_x2 15.5

    # M_F drain out to d at the bottom edge
    lassign [dict get $mf drain] mx1 - mx2 my2
    set dl [expr {$yf + $mf_w + 0.4}]
    draw::rect li $mx1 $my2 $mx2 [expr {$dl + $c}]
    draw::rect li $mx1 $dl $dx2 [expr {$dl + $c}]
    draw::mcon [expr {$dx1 + 0.115}] $dl [expr {$dx1 + 0.115 + $c}] [expr {$dl + $c}]
    draw::pin d m1 $dx1 0 $dx2 [expr {$dl + $c + 0.06}]

    # a: the drain column up and over to a spine that leaves at the top edge
    lassign [dict get $left drain] - - ox2 -
    set route_y [expr {$ms_top + 0.2}]
    draw::rect m1 [expr {$ox2 - $c - 0.03}] [expr {$ms_top - 0.1}] [expr {$ox2 + 0.03}] [expr {$route_y + 0.25}]
    draw::rect m1 [expr {$ox2 - $c - 0.03}] $route_y $ax2 [expr {$route_y + 0.25}]
    draw::pin a m1 $ax1 [expr {$gate_y - 0.06}] $ax2 $top

    # n-well over M_S's left finger: clamp follower (gate on the poly of that finger) and its bias from vsp
    set yp [expr {$ms_top + 0.9}]
    set xcf [expr {$x1 + ($ms_l - $follower_l) / 2.0}]
    set follower [draw::mos pfet $xcf $yp $follower_w $follower_l]
    draw::rect poly $xcf [expr {$ms_top + $rules::gate_extension}] [expr {$xcf + $follower_l}] $yp
    lassign [dict get $follower drain] - - fx2 -
    set xcb [expr {$fx2 + $rules::diff_surround + $space + $reach + 0.2}]
    set bias [draw::mos pfet $xcb $yp $bias_w $bias_l]
    set bias_x2 [expr {$xcb + $bias_l + $reach}]
    set well_top [expr {$yp + $follower_w + 0.18}]
    set well_x2 [expr {$bias_x2 + 0.18}]
    draw::rect nwell [expr {$xcf - $reach - 0.18}] [expr {$yp - 0.18}] $well_x2 $well_top
    if {$well_top > $top - 0.7} {
        error "wta_element: a follower $follower_w um wide does not fit under the input mirror's n-well"
    }

    # follower drain down to M_S's source column
    lassign [dict get $follower source] gx1 gy1 gx2 -
    lassign [dict get $left source] sx1 - - -
    draw::rect li $sx1 [expr {$ms_top - 0.1}] $gx2 [expr {$gy1 + 0.1}]

    # vcl: follower source and bias drain
    lassign [dict get $follower drain] vx1 vy1 vx2 vy2
    lassign [dict get $bias source] bx1 by1 bx2 by2
    draw::rect li $vx1 $by1 $bx2 $by2
    box [draw::um $vx1] [draw::um $by1] [draw::um $bx2] [draw::um $by2]
    label vcl FreeSans 0.2um 0 0 0 c li

    # n-well tap on VDD
    set tap_y [expr {$yp + $bias_w + 1.6}]
    draw::rect nsd [expr {$xcb - 0.2}] $tap_y [expr {$bias_x2 - 0.3}] [expr {$tap_y + 0.5}]
    draw::contact nsc $xcb [expr {$tap_y + 0.165}] [expr {$bias_x2 - 0.5}] [expr {$tap_y + 0.335}] 1

    # VDD rail, the bias source and the well tap
    set rail_y [expr {$top - 1.0}]
    lassign [dict get $bias drain] px1 py1 px2 py2
    draw::mcon $px1 $py1 $px2 $py2
    draw::rect m1 [expr {$px1 - 0.03}] [expr {$py1 - 0.06}] [expr {$px2 + 0.03}] [expr {$rail_y + 0.545}]
    draw::rect m1 [expr {$xcb - 0.03}] [expr {$tap_y + 0.105}] [expr {$px2 + 0.03}] [expr {$tap_y + 0.395}]
    draw::via1 [expr {$px1 - 0.045}] [expr {$rail_y + 0.2}] [expr {$px1 + 0.215}] [expr {$rail_y + 0.46}]
    draw::pin VDD m2 0 $rail_y $pitch $top power

    # bias gate from vsp, which the tiler brings up from the output load
    set vsp_x [expr {$xcb + $bias_l / 2.0 - $c / 2}]
    set bias_top [expr {$yp + $bias_w}]
    set vsp_y [expr {$bias_top + 0.28}]
    draw::rect poly [expr {$vsp_x - 0.08}] $bias_top [expr {$vsp_x + $c + 0.08}] [expr {$vsp_y + $c + 0.08}]
    draw::contact pc $vsp_x $vsp_y [expr {$vsp_x + $c}] [expr {$vsp_y + $c}] 1
    set vsp_c [expr {$vsp_x + $c / 2}]
    draw::via1 [expr {$vsp_c - 0.13}] [expr {$vsp_y - 0.045}] [expr {$vsp_c + 0.13}] [expr {$vsp_y + 0.215}]
    draw::rect m2 [expr {$vsp_c - 0.215}] 1.2 [expr {$vsp_c + 0.215}] [expr {$vsp_y + 0.3}]
    draw::pin vsp m2 4.0 1.2 8.0 1.7

    # clamp from VDD onto a, above M_F
    set yc [expr {$dl + $c + 1.4}]
    set xc [expr {$ax1 - 1.3}]
    fits "the clamp" [expr {$xc + $clamp_l + $reach}] [expr {$pitch - 0.08}] $sizes
    set clamp [draw::mos nfet $xc $yc $clamp_w $clamp_l {source drain}]
    lassign [dict get $clamp source] cx1 cy1 cx2 cy2
    draw::rect m1 [expr {$cx1 - 0.03}] [expr {$cy1 - 0.06}] $ax2 [expr {$cy2 + 0.06}]
    lassign [dict get $clamp drain] kx1 ky1 kx2 ky2
    draw::rect m1 [expr {$kx1 - 0.03}] [expr {$ky1 - 0.06}] [expr {$kx2 + 0.03}] [expr {$rail_y + 0.545}]
    draw::via1 [expr {$kx2 - 0.315}] [expr {$rail_y + 0.2}] [expr {$kx2 - 0.055}] [expr {$rail_y + 0.46}]

    # clamp gate from vcl over li, down the free column between a and the group net
    set clamp_top [expr {$yc + $clamp_w}]
    set kcx [expr {$sink_x1 - 1.2}]
    set kcy [expr {$clamp_top + 0.19}]
    draw::rect poly [expr {$kcx - 0.08}] $clamp_top [expr {$kcx + $c + 0.08}] [expr {$kcy + $c + 0.08}]
    draw::contact pc $kcx $kcy [expr {$kcx + $c}] [expr {$kcy + $c}]
    set vcl_y [expr {$well_top + 0.25}]
    draw::rect li $vx1 $vy2 $vx2 [expr {$vcl_y + $c}]
    draw::rect li $vx1 $vcl_y [expr {$kcx + $c}] [expr {$vcl_y + $c}]
    draw::rect li $kcx $kcy [expr {$kcx + $c}] [expr {$vcl_y + $c}]

    draw::pin VSS m2 0 0 $pitch 1.0 ground

    # magic's internal unit is 5 nm under the kit's scalegrid
    property FIXED_BBOX "0 0 [expr {int(round($pitch * 200))}] [expr {int(round($top * 200))}]"
}
