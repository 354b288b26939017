namespace eval draw {
    variable pins {}
}

proc draw::um {value} {
    return [format %.3fum $value]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a layer around a cut, grown by end along its long axis and by side across it
proc draw::surround {layer x1 y1 x2 y2 end side} {
    if {$x2 - $x1 >= $y2 - $y1} {
        rect $layer [expr {$x1 - $end}] [expr {$y1 - $side}] [expr {$x2 + $end}] [expr {$y2 + $side}]
    } else {
        rect $layer [expr {$x1 - $side}] [expr {$y1 - $end}] [expr {$x2 + $side}] [expr {$y2 + $end}]
    }
}

# a contact strip; li runs past the long ends because li.5 wants 0.08 on one axis
proc draw::contact {ctype x1 y1 x2 y2 {metal 0}} {
    rect $ctype $x1 $y1 $x2 $y2
    surround li $x1 $y1 $x2 $y2 $rules::li_surround 0
    if {$metal} {
        mcon $x1 $y1 $x2 $y2
    }
}

proc draw::mcon {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    surround m1 $x1 $y1 $x2 $y2 $rules::m1_surround_end $rules::m1_surround
}

proc draw::via1 {x1 y1 x2 y2} {
    via via1 m1 m2 $x1 $y1 $x2 $y2 $rules::via1_surround
}

# a via with both of its metals grown by the same margin
proc draw::via {cut lower upper x1 y1 x2 y2 margin} {
    rect $cut $x1 $y1 $x2 $y2
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
}

# one MOS finger with the channel at x0..x0+l, y0..y0+w; source column left, drain column right
proc draw::mos {kind x0 y0 w l {metal {}}} {
    switch -- $kind {
        nfet - nfetlvt {set diff ndiff; set ctype ndc}
        pfet {set diff pdiff; set ctype pdc}
        default {error "draw::mos: unknown device kind \"$kind\""}
    }
    set g $rules::gate_to_contact
    set c $rules::contact
    set s $rules::diff_surround
    set x1 [expr {$x0 + $l}]
    set y1 [expr {$y0 + $w}]
    if {$w < $c + 2 * $s - 1e-6} {
        error "draw::mos: width $w is too narrow for a contact column"
    }

    rect $diff [expr {$x0 - $g - $c - $s}] $y0 [expr {$x1 + $g + $c + $s}] $y1
    rect poly $x0 [expr {$y0 - $rules::gate_extension}] $x1 [expr {$y1 + $rules::gate_extension}]
    if {$kind eq "nfetlvt"} {
        rect nfetlvt $x0 $y0 $x1 $y1
    }

    set source [list [expr {$x0 - $g - $c}] [expr {$y0 + $s}] [expr {$x0 - $g}] [expr {$y1 - $s}]]
    set drain [list [expr {$x1 + $g}] [expr {$y0 + $s}] [expr {$x1 + $g + $c}] [expr {$y1 - $s}]]
    contact $ctype {*}$source [expr {"source" in $metal}]
    contact $ctype {*}$drain [expr {"drain" in $metal}]
    return [dict create source $source drain $drain]
}

proc draw::pin {name layer x1 y1 x2 y2 {use signal} {direction inout}} {
    variable pins
    lappend pins [list $name $layer $x1 $y1 $x2 $y2 $use $direction]
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    select area label
    port make
    port use $use
    port class $direction
    select clear
}
