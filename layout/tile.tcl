set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {rules draw tile_dict photodiode input_mirror wta_element output_load group_sink merge_switch bias_reference bias_decap} {
    source [file join $root layout $file.tcl]
}

namespace eval tile {
    # pixel column, bottom to top
    variable stack {output_load wta_element input_mirror photodiode}

    # substrate ring: gap to the cells, then its width
    variable ring_gap 1.5
    variable ring_width 0.8

    # group tracks in metal3 with a metal4 twin over the WTA row, above the periphery rails
    variable track_bottom 3.06
    variable track_top 14.56
    variable track_space 0.5

    # vertical metal3 straps in the first group-sink column, for rails that the periphery joins
    variable strap_width 0.8
    variable strap_pitch 1.6

    # column offset of the vsp riser, clear of the shield's stacks at 3 um and 12 um
    variable vsp_x 7.0

    variable pins
    variable height
}

proc tile::pin {leaf name} {
    variable pins
    foreach pin $pins($leaf) {
        if {[lindex $pin 0] eq $name} {
            return [lrange $pin 2 5]
        }
    }
    error "tile: $leaf has no pin $name"
}

# the pin of a leaf in tile coordinates
proc tile::at {leaf name x y} {
    lassign [pin $leaf $name] x1 y1 x2 y2
    list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
}

proc tile::centre {rect} {
    lassign $rect x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc tile::snap {value} {
    expr {round($value * 200.0) / 200.0}
}

proc tile::leaves {config} {
    variable pins
    variable height
    variable stack
    set sizes [dict create output_load [dict replace $output_load::sizes sink_current [dict get $config sink_current]]]

    set column 0.0
    foreach leaf [concat $stack {group_sink merge_switch bias_reference bias_decap}] {
        set draw::pins {}
        load $leaf -silent
        if {$leaf eq "bias_decap"} {
            bias_decap::draw [dict create height $column]
        } elseif {[dict exists $sizes $leaf]} {
            ${leaf}::draw [dict get $sizes $leaf]
        } else {
            ${leaf}::draw
        }
        set pins($leaf) $draw::pins
        lassign [cellname property $leaf FIXED_BBOX] - - - top
        set height($leaf) [expr {$top / 200.0}]
        if {$leaf in $stack} {
            set column [expr {$column + $height($leaf)}]
        }
        save $leaf
    }

    # six cuts each, because the winner's whole current leaves through its tap in maximum mode;
    # getcell places a cell by its lower-left corner, so the tap is drawn from the origin
    load sink_tap -silent
    draw::via via2 m2 m3 0.1 0.1 0.82 1.22 0.1
    draw::via via3 m3 m4 0.1 0.1 0.82 1.22 0.1
    save sink_tap
}

proc tile::place {leaf instance x y} {
    box [draw::um $x] [draw::um $y] [draw::um $x] [draw::um $y]
    getcell $leaf
    identify $instance
    set placed [box values]
    if {[lindex $placed 0] != round($x * 200) || [lindex $placed 1] != round($y * 200)} {
        error "tile: $instance landed at $placed, not at $x $y"
    }
}

# pixel i sits in this column slot; the array starts after the periphery and the left dummy
proc tile::slot {config i} {
    set k [dict get $config k]
    set switches [tile_dict::switches [dict get $config n] $k]
    expr {2 + $k + ($k - 1) * $switches + 1 + $i}
}

proc tile::column {leaf_prefix x} {
    variable stack
    variable height
    variable vsp_x
    set y 0.0
    foreach leaf $stack {
        place $leaf ${leaf_prefix}_$leaf $x $y
        set y [expr {$y + $height($leaf)}]
    }

    # vsp up from the output load's rail to the element's clamp bias, in metal3 between the shield's stacks
    set from [lindex [centre [at output_load vsp $x 0]] 1]
    set to [lindex [centre [at wta_element vsp $x $height(output_load)]] 1]
    via2 [expr {$x + $vsp_x}] $from
    via2 [expr {$x + $vsp_x}] $to
    draw::rect m3 [expr {$x + $vsp_x - 0.3}] [expr {$from - 0.24}] [expr {$x + $vsp_x + 0.3}] [expr {$to + 0.24}]
}

proc tile::via1 {x y {height 0.26}} {
    draw::via1 [expr {$x - 0.13}] [expr {$y - $height / 2.0}] [expr {$x + 0.13}] [expr {$y + $height / 2.0}]
}

proc tile::via2 {x y} {
    draw::via via2 m2 m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] 0.1
}

# a tall via1 on a vertical metal1 pin and a metal2 jumper to the tap on the track; a pin
# shorter than 2 um is first lengthened upward in metal1, where the periphery column is empty
proc tile::tap {name pin track_y {floor {}}} {
    lassign $pin x1 y1 x2 y2
    if {$floor ne {}} {
        set y1 [expr {max($y1, $floor)}]
    }
    if {$y2 - $y1 < 2.0} {
        draw::rect m1 $x1 $y1 $x2 [expr {$y1 + 2.8}]
        set y2 [expr {$y1 + 2.8}]
    }
    set x [snap [expr {($x1 + $x2) / 2.0}]]
    set height [expr {min(3.0, $y2 - $y1 - 0.4)}]
    set y [expr {min(max($track_y, $y1 + 0.2 + $height / 2.0), $y2 - 0.2 - $height / 2.0)}]
    set y [snap $y]
    via1 $x $y $height
    set reach [expr {$height / 2.0 + 0.085}]
    draw::rect m2 [expr {$x - 0.215}] [expr {min($y - $reach, $track_y - 0.66)}] [expr {$x + 0.215}] [expr {max($y + $reach, $track_y + 0.66)}]
    place sink_tap $name [expr {$x - 0.46}] [expr {$track_y - 0.66}]
    return $x
}

proc tile::tracks {config base} {
    variable track_bottom
    variable track_top
    variable track_space
    set k [dict get $config k]
    set pitch [expr {($track_top - $track_bottom) / $k}]
    set tracks {}
    for {set g 0} {$g < $k} {incr g} {
        set y1 [snap [expr {$base + $track_bottom + $g * $pitch + $track_space / 2.0}]]
        set y2 [snap [expr {$y1 + $pitch - $track_space}]]
        lappend tracks [list $y1 $y2]
    }
    return $tracks
}

proc tile::ring {x1 y1 x2 y2} {
    variable ring_gap
    variable ring_width
    set inner $ring_gap
    set outer [expr {$ring_gap + $ring_width}]
    set sides [list \
        [list [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y1 - $inner}]] \
        [list [expr {$x1 - $outer}] [expr {$y2 + $inner}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]] \
        [list [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 - $inner}] [expr {$y2 + $outer}]] \
        [list [expr {$x2 + $inner}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]]]
    foreach side $sides {
        lassign $side a b c d
        draw::rect psd $a $b $c $d
        draw::rect m1 $a $b $c $d
        draw::contact psc [expr {$a + 0.25}] [expr {$b + 0.25}] [expr {$c - 0.25}] [expr {$d - 0.25}] 1
    }
    return [list [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]]
}

# a metal2 rail from x1 to x2 at the height of a leaf's rail pin
proc tile::rail {rect x1 x2} {
    lassign $rect - y1 - y2
    draw::rect m2 $x1 $y1 $x2 $y2
}

# via2 to via4 from a metal2 rail up to the metal5 shield
proc tile::stack {x y} {
    draw::via via2 m2 m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] 0.3
    draw::via via3 m3 m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] 0.3
    draw::rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc tile::draw {config} {
    variable height
    variable strap_width
    variable strap_pitch
    set n [dict get $config n]
    set k [dict get $config k]
    set centre [expr {$k / 2}]
    set pitch $rules::pitch
    set name [dict get $config name]

    leaves $config
    load $name -silent
    set base $height(output_load)
    set mirror_base [expr {$base + $height(wta_element)}]
    set diode_base [expr {$mirror_base + $height(input_mirror)}]
    set column_top [expr {$diode_base + $height(photodiode)}]
    foreach leaf {group_sink merge_switch} {
        if {$base + $height($leaf) > $mirror_base - 3.0} {
            error "tile: $leaf reaches the input-mirror row"
        }
    }
    if {$base + $height(bias_reference) > $column_top} {
        error "tile: bias_reference is taller than the pixel column"
    }

    # periphery: decap, reference, group sinks, merge switches
    place bias_decap decap 0 0
    place bias_reference reference $pitch $base
    for {set g 0} {$g < $k} {incr g} {
        place group_sink sink$g [expr {(2 + $g) * $pitch}] $base
    }

    # with several switches on each branch, every branch gets one switch in each round, so that each
    # group has a switch near the array, where the winner's current would otherwise run the length of
    # the other groups' switches along its own track
    set merges {}
    set slot [expr {2 + $k}]
    set switches [tile_dict::switches $n $k]
    for {set j 0} {$j < $switches} {incr j} {
        for {set g 0} {$g < $k} {incr g} {
            if {$g == $centre} continue
            place merge_switch merge${g}_$j [expr {$slot * $pitch}] $base
            lappend merges ${g}_$j $slot
            incr slot
        }
    }

    # array: a dummy at each end
    set left [expr {([slot $config 0] - 1) * $pitch}]
    set right [expr {([slot $config $n] + 1) * $pitch}]
    column dummy0 $left
    for {set i 0} {$i < $n} {incr i} {
        column pixel$i [expr {[slot $config $i] * $pitch}]
    }
    column dummy1 [expr {[slot $config $n] * $pitch}]

    # group tracks and taps
    set tracks [tracks $config $base]
    set centres [lmap track $tracks {snap [expr {([lindex $track 0] + [lindex $track 1]) / 2.0}]}]
    set ends {}
    for {set i 0} {$i < $n} {incr i} {
        set g [expr {$i % $k}]
        set x [expr {[slot $config $i] * $pitch}]
        dict lappend ends $g [tap tap$i [at wta_element sink $x $base] [lindex $centres $g]]
    }
    for {set g 0} {$g < $k} {incr g} {
        dict lappend ends $g [tap tap_sink$g [at group_sink sink [expr {(2 + $g) * $pitch}] $base] [lindex $centres $g]]
    }
    set vr_clear [expr {[lindex [at merge_switch vr 0 $base] 3] + 0.25}]
    foreach {switch slot} $merges {
        set g [lindex [split $switch _] 0]
        set x [expr {$slot * $pitch}]
        dict lappend ends $g [tap tap_merge${switch}a [at merge_switch sa $x $base] [lindex $centres $g] $vr_clear]
        dict lappend ends $centre [tap tap_merge${switch}b [at merge_switch sb $x $base] [lindex $centres $centre]]
    }
    for {set g 0} {$g < $k} {incr g} {
        lassign [lindex $tracks $g] y1 y2
        set xs [dict get $ends $g]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        draw::rect m3 $x1 $y1 $x2 $y2
        draw::rect m4 $x1 $y1 $x2 $y2
        box [draw::um $x1] [draw::um $y1] [draw::um [expr {$x1 + 0.4}]] [draw::um $y2]
        label sink$g FreeSans 0.2um 0 0 0 c m3
    }

    # rails of the pixel columns, carried left to the straps
    set strap_x [expr {2 * $pitch}]
    set carried [list \
        vsp [at output_load vsp 0 0] \
        VDD [at output_load VDD 0 0] \
        VDD [at input_mirror VDD 0 $mirror_base] \
        vbn [at input_mirror vbn 0 $mirror_base] \
        vcasc [at input_mirror vcasc 0 $mirror_base] \
        VSS [at input_mirror VSS 0 $mirror_base] \
        VSS [at photodiode VSS 0 $diode_base]]
    foreach {net rect} $carried {
        rail $rect [expr {$strap_x + 0.3}] $left
    }
    foreach net {VSSD VDDD} {
        rail [at output_load $net 0 0] [expr {$strap_x + 0.3}] $left
    }

    # rails of the reference and the decap, carried right to the straps
    set straps {vsp VDD vbn vcasc VSS}
    set strap_end [expr {$strap_x + [llength $straps] * $strap_pitch}]
    set own {}
    foreach net {vsp VDD vcasc} {
        set rect [at bias_reference $net $pitch $base]
        rail $rect [expr {2 * $pitch}] $strap_end
        lappend own $net $rect
    }
    set rect [at bias_decap vbn 0 0]
    rail $rect $pitch $strap_end
    lappend own vbn $rect
    lappend own vbn [at group_sink vbn [expr {2 * $pitch}] $base]
    lappend own VSS [at group_sink VSS [expr {2 * $pitch}] $base]

    foreach net $straps {
        set x [expr {$strap_x + ([lsearch $straps $net] + 0.5) * $strap_pitch}]
        set ys {}
        foreach {rail_net rect} [concat $carried $own] {
            if {$rail_net ne $net} continue
            set y [lindex [centre $rect] 1]

            # rails of one net that overlap on the strap share a via
            set shared 0
            foreach other $ys {
                if {abs($other - $y) < 0.5} {
                    set shared 1
                }
            }
            if {!$shared} {
                via2 $x $y
            }
            lappend ys $y
        }
        draw::rect m3 [expr {$x - $strap_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.24}] \
            [expr {$x + $strap_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.24}]
    }

    # the decap's ground rail lies where VSSD and VDDD run, so it takes its own strap under the reference
    set decap_vss [at bias_decap VSS 0 0]
    set x [expr {1.5 * $pitch}]
    rail $decap_vss $pitch [expr {$x + 0.5}]
    set y1 [lindex [centre $decap_vss] 1]
    set y2 [lindex [centre [at bias_reference VSS $pitch $base]] 1]
    via2 $x $y1
    via2 $x $y2
    draw::rect m3 [expr {$x - $strap_width / 2}] [expr {$y1 - 0.24}] [expr {$x + $strap_width / 2}] [expr {$y2 + 0.24}]

    # dummies never compete: cathode to VDD, a and the group net to VSS
    foreach x [list $left [expr {[slot $config $n] * $pitch}]] {
        lassign [centre [at input_mirror pd $x $mirror_base]] px -
        set py [expr {[lindex [at input_mirror pd $x $mirror_base] 1] + 0.4}]
        set vy [lindex [centre [at input_mirror VDD $x $mirror_base]] 1]
        via1 $px $py
        via2 $px $py
        via2 $px $vy
        draw::rect m3 [expr {$px - 0.3}] [expr {$vy - 0.24}] [expr {$px + 0.3}] [expr {$py + 0.24}]
        set vss_y [lindex [centre [at wta_element VSS $x $base]] 1]
        foreach name {a sink} {
            set pin [at wta_element $name $x $base]
            lassign [centre $pin] tx -
            set ty [expr {[lindex $pin 1] + 0.35}]
            via1 $tx $ty
            draw::rect m2 [expr {$tx - 0.215}] $vss_y [expr {$tx + 0.215}] [expr {$ty + 0.215}]
        }
    }

    # light shield over the mirror and WTA rows, tied to the ground rail under it
    set vss_rect [at output_load VSS 0 0]
    set shield_y1 [lindex $vss_rect 1]
    set shield_y2 $diode_base
    draw::rect m5 $left $shield_y1 $right $shield_y2
    for {set x $left} {$x < $right - 1e-6} {set x [expr {$x + $pitch}]} {
        foreach offset {3.0 12.0} {
            stack [expr {$x + $offset}] $base
        }
    }

    # substrate ring, with the ground rails taken onto it at both sides
    set outline [ring 0 0 $right $column_top]
    variable ring_gap
    variable ring_width
    set ring_left [expr {-$ring_gap - $ring_width / 2.0}]
    set ring_right [expr {$right + $ring_gap + $ring_width / 2.0}]
    foreach rect [list [at output_load VSS 0 0] [at input_mirror VSS 0 $mirror_base] [at photodiode VSS 0 $diode_base]] {
        lassign $rect - y1 - y2
        draw::rect m2 $right $y1 [expr {$ring_right + 0.3}] $y2
        via1 $ring_right [expr {($y1 + $y2) / 2.0}]
    }
    foreach rect [list [at bias_decap VSS 0 0] [at group_sink VSS 0 $base]] end [list 0 $pitch] {
        lassign $rect - y1 - y2
        draw::rect m2 [expr {$ring_left - 0.3}] $y1 $end $y2
        via1 $ring_left [expr {($y1 + $y2) / 2.0}]
    }

    # pins
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {[slot $config $i] * $pitch}]
        draw::pin bit$i m1 {*}[at output_load bit $x 0] signal output
        draw::pin out$i m1 {*}[at output_load out $x 0] signal output
    }
    set ibias [at bias_reference ibias $pitch $base]
    draw::pin ibias m1 {*}$ibias signal input
    draw::pin vr m2 {*}[at merge_switch vr [expr {(2 + $k) * $pitch}] $base] signal input
    lassign [at input_mirror VDD 0 $mirror_base] - y1 - y2
    draw::pin VDD m2 [expr {$strap_x + 0.3}] $y1 [expr {$strap_x + 2.3}] $y2 power
    lassign [at group_sink VSS 0 $base] - y1 - y2
    draw::pin VSS m2 [expr {2 * $pitch}] $y1 [expr {2 * $pitch + 2.0}] $y2 ground
    foreach net {VSSD VDDD} use {ground power} {
        lassign [at output_load $net 0 0] - y1 - y2
        draw::pin $net m2 [expr {$strap_x + 0.3}] $y1 [expr {$strap_x + 2.3}] $y2 $use
    }

    # routing blockages: the array above its output row, the bias_decap column, the
    # bias_reference column beside a window onto ibias, and the carried vbn and vcasc rails
    variable blockages
    lassign $ibias ibias_x1 - - ibias_y2
    set window_x [expr {$ibias_x1 - 0.5}]
    set window_y [expr {$ibias_y2 + 0.5}]
    set band_ys {}
    foreach rect [list [at input_mirror vbn 0 $mirror_base] [at input_mirror vcasc 0 $mirror_base] \
            [at bias_reference vcasc $pitch $base]] {
        lappend band_ys [lindex $rect 1] [lindex $rect 3]
    }
    set band_y1 [expr {[tcl::mathfunc::min {*}$band_ys] - 0.5}]
    set band_y2 [expr {[tcl::mathfunc::max {*}$band_ys] + 0.5}]
    set blockages [list \
        [list $left $base $right $column_top] \
        [list 0 0 $pitch $column_top] \
        [list $pitch $base $window_x $column_top] \
        [list $window_x $window_y [expr {2 * $pitch}] $column_top] \
        [list [expr {2 * $pitch}] $band_y1 $left $band_y2]]

    lassign $outline x1 y1 x2 y2
    property FIXED_BBOX "[expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]"

    # the dict goes with the layout, so that an analysis of the tile reads the dict it was built from
    property tile_dict [dict remove $config name]
}

# the tile may use only cells whose names tile_dict refuses, and may not be one of the cells
# that the tiler drew and saved beside it
proc tile::check_cells {name} {
    foreach path [glob -nocomplain *.mag] {
        set cell [file rootname [file tail $path]]
        if {[string equal -nocase $cell $name]} {
            error "tile: the tiler draws a cell named $cell, so the tile cannot be named $name"
        }
    }
    set taken [string tolower [dict keys [tile_dict::taken]]]
    set cells [cellname list children $name]
    while {[llength $cells]} {
        set cells [lassign $cells cell]
        if {[string tolower $cell] ni $taken} {
            error "tile: the tile uses $cell, a cell name that tile_dict does not refuse"
        }
        lappend cells {*}[cellname list children $cell]
    }
}

# moves the ring's outer lower left to (0, 0), where every leaf has its own, because a GDS merge
# places a cell by its origin; returns the shift in um
proc tile::to_origin {} {
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    set margin 50.0
    box [draw::um [expr {$x1 / 200.0 - $margin}]] [draw::um [expr {$y1 / 200.0 - $margin}]] \
        [draw::um [expr {$x2 / 200.0 + $margin}]] [draw::um [expr {$y2 / 200.0 + $margin}]]
    select area
    set dx [expr {-$x1 / 200.0}]
    set dy [expr {-$y1 / 200.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [draw::um [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [draw::um [expr {abs($dy)}]]
    select clear
    property FIXED_BBOX "0 0 [expr {$x2 - $x1}] [expr {$y2 - $y1}]"
    list $dx $dy
}

# magic writes the obstruction layers into the GDS as fill blockages, so they are painted only
# after the GDS is written and reach the LEF alone; the sky130A tech file locks them
proc tile::block {rects dx dy} {
    set layers {obsli obsm1 obsm2 obsm3 obsm4 obsm5}
    foreach layer $layers {
        tech unlock $layer
    }
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        box [draw::um [expr {$x1 + $dx}]] [draw::um [expr {$y1 + $dy}]] [draw::um [expr {$x2 + $dx}]] [draw::um [expr {$y2 + $dy}]]
        foreach layer $layers {
            paint $layer
        }
    }
}

proc tile::build {config build} {
    variable blockages
    set config [tile_dict::check $config]
    set name [dict get $config name]
    set folder [file join $build tile $name]
    set scratch $folder.partial
    file delete -force $scratch
    file mkdir $scratch
    cd $scratch
    if {[catch {
        draw $config
        check_cells $name
        lassign [to_origin] dx dy
        select top cell
        save $name
        gds write $name.gds
        block $blockages $dx $dy

        # a pin is its drawn rectangle and the rest of its net an obstruction; with the whole
        # VDD and VSS nets as pins, OpenROAD's router was still in pin access after 15 minutes
        select top cell
        lef write $name.lef -pinonly
    } message]} {
        cd $build
        file delete -force $scratch
        error $message
    }

    cd $build
    foreach folder_name {gds lef} {
        file mkdir [file join $build $folder_name]
    }
    file delete -force $folder
    file rename $scratch $folder
    file rename -force [file join $folder $name.gds] [file join $build gds $name.gds]
    file rename -force [file join $folder $name.lef] [file join $build lef $name.lef]
}

if {[info exists ::env(TILE_CONFIG)]} {
    if {[catch {tile_dict::read [file normalize $::env(TILE_CONFIG)]} config]} {
        puts stderr "$::env(TILE_CONFIG): $config"
        exit 1
    }
    drc off
    units internal
    snap internal
    set build [file normalize [expr {[info exists ::env(TILE_BUILD)] ? $::env(TILE_BUILD) : [file join $root build]}]]
    if {[catch {tile::build $config $build} message]} {
        puts stderr "$::env(TILE_CONFIG): $message"
        exit 1
    }
    quit -noprompt
}
