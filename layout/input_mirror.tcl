namespace eval input_mirror {
    variable sizes {
        mirror_w 0.42 mirror_l 10 stack 6
        follower_w 4 follower_l 0.5
        bias_w 1.26 bias_l 4
        cascode_w 1 cascode_l 1
        cap_side 6.2
    }
    variable shared {VDD VSS vbn vcasc}
}

proc input_mirror::draw {{sizes {}}} {
    if {$sizes eq {}} {
        set sizes $input_mirror::sizes
    }
    dict with sizes {}
    set c $rules::contact
    set pitch $rules::pitch
    set top 18.0

    # pfet rows: output stack in rows 0 to stack-1, input stack above it
    set x0 3.0
    set row0 1.5
    set row_pitch [expr {$mirror_w + $rules::diff_spacing}]
    set rows [expr {2 * $stack}]
    if {$stack % 2} {
        error "input_mirror: the stack must hold an even number of devices, got $stack"
    }
    set tap_x 14.065
    set tap_x1 [expr {$tap_x - 0.115}]
    if {$x0 + $mirror_l + $rules::gate_to_contact + $c + $rules::diff_surround + $rules::diff_spacing > $tap_x1 + 1e-6} {
        error "input_mirror: sizes $sizes do not fit the pitch of $pitch um"
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row0 + $row * $row_pitch}]
        set metal {}
        if {$row in [list 0 [expr {$stack - 1}] [expr {$rows - 1}]]} {
            set metal drain
        }
        set device [draw::mos pfet $x0 $y $mirror_w $mirror_l $metal]
        lappend left [dict get $device source]
        lappend right [dict get $device drain]
    }
    set x1 [expr {$x0 + $mirror_l}]
    set last_top [expr {$row0 + ($rows - 1) * $row_pitch + $mirror_w}]
    draw::rect poly $x0 [expr {$row0 - $rules::gate_extension}] $x1 [expr {$last_top + $rules::gate_extension}]

    # serpentine: every stack starts and ends on the right, the middle pair shares VDD
    for {set row 0} {$row < $rows - 1} {incr row} {
        set within [expr {$row % $stack}]
        if {$within == $stack - 1} {
            set side right
        } elseif {$within % 2 == 0} {
            set side left
        } else {
            set side right
        }
        lassign [lindex [set $side] $row] cx1 cy1 cx2 -
        lassign [lindex [set $side] [expr {$row + 1}]] - - - cy2
        draw::rect li $cx1 $cy1 $cx2 $cy2
    }

    # gate tab and its poly contact
    set tab_x 6.4
    set tab_y [expr {$last_top + 0.34}]
    draw::rect poly [expr {$tab_x - 0.08}] [expr {$last_top + $rules::gate_extension}] \
        [expr {$tab_x + $c + 0.08}] [expr {$tab_y + $c + 0.08}]
    draw::contact pc $tab_x $tab_y [expr {$tab_x + $c}] [expr {$tab_y + $c}]

    # n-well and its tap column
    draw::rect nwell 2.3 0.6 14.8 10.0
    draw::rect nsd $tap_x1 $row0 [expr {$tap_x + $c + 0.115}] [expr {$last_top - 0.01}]
    draw::contact nsc $tap_x [expr {$row0 + 0.2}] [expr {$tap_x + $c}] [expr {$last_top - 0.21}] 1

    # VDD: rail, spine over the tap, the shared source of both stacks
    set spine_x1 14.0
    set spine_x2 14.3
    draw::via1 14.02 0.37 14.28 0.63
    draw::rect m1 $spine_x1 0.28 $spine_x2 14.42
    lassign [lindex $right [expr {$stack - 1}]] vx1 vy1 - vy2
    draw::rect m1 [expr {$vx1 - 0.03}] $vy1 $spine_x2 $vy2

    # a leaves at the bottom edge above wta_element's a
    set a_x1 9.63
    set a_x2 9.86
    lassign [lindex $right 0] - oy1 ox2 oy2
    draw::rect m1 $a_x1 $oy1 [expr {$ox2 + 0.03}] $oy2
    draw::pin a m1 $a_x1 0 $a_x2 $oy2

    # nfets above the well
    set yn 12.3
    set bias_x 2.0
    set follower_x 7.0
    set diff_reach [expr {$rules::gate_to_contact + $c + $rules::diff_surround}]
    if {$bias_x + $bias_l + 2 * $diff_reach + $rules::diff_spacing > $follower_x + 1e-6} {
        error "input_mirror: a sink of length $bias_l leaves no room before the follower at x = $follower_x um"
    }
    set bias [draw::mos nfet $bias_x $yn $bias_w $bias_l]
    set follower [draw::mos nfetlvt $follower_x $yn $follower_w $follower_l drain]
    set cascode_x [expr {13.0 - $cascode_l}]
    set cascode [draw::mos nfet $cascode_x $yn $cascode_w $cascode_l {source drain}]

    # ground tap under the VSS rail, bias source down to it
    draw::rect psd 1.0 10.85 5.5 11.35
    draw::contact psc 1.2 11.015 5.3 11.185 1
    draw::via1 1.4 10.97 5.1 11.23
    lassign [dict get $bias source] bx1 - bx2 by2
    draw::rect li $bx1 11.1 $bx2 $by2

    # g: bias drain, follower source and the pfet gates
    # the strap reaches down to the end of the drain contact's li, to leave no li notch beside the gate tab
    lassign [dict get $bias drain] gx1 gy1 - gy2
    lassign [dict get $follower source] - - fx2 -
    draw::rect li $gx1 [expr {$gy1 - $rules::li_surround}] $fx2 $gy2
    draw::rect li [expr {$tab_x - 0.08}] $tab_y [expr {$tab_x + 0.2}] $gy2

    # x: follower gate, cascode drain, input stack, capacitor
    set fc [expr {$follower_x + $follower_l / 2.0 - $c / 2}]
    draw::rect poly $follower_x [expr {$yn - 0.58}] [expr {$follower_x + $follower_l}] $yn
    draw::contact pc $fc [expr {$yn - 0.5}] [expr {$fc + $c}] [expr {$yn - 0.5 + $c}]
    lassign [dict get $cascode drain] kx1 - kx2 ky2
    draw::rect li $fc [expr {$yn - 0.5}] $kx2 [expr {$yn - 0.5 + $c}]
    draw::rect li $kx1 [expr {$yn - 0.5}] $kx2 $ky2
    lassign [lindex $right end] ix1 iy1 ix2 iy2
    draw::rect m1 [expr {$ix1 - 0.03}] $iy1 [expr {$ix2 + 0.03}] $ky2
    set sx [expr {($ix1 + $ix2) / 2.0}]
    set sy 10.2
    draw::via1 [expr {$sx - 0.13}] [expr {$sy - 0.13}] [expr {$sx + 0.13}] [expr {$sy + 0.13}]
    draw::via via2 m2 m3 [expr {$sx - 0.14}] [expr {$sy - 0.14}] [expr {$sx + 0.14}] [expr {$sy + 0.14}] 0.1
    draw::via via3 m3 m4 [expr {$sx - 0.16}] [expr {$sy - 0.16}] [expr {$sx + 0.16}] [expr {$sy + 0.16}] 0.1

    # MIM capacitor over the pfet rows; the bottom plate is returned to VDD, because x follows VDD and
    # a plate on VSS would draw the ripple current through the mirror
    set cap_x 3.6
    set cap_y 2.4
    set cap_x2 [expr {$cap_x + $cap_side}]
    set cap_y2 [expr {$cap_y + $cap_side}]
    draw::rect m3 [expr {$cap_x - 0.14}] 0.1 [expr {$cap_x2 + 0.14}] [expr {$cap_y2 + 0.14}]
    draw::rect mimcap $cap_x $cap_y $cap_x2 $cap_y2
    draw::rect mimcc [expr {$cap_x + 0.4}] [expr {$cap_y + 0.4}] [expr {$cap_x2 - 0.4}] [expr {$cap_y2 - 0.4}]
    draw::rect m4 [expr {$cap_x + 0.3}] [expr {$cap_y + 0.3}] [expr {$cap_x2 - 0.3}] [expr {$cap_y2 - 0.3}]
    draw::rect m4 [expr {$cap_x2 - 0.8}] [expr {$cap_y2 - 0.3}] [expr {$cap_x2 - 0.3}] [expr {$sy + 0.26}]
    draw::rect m4 [expr {$cap_x2 - 0.8}] [expr {$sy - 0.26}] [expr {$sx + 0.26}] [expr {$sy + 0.26}]
    draw::via via2 m2 m3 [expr {$cap_x + 0.4}] 0.36 [expr {$cap_x2 - 0.4}] 0.64 0.06

    # VDD to the follower drain over metal2
    lassign [dict get $follower drain] dx1 - dx2 -
    set dc [expr {($dx1 + $dx2) / 2.0}]
    draw::via1 [expr {$dc - 0.13}] 14.07 [expr {$dc + 0.13}] 14.33
    draw::rect m2 $dc 13.985 [expr {$spine_x2 + 0.085}] 14.415
    draw::via1 [expr {($spine_x1 + $spine_x2) / 2.0 - 0.13}] 14.07 [expr {($spine_x1 + $spine_x2) / 2.0 + 0.13}] 14.33

    # vbn to the bias gate
    set bc [expr {$bias_x + $bias_l / 2.0 - $c / 2}]
    set bias_top [expr {$yn + $bias_w}]
    draw::rect poly $bias_x $bias_top [expr {$bias_x + $bias_l}] [expr {$bias_top + 0.61}]
    draw::contact pc $bc [expr {$bias_top + 0.36}] [expr {$bc + $c}] [expr {$bias_top + 0.36 + $c}] 1
    draw::rect m1 [expr {$bc - 0.03}] [expr {$bias_top + 0.3}] [expr {$bc + $c + 0.03}] 16.9
    draw::via1 [expr {$bc + $c / 2 - 0.13}] 16.62 [expr {$bc + $c / 2 + 0.13}] 16.88

    # vcasc to the cascode gate
    set cc [expr {$cascode_x + $cascode_l / 2.0 - $c / 2}]
    set cascode_top [expr {$yn + $cascode_w}]
    draw::rect poly $cascode_x $cascode_top [expr {$cascode_x + $cascode_l}] [expr {$cascode_top + 0.55}]
    draw::contact pc $cc [expr {$cascode_top + 0.3}] [expr {$cc + $c}] [expr {$cascode_top + 0.3 + $c}] 1
    draw::rect m1 [expr {$cc - 0.03}] [expr {$cascode_top + 0.24}] [expr {$cc + $c + 0.03}] 17.65
    draw::via1 [expr {$cc + $c / 2 - 0.13}] 17.37 [expr {$cc + $c / 2 + 0.13}] 17.63

    # pd leaves at the top edge
    lassign [dict get $cascode source] px1 py1 px2 -
    draw::pin pd m1 [expr {$px1 - 0.03}] $py1 [expr {$px2 + 0.03}] $top

    draw::pin VDD m2 0 0 $pitch 1.0 power
    draw::pin VSS m2 0 10.6 $pitch 11.6 ground
    draw::pin vbn m2 0 16.55 $pitch 16.95
    draw::pin vcasc m2 0 17.3 $pitch 17.7

    property FIXED_BBOX "0 0 [expr {int(round($pitch * 200))}] [expr {int(round($top * 200))}]"
}
