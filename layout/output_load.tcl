namespace eval output_load {
    variable sizes {
        sink_current 1.5e-6 high_level 1.5 load_margin 1.12
        load_sheet_low 1700 load_width_eff 0.2712
        load_hot 125 body_tc1 -1.47e-3 body_tc1_sheet -5e-7 body_tc2 2.7e-6 body_tnom 25
        mirror_w 4 mirror_l 1
        starve_w 0.42 starve_l 4
        feedback_w 0.42 feedback_l 4
        input_w 1 input_l 0.5
        pull_w 0.42 pull_l 4
        upper_w 0.42 upper_l 2
        keeper_w 0.42 keeper_l 1
        driver_n_w 1 driver_p_w 3 driver_l 0.5
    }
    variable shared {VDD VSS VDDD VSSD vsp}

    # res_xhigh_po heads as magic draws them; the extracted l is the body plus 0.16
    variable head 2.16
    variable strip_w 0.35
    variable strip_space 0.21
    variable extracted_extra 0.1008
}

# segments and body length of the load: the least odd count whose straight strips fit the pitch,
# because an even count would put both ends on one side
proc output_load::load_plan {sizes {right 16.6} {left_min 0.4}} {
    variable head
    variable extracted_extra
    dict with sizes {}
    set target [expr {$high_level / $sink_current * $load_margin}]

    # the body at the hot corner with the kit's resbody coefficients. ngspice drops them,
    # because the body is a voltage-dependent expression, but silicon will follow them
    set rise [expr {$load_hot - $body_tnom}]
    set tc1 [expr {$body_tc1 + $body_tc1_sheet * $load_sheet_low}]
    set hot [expr {1 + $tc1 * $rise + $body_tc2 * $rise * $rise}]
    set per_um [expr {$load_sheet_low * $hot / $load_width_eff}]
    set body_max [expr {$right - $left_min - 2 * $head}]
    for {set count 1} {$count < 200} {incr count 2} {
        set body [expr {ceil(($target / $count / $per_um - $extracted_extra) * 100.0) / 100.0}]
        if {$body <= $body_max + 1e-9} {
            return [list $count $body $target]
        }
    }
    error "output_load: no load of $target ohm fits the pitch"
}

# a MOS with its channel along y: source contact row below, drain row above
proc output_load::tall {kind x0 y0 w l {metal {}}} {
    switch -- $kind {
        nfet {set diff ndiff; set ctype ndc}
        pfet {set diff pdiff; set ctype pdc}
        default {error "output_load::tall: unknown device kind \"$kind\""}
    }
    set g $rules::gate_to_contact
    set c $rules::contact
    set s $rules::diff_surround
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $l}]
    draw::rect $diff $x0 [expr {$y0 - $g - $c - $s}] $x1 [expr {$y1 + $g + $c + $s}]
    draw::rect poly [expr {$x0 - $rules::gate_extension}] $y0 [expr {$x1 + $rules::gate_extension}] $y1
    set source [list [expr {$x0 + $s}] [expr {$y0 - $g - $c}] [expr {$x1 - $s}] [expr {$y0 - $g}]]
    set drain [list [expr {$x0 + $s}] [expr {$y1 + $g}] [expr {$x1 - $s}] [expr {$y1 + $g + $c}]]
    draw::contact $ctype {*}$source [expr {"source" in $metal}]
    draw::contact $ctype {*}$drain [expr {"drain" in $metal}]
    return [dict create source $source drain $drain]
}

proc output_load::draw {{sizes {}}} {
    if {$sizes eq {}} {
        set sizes $output_load::sizes
    }
    dict with sizes {}
    variable head
    variable strip_w
    variable strip_space
    set c $rules::contact
    set pitch $rules::pitch
    set upper_x 6.5
    set keeper_x 9.4

    # the rows above the load stand on its last strip
    lassign [load_plan $sizes] count body
    set strip_pitch [expr {$strip_w + $strip_space}]
    set base 3.5
    set rail [expr {$base + $count * $strip_pitch - $strip_space + 0.26}]
    set vdd_y [expr {$rail + 0.6}]
    set channel [expr {$rail + 1.75}]
    set upper_y [expr {$rail + 3.95}]
    set bar_y1 [expr {$rail + 6.4}]
    set bar_y2 [expr {$bar_y1 + 0.3}]
    set lower_y [expr {$rail + 7.55}]
    set top [expr {$rail + 9.75}]

    # rails
    draw::pin VSSD m2 0 0 $pitch 0.4 ground
    draw::pin VDDD m2 0 0.6 $pitch 1.0 power
    draw::pin vsp m2 0 $rail $pitch [expr {$rail + 0.4}]
    draw::pin VDD m2 0 $vdd_y $pitch [expr {$vdd_y + 0.4}] power
    draw::pin VSS m2 0 [expr {$top - 1.0}] $pitch $top ground

    # inverter pfet as two fingers in its own well on VDDD; sources join the well tap in li below
    draw::rect nwell 0.6 0.2 6.5 2.5
    set fingers {}
    foreach x0 {3.0 4.35} {
        lappend fingers [draw::mos pfet $x0 0.7 [expr {$driver_p_w / 2.0}] $driver_l drain]
        draw::rect poly $x0 2.2 [expr {$x0 + $driver_l}] 3.0
    }
    draw::rect nsd 1.3 0.7 1.76 2.2
    draw::contact nsc 1.445 0.86 1.615 2.04
    draw::rect li 1.445 0.3 1.615 0.86
    foreach finger $fingers {
        lassign [dict get $finger source] sx1 sy1 sx2 sy2
        draw::rect li $sx1 0.3 $sx2 $sy1
    }
    draw::rect li 1.445 0.3 $sx2 0.47
    draw::mcon 2.13 0.3 2.3 0.47
    draw::rect m1 2.0 0.27 2.43 1.015
    draw::via1 2.085 0.67 2.345 0.93

    # inverter nfet on VSSD with its body on the substrate
    set driver_n [draw::mos nfet 11.0 0.7 $driver_n_w $driver_l {source drain}]
    lassign [dict get $driver_n drain] nx1 ny1 nx2 ny2
    draw::rect m1 [expr {$nx1 - 0.03}] 0.05 [expr {$nx2 + 0.03}] $ny2
    draw::via1 [expr {($nx1 + $nx2) / 2.0 - 0.13}] 0.09 [expr {($nx1 + $nx2) / 2.0 + 0.13}] 0.35
    draw::rect poly 11.0 1.7 [expr {11.0 + $driver_l}] 3.0

    # bit: the three drains on metal1, leaving at the bottom edge
    lassign [dict get $driver_n source] bnx1 - bnx2 bny2
    foreach finger $fingers {
        lassign [dict get $finger drain] bx1 by1 bx2 by2
        draw::rect m1 [expr {$bx1 - 0.03}] $by2 [expr {$bx2 + 0.03}] 2.45
    }
    lassign [dict get [lindex $fingers 0] drain] bx1
    draw::rect m1 [expr {$bx1 - 0.03}] 2.2 [expr {$bnx2 + 0.03}] 2.45
    draw::pin bit m1 [expr {$bnx1 - 0.03}] 0 [expr {$bnx2 + 0.03}] 2.45

    # inverter gates to the y line in one li run
    set y_x1 8.0
    set y_x2 8.3
    set y_mid [expr {($y_x1 + $y_x2) / 2.0}]
    foreach x0 {3.0 4.35 11.0} {
        set gx [expr {$x0 + $driver_l / 2.0 - $c / 2}]
        draw::contact pc $gx 2.75 [expr {$gx + $c}] 2.92
    }
    draw::rect li 3.085 2.75 [expr {11.0 + $driver_l / 2.0 + $c / 2 + 0.08}] 2.92
    draw::mcon [expr {$y_mid - $c / 2}] 2.75 [expr {$y_mid + $c / 2}] 2.92

    # substrate tap at the foot of the VSS line on the right edge
    set vss_x1 16.2
    set vss_x2 16.5
    draw::rect psd 14.0 1.2 16.0 1.7
    draw::contact psc 14.2 1.365 15.8 1.535 1
    draw::rect m1 15.7 1.335 $vss_x2 1.565
    draw::rect m1 $vss_x1 1.2 $vss_x2 [expr {$top - 0.2}]
    draw::via1 [expr {$vss_x1 + 0.02}] [expr {$top - 0.6}] [expr {$vss_x1 + 0.28}] [expr {$top - 0.34}]

    # load: straight strips joined in li at alternate ends, VSS at the bottom right, out at the top left
    set right 16.6
    set left [expr {$right - 2 * $head - $body}]
    for {set strip 0} {$strip < $count} {incr strip} {
        set y [expr {$base + $strip * $strip_pitch}]
        set y2 [expr {$y + $strip_w}]
        draw::rect xpc $left $y [expr {$left + $head}] $y2
        draw::rect xres [expr {$left + $head}] $y [expr {$right - $head}] $y2
        draw::rect xpc [expr {$right - $head}] $y $right $y2
        draw::rect li $left $y [expr {$left + $head}] $y2
        draw::rect li [expr {$right - $head}] $y $right $y2
        if {$strip < $count - 1} {
            set y3 [expr {$y2 + $strip_pitch}]
            if {$strip % 2 == 0} {
                draw::rect li $left $y [expr {$left + $head}] $y3
            } else {
                draw::rect li [expr {$right - $head}] $y $right $y3
            }
        }
    }
    set ym [expr {$base + $strip_w / 2.0 - $c / 2}]
    draw::mcon [expr {$vss_x1 + 0.065}] $ym [expr {$vss_x1 + 0.065 + $c}] [expr {$ym + $c}]
    set load_top [expr {$base + ($count - 1) * $strip_pitch}]
    set ym [expr {$load_top + $strip_w / 2.0 - $c / 2}]
    set out_x1 0.3
    set out_x2 0.6
    draw::mcon [expr {$left + 0.1}] $ym [expr {$left + 0.1 + $c}] [expr {$ym + $c}]
    draw::rect m1 $out_x1 [expr {$ym - 0.03}] [expr {$left + 0.1 + $c + 0.06}] [expr {$ym + $c + 0.03}]
    draw::pin out m1 $out_x1 [expr {$ym - 0.03}] $out_x2 [expr {$top - 1.0}]

    # y line from the inverter up to the schmitt trigger
    draw::rect m1 $y_x1 2.72 $y_x2 [expr {$lower_y + 0.06}]

    # VDD well, full width so that neighbours merge
    draw::rect nwell 0 [expr {$rail + 0.85}] $pitch [expr {$bar_y1 + 0.05}]

    # main starve device: VDD below, vp above, vsp tab to its left
    set main_x 1.3
    set main [tall pfet $main_x $channel $starve_w $starve_l {source drain}]
    draw::rect poly 0.75 [expr {$channel + 0.2}] [expr {$main_x - 0.13}] [expr {$channel + 0.6}]
    draw::contact pc 0.85 [expr {$channel + 0.3}] 1.02 [expr {$channel + 0.47}] 1
    draw::rect m1 0.82 [expr {$rail - 0.05}] 1.05 [expr {$channel + 0.5}]
    draw::via1 0.855 [expr {$rail + 0.07}] 1.115 [expr {$rail + 0.33}]
    lassign [dict get $main source] sx1 sy1 sx2 sy2
    draw::rect m1 [expr {$sx1 - 0.06}] [expr {$vdd_y - 0.015}] [expr {$sx2 + 0.06}] [expr {$sy2 + 0.03}]
    draw::via1 [expr {$sx1 + 0.02}] [expr {$vdd_y + 0.07}] [expr {$sx1 + 0.28}] [expr {$vdd_y + 0.33}]

    # input pair of the upper stack: vp, px, y
    set pfet_vp [draw::mos pfet 4.2 $upper_y $input_w $input_l {source drain}]
    set pfet_y [draw::mos pfet 5.6 $upper_y $input_w $input_l {source drain}]
    lassign [dict get $pfet_vp drain] ax1 ay1 ax2 ay2
    lassign [dict get $pfet_y source] bx1 by1 bx2 by2
    draw::rect li $ax1 [expr {$upper_y + 0.4}] $bx2 [expr {$upper_y + 0.6}]

    # vp from the starve drain over to the first input device
    lassign [dict get $main drain] dx1 dy1 dx2 dy2
    lassign [dict get $pfet_vp source] vx1 vy1 vx2 vy2
    draw::rect m1 [expr {$dx1 - 0.06}] [expr {$dy1 - 0.03}] [expr {$vx2 + 0.03}] [expr {$bar_y1 - 0.15}]
    draw::rect m1 [expr {$vx1 - 0.03}] $upper_y [expr {$vx2 + 0.03}] [expr {$bar_y1 - 0.15}]

    # out to both input gates in li
    foreach x0 {4.2 5.6} {
        set gx [expr {$x0 + $input_l / 2.0 - $c / 2}]
        draw::rect poly $x0 [expr {$upper_y - 0.8}] [expr {$x0 + $input_l}] $upper_y
        draw::contact pc $gx [expr {$upper_y - 0.7}] [expr {$gx + $c}] [expr {$upper_y - 0.53}]
    }
    set in_y [expr {$upper_y - 0.7}]
    draw::rect li $out_x1 $in_y [expr {5.6 + $input_l / 2.0 + $c / 2 + 0.08}] [expr {$in_y + $c}]
    draw::mcon [expr {$out_x1 + 0.065}] $in_y [expr {$out_x1 + 0.065 + $c}] [expr {$in_y + $c}]

    # feedback pfet: px to VSS, gate on y
    set feedback [tall pfet 7.0 $channel $feedback_w $feedback_l {source drain}]
    lassign [dict get $feedback source] fx1 fy1 fx2 fy2
    draw::rect m1 [expr {$bx1 - 0.03}] [expr {$channel - 0.3}] [expr {$bx2 + 0.03}] [expr {$upper_y + $input_w}]
    draw::rect m1 [expr {$bx1 - 0.03}] [expr {$channel - 0.3}] [expr {$fx2 + 0.06}] $channel
    draw::rect poly [expr {7.0 + $feedback_w + 0.13}] [expr {$channel + 1.2}] $y_x2 [expr {$channel + 1.6}]
    draw::contact pc [expr {$y_mid - $c / 2}] [expr {$channel + 1.3}] [expr {$y_mid + $c / 2}] [expr {$channel + 1.47}] 1
    lassign [dict get $pfet_y drain] yx1 yy1 yx2 yy2
    draw::rect m1 [expr {$yx1 - 0.03}] [expr {$upper_y + 0.5}] $y_x2 [expr {$upper_y + 0.8}]
    lassign [dict get $feedback drain] fx1 fy1 fx2 fy2
    draw::rect m1 [expr {$fx1 - 0.06}] [expr {$fy1 - 0.03}] [expr {$fx2 + 0.06}] [expr {$top - 0.2}]
    draw::via1 [expr {($fx1 + $fx2) / 2.0 - 0.13}] [expr {$top - 0.6}] [expr {($fx1 + $fx2) / 2.0 + 0.13}] [expr {$top - 0.34}]

    # output mirror: output device on the left, diode on the right under d
    set copy_x 12.76
    set diode_x 14.61
    set copy [draw::mos pfet $copy_x $channel $mirror_w $mirror_l drain]
    set diode [draw::mos pfet $diode_x $channel $mirror_w $mirror_l drain]
    set mirror_top [expr {$channel + $mirror_w}]
    foreach x0 [list $copy_x $diode_x] {
        draw::rect pfetlvt $x0 $channel [expr {$x0 + $mirror_l}] $mirror_top
    }
    draw::rect poly $copy_x [expr {$mirror_top + 0.1}] [expr {$diode_x + $mirror_l}] [expr {$mirror_top + 0.6}]

    # sources to a li bar over the well tap and down to VDD
    foreach device [list $copy $diode] {
        lassign [dict get $device source] mx1 my1 mx2 my2
        draw::rect li $mx1 [expr {$channel - 0.58}] $mx2 $my1
    }
    lassign [dict get $copy source] lx1
    lassign [dict get $diode source] - - lx2
    draw::rect li $lx1 [expr {$channel - 0.58}] $lx2 [expr {$channel - 0.33}]
    draw::rect nsd 12.6 [expr {$channel - 0.72}] 14.4 [expr {$channel - 0.27}]
    draw::contact nsc 12.8 [expr {$channel - 0.58}] 14.2 [expr {$channel - 0.41}]
    foreach x {12.9 13.9} {
        draw::mcon $x [expr {$channel - 0.5}] [expr {$x + $c}] [expr {$channel - 0.33}]
        draw::rect m1 [expr {$x - 0.095}] [expr {$vdd_y - 0.015}] [expr {$x + $c + 0.095}] [expr {$channel - 0.3}]
        draw::via1 [expr {$x - 0.045}] [expr {$vdd_y + 0.07}] [expr {$x + $c + 0.045}] [expr {$vdd_y + 0.33}]
    }

    # drains up; the diode drain meets its gate and d on a bar
    foreach device [list $copy $diode] {
        lassign [dict get $device drain] mx1 my1 mx2 my2
        draw::rect m1 [expr {$mx1 - 0.03}] $my2 [expr {$mx2 + 0.03}] $bar_y2
    }
    lassign [dict get $copy drain] ox1 - ox2 -
    set gate_x [expr {$ox2 + 0.36}]
    set gate_y [expr {$mirror_top + 0.3}]
    draw::contact pc $gate_x $gate_y [expr {$gate_x + $c}] [expr {$gate_y + $c}] 1
    lassign [dict get $diode drain] - - dx2 -
    draw::rect m1 [expr {$gate_x - 0.03}] [expr {$gate_y - 0.1}] [expr {$dx2 + 0.03}] $bar_y2
    draw::pin d m1 15.45 $bar_y1 15.85 $top

    # out from the output drain to the out line over metal2
    set ox [expr {($ox1 + $ox2) / 2.0}]
    draw::via1 [expr {$ox - 0.13}] [expr {$bar_y1 + 0.02}] [expr {$ox + 0.13}] [expr {$bar_y2 - 0.02}]
    draw::via1 [expr {$out_x1 + 0.02}] [expr {$bar_y1 + 0.02}] [expr {$out_x2 - 0.02}] [expr {$bar_y2 - 0.02}]
    draw::rect m2 [expr {$out_x1 - 0.065}] [expr {$bar_y1 - 0.065}] [expr {$ox + 0.215}] [expr {$bar_y2 + 0.065}]

    # lower stack: pull-down, upper nfet and keeper share nx on a li bar below
    set pull [draw::mos nfet 1.6 $lower_y $pull_w $pull_l source]
    set upper [draw::mos nfet $upper_x $lower_y $upper_w $upper_l drain]
    set keeper [draw::mos nfet $keeper_x $lower_y $keeper_w $keeper_l drain]
    set nx_parts [list [dict get $pull drain] [dict get $upper source] [dict get $keeper source]]
    foreach part $nx_parts {
        lassign $part nx1 ny1 nx2 ny2
        draw::rect li $nx1 [expr {$lower_y - 0.5}] $nx2 $ny1
    }
    lassign [dict get $pull drain] nx1
    lassign [dict get $keeper source] - - nx2
    draw::rect li $nx1 [expr {$lower_y - 0.5}] $nx2 [expr {$lower_y - 0.33}]

    # pull-down source to VSS
    lassign [dict get $pull source] px1 py1 px2 py2
    draw::rect m1 [expr {$px1 - 0.03}] $py1 [expr {$px2 + 0.03}] [expr {$top - 0.2}]
    draw::via1 [expr {($px1 + $px2) / 2.0 - 0.13}] [expr {$top - 0.6}] [expr {($px1 + $px2) / 2.0 + 0.13}] [expr {$top - 0.34}]

    # y: the y line meets the upper nfet's drain
    lassign [dict get $upper drain] ux1 uy1 ux2 uy2
    draw::rect m1 $y_x1 [expr {$lower_y - 0.3}] [expr {$ux2 + 0.03}] [expr {$lower_y + 0.06}]

    # the keeper drain returns to vp over metal2, below the out jumper
    lassign [dict get $keeper drain] kx1 ky1 kx2 ky2
    set kx [expr {($kx1 + $kx2) / 2.0}]
    set jumper_y [expr {$bar_y1 - 0.6}]
    draw::rect m1 [expr {$kx1 - 0.03}] [expr {$jumper_y - 0.085}] [expr {$kx2 + 0.03}] $ky2
    draw::via1 [expr {$kx - 0.13}] $jumper_y [expr {$kx + 0.13}] [expr {$jumper_y + 0.26}]
    set vx [expr {($vx1 + $vx2) / 2.0}]
    draw::via1 [expr {$vx - 0.13}] $jumper_y [expr {$vx + 0.13}] [expr {$jumper_y + 0.26}]
    draw::rect m2 [expr {$vx - 0.215}] [expr {$jumper_y - 0.085}] [expr {$kx + 0.215}] [expr {$jumper_y + 0.345}]

    # gates above the row: out to the pull-down and upper nfet, y to the keeper
    set gate_y [expr {$lower_y + 0.77}]
    foreach x0 [list 1.6 $upper_x] {
        draw::rect poly $x0 [expr {$lower_y + 0.4}] [expr {$x0 + 0.5}] [expr {$gate_y + $c + 0.08}]
        draw::contact pc [expr {$x0 + 0.165}] $gate_y [expr {$x0 + 0.165 + $c}] [expr {$gate_y + $c}]
    }
    draw::rect li $out_x1 $gate_y [expr {$upper_x + 0.165 + $c + 0.08}] [expr {$gate_y + $c}]
    draw::mcon [expr {$out_x1 + 0.065}] $gate_y [expr {$out_x1 + 0.065 + $c}] [expr {$gate_y + $c}]
    set kg [expr {$keeper_x + $keeper_l / 2.0 - $c / 2}]
    draw::rect poly $keeper_x [expr {$lower_y + 0.4}] [expr {$keeper_x + $keeper_l}] [expr {$gate_y + $c + 0.08}]
    draw::contact pc $kg $gate_y [expr {$kg + $c}] [expr {$gate_y + $c}]
    draw::rect li $ux1 $uy1 $ux2 [expr {$gate_y + $c}]
    draw::rect li $ux1 $gate_y [expr {$kg + $c}] [expr {$gate_y + $c}]

    # substrate tap under the VSS rail
    draw::rect psd 2.0 [expr {$top - 0.7}] 6.0 [expr {$top - 0.3}]
    draw::contact psc 2.2 [expr {$top - 0.585}] 5.8 [expr {$top - 0.415}] 1
    draw::via1 2.6 [expr {$top - 0.63}] 5.4 [expr {$top - 0.37}]

    # magic's internal unit is 5 nm under the kit's scalegrid
    property FIXED_BBOX "0 0 [expr {int(round($pitch * 200))}] [expr {int(round($top * 200))}]"
}
