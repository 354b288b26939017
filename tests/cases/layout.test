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
    drawn {ms_w 12 ms_l 8 mf_w 2 mf_l 0.5}
    set gates {}
    foreach shape $::shapes {
        lassign $shape layer a b c d
        if {$layer eq "poly" && $d - $b > 1.0} {
            lappend gates [format %.2f/%.2f [expr {$d - $b - 2 * $rules::gate_extension}] [expr {$c - $a}]]
        }
    }
    lsort $gates
} -result {12.00/8.00 2.00/0.50}

test wta-pitch-limit-inside {the longest M_S that fits is drawn} -body {
    drawn {ms_w 12 ms_l 8.65 mf_w 2 mf_l 0.5}
    lassign [extent] - - x2 -
    expr {$x2 <= $rules::pitch}
} -result 1

test wta-pitch-limit-outside {an M_S 0.05 um longer is refused} -body {
    drawn {ms_w 12 ms_l 8.7 mf_w 2 mf_l 0.5}
} -returnCodes error -match glob -result {*do not fit the pitch*}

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
