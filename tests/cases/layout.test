package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]

# magic stand-ins that only record the painted rectangles
proc box {args} {
    set ::box [lmap value $args {string map {um {}} $value}]
}
proc paint {layer} {
    lappend ::shapes [list $layer {*}$::box]
}
proc label {args} {}
proc select {args} {}
proc port {args} {}
proc property {args} {}
proc getcell {args} {
    lappend ::placed $::box
}

source [file join $root layout rules.tcl]
source [file join $root layout draw.tcl]
source [file join $root layout wta_element.tcl]
source [file join $root layout input_mirror.tcl]
source [file join $root layout strip.tcl]

proc extent {{layers {}}} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach shape $::shapes {
        lassign $shape layer a b c d
        if {$layers ne {} && $layer ni $layers} continue
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

proc drawn {sizes} {
    set ::shapes {}
    wta_element::draw $sizes
}

test wta-fits-pitch {every shape of the default element lies within the pitch} -body {
    drawn {}
    lassign [extent] x1 - x2 -
    expr {$x1 >= 0 && $x2 <= $rules::pitch}
} -result 1

test wta-gate-sizes {the gates are drawn at the table's sizes} -body {
    drawn {}

    # a gate is the poly of a device, as draw::mos paints it with the gate extension at both ends
    set widths {}
    foreach {name kind w l} {ms nfet 12 2 mf nfet 2 0.5 cap nfet 3.5 3.5 clamp nfet 0.42 8 follower pfet 4 0.5 bias pfet 0.42 4} {
        set found 0
        foreach shape $::shapes {
            lassign $shape layer a b c d
            if {$layer eq "poly" && abs($d - $b - $w - 2 * $rules::gate_extension) < 1e-6 && abs($c - $a - $l) < 1e-6} {
                incr found
            }
        }
        lappend widths $name $found
    }
    set widths
} -result {ms 2 mf 1 cap 1 clamp 1 follower 1 bias 1}

test wta-longest-finger-inside {the longest M_S finger that leaves room for the capacitor is drawn} -body {
    drawn {ms_l 2.3}
    lassign [extent] - - x2 -
    expr {$x2 <= $rules::pitch}
} -result 1

test wta-longest-finger-outside {an M_S finger 0.05 um longer is refused} -body {
    drawn {ms_l 2.35}
} -returnCodes error -match glob -result {*the capacitor*does not fit the pitch*}

test wta-clamp-outside {a clamp too long for the pitch is refused} -body {
    drawn {clamp_l 8.5}
} -returnCodes error -match glob -result {*the clamp*does not fit the pitch*}

test wta-follower-outside {a follower that reaches the input mirror's n-well is refused} -body {
    drawn {follower_w 5}
} -returnCodes error -match glob -result {*does not fit under the input mirror*}

test mos-narrowest {a finger just wide enough for its contact column is drawn} -body {
    set ::shapes {}
    dict keys [draw::mos nfet 0 0 0.29 0.15]
} -result {source drain}

test mos-too-narrow {a finger narrower than its contact column is refused} -body {
    set ::shapes {}
    draw::mos nfet 0 0 0.28 0.15
} -returnCodes error -match glob -result {*too narrow*}

test mos-kind {an unknown device kind is refused} -body {
    draw::mos nmos 0 0 1 1
} -returnCodes error -match glob -result {*unknown device kind*}

test mos-source-drain {source lies left of the gate and drain right of it} -body {
    set ::shapes {}
    set device [draw::mos pfet 1 1 2 0.5]
    lassign [dict get $device source] sx1 - sx2 -
    lassign [dict get $device drain] dx1 - dx2 -
    list [expr {$sx2 <= 1}] [expr {$dx1 >= 1.5}]
} -result {1 1}

test strip-columns {the strip places its copies at the pitch} -body {
    set ::placed {}
    set draw::pins {}
    strip::draw wta_element {{a m1 1 1 2 2 signal} {VSS m2 0 0 17 1 ground}} 3 {VSS}
    lmap place $::placed {lindex $place 0}
} -result {0.000 17.000 34.000}

test strip-pins {each column's pins are renamed, shared pins are labelled once} -body {
    set ::placed {}
    set draw::pins {}
    strip::draw wta_element {{a m1 1 1 2 2 signal} {VSS m2 0 0 17 1 ground}} 3 {VSS}
    lmap pin $draw::pins {list [lindex $pin 0] [lindex $pin 2]}
} -result {{a_0 1.0} {VSS 0.0} {a_1 18.0} {a_2 35.0}}

proc mirror_drawn {changes} {
    set ::shapes {}
    input_mirror::draw [dict merge $input_mirror::sizes $changes]
}

test mirror-fits-pitch {every shape of the default input mirror lies within the pitch} -body {
    mirror_drawn {}
    lassign [extent] x1 - x2 -
    expr {$x1 >= 0 && $x2 <= $rules::pitch}
} -result 1

test mirror-rows {twelve pfet rows of the table's width and length are drawn} -body {
    mirror_drawn {}
    set rows 0
    foreach shape $::shapes {
        lassign $shape layer a b c d
        if {$layer eq "pdiff" && abs($d - $b - 0.42) < 1e-6} {
            incr rows
        }
    }
    set rows
} -result 12

test mirror-longest {the longest pfet that clears the well tap is drawn} -body {
    mirror_drawn {mirror_l 10.36}
    lassign [extent pdiff] - - x2 -
    expr {$x2 < 13.95 - $rules::diff_spacing + 1e-6}
} -result 1

test mirror-too-long {a pfet 0.05 um longer is refused} -body {
    mirror_drawn {mirror_l 10.41}
} -returnCodes error -match glob -result {*do not fit the pitch*}

test mirror-sink-longest {the longest follower sink that clears the follower is drawn} -body {
    mirror_drawn {bias_l 4.15}
    expr {[llength $::shapes] > 0}
} -result 1

test mirror-sink-too-long {a follower sink 0.05 um longer is refused} -body {
    mirror_drawn {bias_l 4.2}
} -returnCodes error -match glob -result {*no room before the follower*}

test mirror-odd-stack {an odd stack is refused, because both stacks must end on the right} -body {
    mirror_drawn {stack 5}
} -returnCodes error -match glob -result {*even number*}

cleanupTests
