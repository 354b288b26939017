namespace eval bias_decap {
    variable sizes {height 82.29}
    variable shared {VSS vbn}

    # kit limits of one cap_mim_m3_1 (its layout generator's lmin, lmax and wmax)
    variable side_min 2.0
    variable side_max 30.0

    # capm.2a, and capm.3 with capm.2b: each side keeps half of the 1.2 um between bottom plates
    variable gap 0.84
    variable plate_surround 0.14
    variable edge 0.74

    # capm.2b_a and magic's capm.11: unrelated metal3 stays 1.34 um from capm
    variable clear 1.34

    # metal3 landing of the top plate over the vbn rail
    variable landing {12.4 1.2 1.9}

    # mimcc inside capm, and metal4 over the mimcc
    variable contact_inset 0.2
    variable top_inset 0.14
}

# capm rows stacked up the column: count, side along the column, side across it
proc bias_decap::plan {height} {
    variable side_min
    variable side_max
    variable gap
    variable edge
    set pitch $rules::pitch
    set bottom [capm_bottom]
    set span [expr {$height - $edge - $bottom}]
    set count [expr {int(ceil(($span + $gap) / ($side_max + $gap) - 1e-9))}]
    set count [expr {max($count, 1)}]
    set length [expr {floor(($span - ($count - 1) * $gap) / $count * 100.0 + 1e-6) / 100.0}]
    set width [expr {$pitch - 2 * $edge}]
    if {$length < $side_min - 1e-9} {
        error "bias_decap: a height of $height um leaves no capacitor of $side_min um or more"
    }
    if {$width > $side_max + 1e-9} {
        error "bias_decap: a pitch of $pitch um gives a capacitor wider than $side_max um"
    }
    return [dict create count $count length $length width $width bottom $bottom]
}

# the lowest capm edge: both rails, then the top-plate landing and its clearance
proc bias_decap::capm_bottom {} {
    variable clear
    variable landing
    return [expr {[lindex $landing 2] + $clear}]
}

proc bias_decap::mim {x1 y1 x2 y2} {
    variable plate_surround
    variable contact_inset
    variable top_inset
    set s $plate_surround
    set t $top_inset
    set c $contact_inset
    draw::rect m3 [expr {$x1 - $s}] [expr {$y1 - $s}] [expr {$x2 + $s}] [expr {$y2 + $s}]
    draw::rect m4 [expr {$x1 + $t}] [expr {$y1 + $t}] [expr {$x2 - $t}] [expr {$y2 - $t}]
    draw::rect mimcap $x1 $y1 $x2 $y2
    draw::rect mimcc [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]
}

proc bias_decap::draw {{sizes {}}} {
    variable gap
    variable edge
    variable plate_surround
    variable top_inset
    variable landing
    if {$sizes eq {}} {
        set sizes $bias_decap::sizes
    }
    dict with sizes {}
    set pitch $rules::pitch
    set plan [plan $height]
    dict with plan {}
    lassign $landing landing_x1 landing_y1 landing_y2

    # one bottom plate and one top plate under and over the whole stack; metal3 goes first,
    # because metal3 painted over capm would erase it
    set x1 $edge
    set x2 [expr {$pitch - $edge}]
    set top [expr {$bottom + $count * $length + ($count - 1) * $gap}]
    set s $plate_surround
    draw::rect m3 [expr {$x1 - $s}] [expr {$bottom - $s}] [expr {$x2 + $s}] [expr {$top + $s}]
    draw::rect m4 [expr {$x1 + $top_inset}] [expr {$bottom + $top_inset}] \
        [expr {$x2 - $top_inset}] [expr {$top - $top_inset}]

    # capacitors
    for {set row 0} {$row < $count} {incr row} {
        set y [expr {$bottom + $row * ($length + $gap)}]
        mim $x1 $y $x2 [expr {$y + $length}]
    }

    # substrate tap under the ground rail
    draw::rect psd 0.97 0.3 5.03 0.7
    draw::contact psc 1.1 0.415 4.9 0.585 1
    draw::via1 1.3 0.37 4.7 0.63

    # bottom plate down over both rails to the ground rail
    draw::rect m3 [expr {$x1 - $s}] 0.2 [expr {$landing_x1 - 0.5}] [expr {$bottom - $s}]
    draw::via via2 m2 m3 5.5 0.36 11.5 0.64 0.06

    # top plate down to a metal3 landing on the vbn rail
    draw::rect m3 $landing_x1 $landing_y1 [expr {$x2 + $s}] $landing_y2
    draw::via via2 m2 m3 12.7 1.41 14.2 1.69 0.06
    draw::via via3 m3 m4 14.7 1.39 15.9 1.71 0.1
    draw::rect m4 14.6 1.29 16.0 [expr {$bottom + 0.5}]

    draw::pin VSS m2 0 0 $pitch 1.0 ground
    draw::pin vbn m2 0 1.3 $pitch 1.8

    # magic's internal unit is 5 nm under the kit's scalegrid
    property FIXED_BBOX "0 0 [expr {int(round($pitch * 200))}] [expr {int(round($height * 200))}]"
}
