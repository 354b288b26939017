package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root rules check_tile.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] check_tile_[pid]]

# synthetic tile in 0.005 um units: group sinks in columns 0 and 1, the array in 2 to 7 (n 4, k 2)
set heights {output_load 2000 wta_element 2000 input_mirror 2000 photodiode 4000 group_sink 2000}
set stack {output_load wta_element input_mirror photodiode}
set track_y {0 2450 1 2850}
set ring {{-1000 -1000 28200 -600} {-1000 10600 28200 11000} {-1000 -1000 -600 11000} {27800 -1000 28200 11000}}

proc header {} {
    list magic "tech sky130A" "magscale 1 2" "timestamp 1"
}

proc leaf {kind} {
    set lines [header]
    if {$kind eq "photodiode"} {
        # the rail ends exactly 1 um below the photo region
        lappend lines "<< photodiode >>" "rect 600 400 2800 3600" "<< metal1 >>" "rect 0 0 3400 200"
    } else {
        lappend lines "<< metal1 >>" "rect 0 0 3400 100"
    }
    lappend lines "<< properties >>" "string FIXED_BBOX 0 0 3400 [dict get $::heights $kind]" "<< end >>"
}

proc sink_tap {} {
    concat [header] {
        "<< metal2 >>" "rect -50 -50 50 50" "<< metal3 >>" "rect -50 -50 50 50"
        "<< via2 >>" "rect -20 -20 20 20" "<< end >>"
    }
}

proc clean_tile {} {
    set paint [dict create]
    set uses {}
    foreach column {0 1} {
        set x [expr {$column * 3400}]
        lappend uses [list group_sink group_sink_$column "1 0 $x 0 1 0"]
        lappend uses [list sink_tap tap_$column "1 0 [expr {$x + 1700}] 0 1 [dict get $::track_y $column]"]
    }

    # array, with the output loads mirrored
    for {set column 2} {$column < 8} {incr column} {
        set x [expr {$column * 3400}]
        set y 0
        foreach kind $::stack {
            if {$kind eq "output_load"} {
                lappend uses [list $kind ${kind}_$column "-1 0 [expr {$x + 3400}] 0 1 $y"]
            } else {
                lappend uses [list $kind ${kind}_$column "1 0 $x 0 1 $y"]
            }
            incr y [dict get $::heights $kind]
        }
        if {$column > 2 && $column < 7} {
            set group [expr {($column - 3) % 2}]
            lappend uses [list sink_tap tap_$column "1 0 [expr {$x + 1700}] 0 1 [dict get $::track_y $group]"]
        }
        dict lappend paint metal5 [list [expr {$x - 100}] 2000 [expr {$x + 3500}] 6000]
    }

    dict set paint metal3 {{0 2400 27200 2500} {0 2800 27200 2900}}
    foreach layer {psubdiff locali metal1} {
        dict set paint $layer $::ring
    }
    set labels {{0 2400 100 2500 sink0} {0 2800 100 2900 sink1}}
    dict create paint $paint uses $uses labels $labels
}

proc add {tile layer rect} {
    dict update tile paint paint {
        dict lappend paint $layer $rect
    }
    return $tile
}

proc move {tile pattern dx dy} {
    dict set tile uses [lmap use [dict get $tile uses] {
        lassign $use cell name transform
        if {[string match $pattern $name]} {
            lassign $transform a b c d e f
            set transform [list $a $b [expr {$c + $dx}] $d $e [expr {$f + $dy}]]
        }
        list $cell $name $transform
    }]
    return $tile
}

proc write_lines {name lines} {
    set channel [open [file join $::scratch $name] w]
    puts $channel [join $lines \n]
    close $channel
}

proc write_tile {tile} {
    file delete -force $::scratch
    file mkdir $::scratch
    foreach kind [dict keys $::heights] {
        write_lines $kind.mag [leaf $kind]
    }
    write_lines sink_tap.mag [sink_tap]

    set lines [header]
    dict for {layer rects} [dict get $tile paint] {
        lappend lines "<< $layer >>"
        foreach rect $rects {
            lappend lines "rect $rect"
        }
    }
    foreach use [dict get $tile uses] {
        lassign $use cell name transform
        set box [expr {$cell eq "sink_tap" ? "-50 -50 50 50" : "0 0 3400 [dict get $::heights $cell]"}]
        lappend lines "use $cell  $name" "timestamp 1" "transform $transform" "box $box"
    }
    lappend lines "<< labels >>"
    foreach label [dict get $tile labels] {
        lassign $label x1 y1 x2 y2 text
        lappend lines "flabel metal3 $x1 $y1 $x2 $y2 0 FreeSans 100 0 0 0 $text"
    }
    lappend lines "<< end >>"
    write_lines tile.mag $lines
    file join $::scratch tile.mag
}

proc edit {name mapping} {
    set path [file join $::scratch $name]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map $mapping $text]
    close $channel
}

# exit status and output of the script
proc run {top} {
    if {[catch {exec [info nameofexecutable] $::script $top 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
    }
    list 0 $output
}

# exit status and the rules that were broken
proc verdict {tile} {
    lassign [run [write_tile $tile]] status output
    set rules [lmap {- rule} [regexp -all -inline -line {^check_tile: (\w+): } $output] {set rule}]
    list $status [lsort -unique $rules]
}

test clean {the clean tile passes} -body {
    run [write_tile [clean_tile]]
} -result {0 {check_tile: clean}}

test gap-x {a column moved right by one unit leaves a gap} -body {
    verdict [move [clean_tile] *_7 1 0]
} -result {1 abutment}

test overlap-x {a column moved left by one unit overlaps its neighbour} -body {
    verdict [move [clean_tile] *_7 -1 0]
} -result {1 abutment}

test gap-y {a photodiode raised by one unit leaves a gap in its column} -body {
    verdict [move [clean_tile] photodiode_4 0 1]
} -result {1 abutment}

foreach layer {psubdiff locali metal1} {
    test ring-$layer "a $layer ring with its bottom side missing is open" -body {
        set tile [clean_tile]
        dict set tile paint $layer [lrange $ring 1 end]
        lassign [run [write_tile $tile]] status output
        list $status [regexp -all -line "^check_tile: ring: $layer does not close" $output] [regexp -all -line {^check_tile: \w+: } $output]
    } -result {1 1 1}
}

test tap-neighbour {a tap moved onto the neighbouring track} -body {
    verdict [move [clean_tile] tap_4 0 -400]
} -result {1 interleave}

test columns-swapped {two pixels of different groups swapped with their taps} -body {
    verdict [move [move [clean_tile] *_3 3400 0] *_4 -3400 0]
} -result {1 interleave}

test tap-on-dummy {a tap on a dummy column} -body {
    set tile [clean_tile]
    dict lappend tile uses {sink_tap tap_2 {1 0 8500 0 1 2450}}
    verdict $tile
} -result {1 dummy}

test photo-over {metal4 over a photo region} -body {
    verdict [add [clean_tile] metal4 {11000 7000 11200 7200}]
} -result {1 photo}

test photo-near {metal2 one unit closer than 1 um to a photo region} -body {
    verdict [add [clean_tile] metal2 {13199 7000 13300 7200}]
} -result {1 photo}

test photo-clear {metal2 exactly 1 um from a photo region} -body {
    verdict [add [clean_tile] metal2 {13200 7000 13300 7200}]
} -result {0 {}}

test shield-missing {the shield of one column covers its input mirror only} -body {
    set tile [clean_tile]
    set shield [lsearch -all -inline -not -exact [dict get $tile paint metal5] {16900 2000 20500 6000}]
    dict set tile paint metal5 [linsert $shield end {16900 4000 20500 6000}]
    verdict $tile
} -result {1 shield}

test tracks-shorted {a metal3 bar joins the two tracks} -body {
    verdict [add [clean_tile] metal3 {20000 2400 20100 2900}]
} -result {1 interleave}

test reversed-clean {the clean tile passes with its uses written in reverse} -body {
    set tile [clean_tile]
    dict set tile uses [lreverse [dict get $tile uses]]
    verdict $tile
} -result {0 {}}

test reversed-position {pixels are numbered from the left, whatever the order of the uses} -body {
    set tile [move [clean_tile] tap_3 0 400]
    dict set tile uses [lreverse [dict get $tile uses]]
    lassign [run [write_tile $tile]] status output
    list $status [regexp -all {tap tap_3 of pixel 0 \(wta_element_3\)[^\n]* sits on sink1, not on sink0} $output]
} -result {1 1}

test lambda-units {a photodiode written without magscale is read in 0.01 um units} -body {
    set top [write_tile [clean_tile]]
    edit photodiode.mag {
        "magscale 1 2\n" ""
        "rect 600 400 2800 3600" "rect 300 200 1400 1800"
        "rect 0 0 3400 200" "rect 0 0 1700 100"
        "FIXED_BBOX 0 0 3400 4000" "FIXED_BBOX 0 0 1700 2000"
    }
    run $top
} -result {0 {check_tile: clean}}

test missing-top {a missing top cell cannot be judged} -body {
    run [file join $scratch nowhere.mag]
} -match glob -result {2 {check_tile: cannot judge: *}}

test missing-cell {a missing used cell cannot be judged} -body {
    set top [write_tile [clean_tile]]
    file delete [file join $scratch output_load.mag]
    lindex [run $top] 0
} -result 2

test garbled-rect {a rect with three numbers cannot be judged} -body {
    set top [write_tile [clean_tile]]
    edit tile.mag {"rect 0 2400 27200 2500" "rect 0 2400 27200"}
    lindex [run $top] 0
} -result 2

test wrong-magscale {a leaf at magscale 1 1 cannot be judged} -body {
    set top [write_tile [clean_tile]]
    edit wta_element.mag {"magscale 1 2" "magscale 1 1"}
    lindex [run $top] 0
} -result 2

test arrayed-use {an arrayed use cannot be judged} -body {
    set top [write_tile [clean_tile]]
    edit tile.mag [list "use group_sink  group_sink_0\ntimestamp 1\n" "use group_sink  group_sink_0\narray 0 1 3400 0 0 0\n"]
    lindex [run $top] 0
} -result 2

test no-fixed-bbox {a leaf without FIXED_BBOX cannot be judged} -body {
    set top [write_tile [clean_tile]]
    edit input_mirror.mag {"string FIXED_BBOX" "string LEFview"}
    lindex [run $top] 0
} -result 2

test line-detector {the line detector tile built by make passes} -body {
    run [file join $root build tile line_detector line_detector.mag]
} -result {0 {check_tile: clean}}

file delete -force $scratch
cleanupTests
