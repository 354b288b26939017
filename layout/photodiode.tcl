namespace eval photodiode {
    variable sizes {photo_w 10.7 photo_h 16}
    variable shared {VSS}
}

proc photodiode::draw {{sizes {}}} {
    if {$sizes eq {}} {
        set sizes $photodiode::sizes
    }
    dict with sizes {}
    set c $rules::contact
    set pitch $rules::pitch

    # klayout's dnwell.2 holds the photo regions of abutted columns 6.3 um apart
    if {$photo_w > $pitch - 6.3 + 1e-6 || $photo_w < 3.0 || $photo_h < 3.0} {
        error "photodiode: a photo region of $photo_w by $photo_h um does not fit the pitch of $pitch um"
    }

    # metal stays this far off the photo region, so that none of it shades the junction
    set clear 1.0
    set px1 [expr {($pitch - $photo_w) / 2.0}]
    set px2 [expr {$px1 + $photo_w}]

    # cathode tap row below the photo region
    set tap_y 0.65
    set tap_x1 [expr {$px1 + $clear}]
    set tap_x2 [expr {$px2 - $clear}]
    set nsd_y1 [expr {$tap_y - 0.115}]
    draw::rect nsd [expr {$tap_x1 - 0.2}] $nsd_y1 [expr {$tap_x2 + 0.2}] [expr {$tap_y + $c + 0.115}]
    draw::contact nsc $tap_x1 $tap_y $tap_x2 [expr {$tap_y + $c}] 1
    set tap_top [expr {$tap_y + $c + $rules::m1_surround}]

    # photo region under a solid n-well; a ring would leave a floating p-well over the junction
    set py1 [expr {$tap_top + $clear}]
    set py2 [expr {$py1 + $photo_h}]
    draw::rect photo $px1 $py1 $px2 $py2
    draw::rect nwell [expr {$px1 - 0.4}] [expr {$nsd_y1 - 0.3}] [expr {$px2 + 0.4}] [expr {$py2 + 0.4}]

    # substrate tap under the ground rail
    set top [expr {$py2 + $clear + 1.0}]
    draw::rect psd 1.0 [expr {$top - 0.7}] [expr {$pitch - 1.0}] [expr {$top - 0.3}]
    draw::contact psc 1.2 [expr {$top - 0.585}] [expr {$pitch - 1.2}] [expr {$top - 0.415}] 1
    draw::via1 1.4 [expr {$top - 0.63}] [expr {$pitch - 1.4}] [expr {$top - 0.37}]

    # pd leaves at the bottom edge above input_mirror's pd
    draw::pin pd m1 11.74 0 11.97 $tap_top
    draw::pin VSS m2 0 [expr {$top - 1.0}] $pitch $top ground

    property FIXED_BBOX "0 0 [expr {int(round($pitch * 200))}] [expr {int(round($top * 200))}]"
}
