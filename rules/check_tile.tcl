set leaf_kinds {photodiode input_mirror wta_element output_load group_sink merge_switch bias_reference bias_decap}
set pixel_kinds {input_mirror output_load photodiode wta_element}
set metal_layers {metal1 metal2 metal3 metal4 metal5 viali via1 via2 via3 via4 mimcap mimcapcontact}
set ring_layers {
    psubdiff {psubdiff psubdiffcont}
    locali {locali psubdiffcont viali}
    metal1 {metal1 viali via1}
}
set shield_layers {metal5 via4}
set photo_margin 200

set cells [dict create]
set violations {}

proc fail {message} {
    throw CHECK_TILE $message
}

proc report {rule message} {
    lappend ::violations "$rule: $message"
}

# reading

# leading zeros are refused, because expr in Tcl 8.6 reads them as octal
proc integers {words where line} {
    foreach word $words {
        if {![regexp {^-?(0|[1-9][0-9]*)$} $word]} {
            fail "$where: cannot parse \"$line\""
        }
    }
    return $words
}

proc area {words where line} {
    lassign [integers $words $where $line] x1 y1 x2 y2
    if {[llength $words] != 4 || $x1 > $x2 || $y1 > $y2} {
        fail "$where: cannot parse \"$line\""
    }
    return $words
}

proc transform_of {words where line} {
    lassign [integers $words $where $line] a b c d e f
    set unit {-1 0 1}
    if {[llength $words] != 6 || $a ni $unit || $b ni $unit || $d ni $unit || $e ni $unit
            || abs($a) + abs($b) != 1 || abs($d) + abs($e) != 1 || abs($a) + abs($d) != 1} {
        fail "$where: not a manhattan transform \"$line\""
    }
    return $words
}

proc read_cell {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel

    set cell [dict create paint {} labels {} properties {} uses {}]
    set header {}
    set section header
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where $path:$number
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {$number == 1} {
            if {$words ne "magic"} {
                fail "$path is not a magic layout"
            }
            continue
        }
        if {![llength $words]} continue

        if {$keyword eq "<<"} {
            if {[llength $words] != 3 || [lindex $words 2] ne ">>"} {
                fail "$where: cannot parse \"$line\""
            }
            set section [lindex $words 1]
            if {$section eq "end"} {
                set ended 1
                break
            }
            if {$section ni {labels properties checkpaint}} {
                set layer $section
                set section paint
            }
            continue
        }
        if {$keyword eq "use"} {
            if {[llength $words] ni {3 4}} {
                fail "$where: cannot parse \"$line\""
            }
            dict lappend cell uses [dict create cell [lindex $words 1] name [lindex $words 2] transform {1 0 0 0 1 0} box {}]
            set section use
            continue
        }

        set arguments [lrange $words 1 end]
        switch -- $section,$keyword {
            header,tech - header,magscale - header,timestamp {
                dict set header $keyword $arguments
            }
            paint,rect {
                dict update cell paint paint {
                    dict lappend paint $layer [area $arguments $where $line]
                }
            }
            checkpaint,rect - use,timestamp - labels,port {}
            use,transform - use,box {
                set uses [dict get $cell uses]
                set use [lindex $uses end]
                if {$keyword eq "transform"} {
                    dict set use transform [transform_of $arguments $where $line]
                } else {
                    dict set use box [area $arguments $where $line]
                }
                dict set cell uses [lreplace $uses end end $use]
            }
            use,array {
                fail "$where: arrayed use [dict get [lindex [dict get $cell uses] end] name] is not handled"
            }
            labels,flabel - labels,rlabel {
                set rest [lrange $words 2 end]
                if {[lindex $rest 0] eq "s"} {
                    set rest [lrange $rest 1 end]
                }
                set text_at [expr {$keyword eq "flabel" ? 10 : 5}]
                if {[llength $rest] <= $text_at} {
                    fail "$where: cannot parse \"$line\""
                }
                set rect [area [lrange $rest 0 3] $where $line]
                dict lappend cell labels [list [lindex $words 1] {*}$rect [join [lrange $rest $text_at end]]]
            }
            properties,string {
                if {[llength $arguments] < 1} {
                    fail "$where: cannot parse \"$line\""
                }
                dict set cell properties [lindex $arguments 0] [lrange $arguments 1 end]
            }
            default {
                fail "$where: cannot parse \"$line\""
            }
        }
    }

    if {!$ended} {
        fail "$path ends before << end >>"
    }
    if {![dict exists $header tech] || [dict get $header tech] ne "sky130A"} {
        fail "$path is not drawn in tech sky130A"
    }

    # magic leaves out magscale when every coordinate is even, and writes the cell in 0.01 um units
    if {![dict exists $header magscale]} {
        set cell [doubled $cell]
    } elseif {[dict get $header magscale] ne "1 2"} {
        fail "$path is at magscale [dict get $header magscale], not 1 2"
    }
    return $cell
}

proc doubled {cell} {
    dict set cell paint [dict map {layer rects} [dict get $cell paint] {
        lmap rect $rects {lmap value $rect {expr {2 * $value}}}
    }]
    dict set cell labels [lmap label [dict get $cell labels] {
        lassign $label layer x1 y1 x2 y2 text
        list $layer [expr {2 * $x1}] [expr {2 * $y1}] [expr {2 * $x2}] [expr {2 * $y2}] $text
    }]
    dict set cell uses [lmap use [dict get $cell uses] {
        lassign [dict get $use transform] a b c d e f
        dict set use transform [list $a $b [expr {2 * $c}] $d $e [expr {2 * $f}]]
        dict set use box [lmap value [dict get $use box] {expr {2 * $value}}]
    }]
    set properties [dict get $cell properties]
    if {[dict exists $properties FIXED_BBOX]} {
        set bbox [dict get $properties FIXED_BBOX]
        area $bbox "FIXED_BBOX" $bbox
        dict set cell properties FIXED_BBOX [lmap value $bbox {expr {2 * $value}}]
    }
    return $cell
}

proc load_cell {name path} {
    if {![dict exists $::cells $name]} {
        if {![file isfile $path]} {
            fail "missing cell $name ($path)"
        }
        dict set ::cells $name [read_cell $path]
    }
    dict get $::cells $name
}

# geometry

proc compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
        [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]
}

proc map_rect {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set u1 [expr {$a * $x1 + $b * $y1 + $c}]
    set v1 [expr {$d * $x1 + $e * $y1 + $f}]
    set u2 [expr {$a * $x2 + $b * $y2 + $c}]
    set v2 [expr {$d * $x2 + $e * $y2 + $f}]
    list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]
}

proc overlaps {first second} {
    lassign $first a1 b1 a2 b2
    lassign $second c1 d1 c2 d2
    expr {min($a2, $c2) > max($a1, $c1) && min($b2, $d2) > max($b1, $d1)}
}

# rects that share an edge or overlap are connected, a shared corner is not
proc touches {first second} {
    lassign $first a1 b1 a2 b2
    lassign $second c1 d1 c2 d2
    set width [expr {min($a2, $c2) - max($a1, $c1)}]
    set height [expr {min($b2, $d2) - max($b1, $d1)}]
    expr {$width >= 0 && $height >= 0 && $width + $height > 0}
}

proc meets {first second} {
    lassign $first a1 b1 a2 b2
    lassign $second c1 d1 c2 d2
    expr {min($a2, $c2) >= max($a1, $c1) && min($b2, $d2) >= max($b1, $d1)}
}

proc grow {rect margin} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
}

proc bounds {rects} {
    set x1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    list $x1 $y1 $x2 $y2
}

# rects filed under the pitch columns they span, to keep the searches local
proc spread {rects} {
    set buckets [dict create]
    set index 0
    foreach rect $rects {
        lassign [span $rect] first last
        for {set column $first} {$column <= $last} {incr column} {
            dict lappend buckets $column $index
        }
        incr index
    }
    return $buckets
}

proc span {rect} {
    lassign $rect x1 - x2 -
    list [expr {($x1 - $::x0) / $::pitch}] [expr {($x2 - 1 - $::x0) / $::pitch}]
}

proc nearby {buckets rect} {
    lassign [span $rect] first last
    set found {}
    for {set column $first} {$column <= $last} {incr column} {
        if {[dict exists $buckets $column]} {
            lappend found {*}[dict get $buckets $column]
        }
    }
    lsort -integer -unique $found
}

proc layers_of {paint layers} {
    set rects {}
    foreach layer $layers {
        if {[dict exists $paint $layer]} {
            lappend rects {*}[dict get $paint $layer]
        }
    }
    return $rects
}

# a value in 1/(200 * scale) um, exactly, with a fourth decimal only when it is needed
proc um {value {scale 1}} {
    set units [expr {$value * 50 / $scale}]
    set sign [expr {$units < 0 ? "-" : ""}]
    set units [expr {abs($units)}]
    set text [format %s%d.%04d $sign [expr {$units / 10000}] [expr {$units % 10000}]]
    regsub {0$} $text {} text
    return $text
}

proc point {x y {scale 1}} {
    return "([um $x $scale], [um $y $scale])"
}

proc place {rect} {
    lassign $rect x1 y1 x2 y2
    return "[point $x1 $y1] to [point $x2 $y2] um"
}

# sorted grid lines and the index of each
proc grid {xs ys} {
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set index 0
    foreach x $xs {
        set column($x) $index
        incr index
    }
    set index 0
    foreach y $ys {
        set row($y) $index
        incr index
    }
    list $xs $ys [array get column] [array get row]
}

# uncovered part of a box, as the bounds of the grid cells that no rect covers
proc uncovered {box rects} {
    lassign $box bx1 by1 bx2 by2
    set clipped {}
    foreach rect $rects {
        if {[overlaps $rect $box]} {
            lassign $rect x1 y1 x2 y2
            lappend clipped [list [expr {max($x1, $bx1)}] [expr {max($y1, $by1)}] [expr {min($x2, $bx2)}] [expr {min($y2, $by2)}]]
        }
    }
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach rect $clipped {
        lappend xs [lindex $rect 0] [lindex $rect 2]
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    lassign [grid $xs $ys] xs ys columns rows
    array set column $columns
    array set row $rows
    set covered [dict create]
    foreach rect $clipped {
        lassign $rect x1 y1 x2 y2
        for {set i $column($x1)} {$i < $column($x2)} {incr i} {
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                dict set covered $i,$j 1
            }
        }
    }
    set open {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            if {![dict exists $covered $i,$j]} {
                lappend open [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
            }
        }
    }
    if {![llength $open]} {
        return {}
    }
    bounds $open
}

# fill from outside, and give the cell where the fill enters the ring's bounds and the leaf it reaches
proc flood {barriers boxes} {
    lassign [bounds [concat $barriers $boxes]] x1 y1 x2 y2
    set xs [list [expr {$x1 - 1}] [expr {$x2 + 1}]]
    set ys [list [expr {$y1 - 1}] [expr {$y2 + 1}]]
    foreach rect [concat $barriers $boxes] {
        lappend xs [lindex $rect 0] [lindex $rect 2]
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    lassign [grid $xs $ys] xs ys columns rows
    array set column $columns
    array set row $rows
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    set state [lrepeat [expr {$nx * $ny}] {}]
    foreach rect $barriers {
        lassign $rect x1 y1 x2 y2
        for {set i $column($x1)} {$i < $column($x2)} {incr i} {
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                lset state [expr {$i * $ny + $j}] wall
            }
        }
    }
    set leaf 0
    foreach rect $boxes {
        lassign $rect x1 y1 x2 y2
        for {set i $column($x1)} {$i < $column($x2)} {incr i} {
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                if {[lindex $state [expr {$i * $ny + $j}]] eq ""} {
                    lset state [expr {$i * $ny + $j}] $leaf
                }
            }
        }
        incr leaf
    }

    # diagonal steps let the fill pass rects that meet only at a corner, which magic does not connect
    set queue {0}
    set from(0) -1
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set cell [lindex $queue $head]
        if {[string is integer -strict [lindex $state $cell]]} break
        set i [expr {$cell / $ny}]
        set j [expr {$cell % $ny}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $nx || $nj >= $ny} continue
            set next [expr {$ni * $ny + $nj}]
            if {[info exists from($next)] || [lindex $state $next] eq "wall"} continue
            set from($next) $cell
            lappend queue $next
        }
    }
    if {$head >= [llength $queue]} {
        return {}
    }

    set path {}
    for {set step $cell} {$step >= 0} {set step $from($step)} {
        set path [linsert $path 0 $step]
    }
    set hull [bounds $barriers]
    foreach step $path {
        set i [expr {$step / $ny}]
        set j [expr {$step % $ny}]
        set rect [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
        if {[overlaps $rect $hull]} break
    }
    list $rect [lindex $state $cell]
}

# hierarchy

proc walk {name transform path stack} {
    set cell [dict get $::cells $name]
    foreach use [dict get $cell uses] {
        set child [dict get $use cell]
        if {$child in $stack} {
            fail "$child uses itself"
        }
        load_cell $child [file join $::folder $child.mag]
        set placed [compose $transform [dict get $use transform]]
        set box [dict get $use box]
        if {[llength $box]} {
            set box [map_rect $placed $box]
        }
        set instance [string trimleft "$path/[dict get $use name]" /]
        lappend ::instances [list $instance $child $placed $box]
        walk $child $placed $instance [list {*}$stack $child]
    }
}

proc fixed_bbox {name} {
    set properties [dict get $::cells $name properties]
    if {![dict exists $properties FIXED_BBOX]} {
        return {}
    }
    set bbox [dict get $properties FIXED_BBOX]
    area $bbox "FIXED_BBOX of $name" $bbox
    if {[lindex $bbox 0] == [lindex $bbox 2] || [lindex $bbox 1] == [lindex $bbox 3]} {
        fail "FIXED_BBOX of $name is empty"
    }
    return $bbox
}

# rules

proc check_abutment {} {
    global leaves pitch x0 columns array
    foreach leaf $leaves {
        lassign $leaf name kind box column
        lassign $box x1 - x2 -
        if {$x2 - $x1 != $pitch} {
            report abutment "$name is [um [expr {$x2 - $x1}]] um wide at x = [um $x1] um, the pitch is [um $pitch] um"
        }
        set offset [expr {$x1 - $x0 - $column * $pitch}]
        if {$offset != 0} {
            set side [expr {$offset > 0 ? "right" : "left"}]
            report abutment "$name at x = [um $x1] um lies [um [expr {abs($offset)}]] um $side of its column"
        }
    }

    set last [tcl::mathfunc::max {*}[dict keys $columns]]
    for {set column 0} {$column <= $last} {incr column} {
        if {![dict exists $columns $column]} {
            set x [expr {$x0 + $column * $pitch}]
            report abutment "no leaf in the column from x = [um $x] um to [um [expr {$x + $pitch}]] um"
        }
    }

    set sorted [lsort -integer -index {2 0} $leaves]
    set count [llength $sorted]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $sorted $first] name - box column
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $sorted $second] other - other_box other_column
            if {[lindex $other_box 0] >= [lindex $box 2]} break
            if {$column != $other_column && [overlaps $box $other_box]} {
                lassign $box a1 b1 a2 b2
                lassign $other_box c1 d1 c2 d2
                set common [list [expr {max($a1, $c1)}] [expr {max($b1, $d1)}] [expr {min($a2, $c2)}] [expr {min($b2, $d2)}]]
                report abutment "$name and $other overlap over [place $common]"
            }
        }
    }

    dict for {column members} $columns {
        set members [lsort -integer -index {2 1} $members]
        foreach below [lrange $members 0 end-1] above [lrange $members 1 end] {
            set top [lindex $below 2 3]
            set bottom [lindex $above 2 1]
            set x [expr {$x0 + $column * $pitch}]
            if {$bottom > $top} {
                report abutment "[lindex $below 0] and [lindex $above 0] leave a gap of [um [expr {$bottom - $top}]] um at [point $x $top] um"
            } elseif {$bottom < $top} {
                report abutment "[lindex $below 0] and [lindex $above 0] overlap by [um [expr {$top - $bottom}]] um at [point $x $bottom] um"
            }
        }
    }

    foreach column $array {
        set members [dict get $columns $column]
        set kinds [lsort [lmap member $members {lindex $member 1}]]
        if {$kinds ne $::pixel_kinds} {
            report abutment "the array column at x = [um [expr {$x0 + $column * $pitch}]] um holds [join [lmap member $members {lindex $member 0}] {, }], not one each of [join $::pixel_kinds {, }]"
        }
    }
}

proc check_dummy {} {
    global array taps_in
    if {[llength $array] < 3} {
        report dummy "the array has [llength $array] columns, it needs two dummies and at least one pixel"
    }
    foreach column [lsort -unique [list [lindex $array 0] [lindex $array end]]] {
        if {[dict exists $taps_in $column]} {
            foreach tap [dict get $taps_in $column] {
                lassign $tap name x y
                report dummy "tap $name at [point $x $y 2] um sits on the dummy column [wta_of $column]"
            }
        }
    }
}

proc wta_of {column} {
    foreach member [dict get $::columns $column] {
        if {[lindex $member 1] eq "wta_element"} {
            return [lindex $member 0]
        }
    }
}

# group tracks: connected top-cell metal3 pieces, each with the sinkG labels on it
proc find_tracks {labels rects} {
    global tracks groups dangling
    set count [llength $rects]
    set order [lsort -integer -index 0 -indices $rects]
    foreach index $order {
        set parent($index) $index
    }
    for {set first 0} {$first < $count} {incr first} {
        set rect [lindex $rects [lindex $order $first]]
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set other [lindex $rects [lindex $order $second]]
            if {[lindex $other 0] > [lindex $rect 2]} break
            if {[touches $rect $other]} {
                set parent([root parent [lindex $order $first]]) [root parent [lindex $order $second]]
            }
        }
    }
    set pieces [dict create]
    foreach index $order {
        dict lappend pieces [root parent $index] [lindex $rects $index]
    }

    set carried [dict create]
    set groups [dict create]
    set dangling {}
    foreach label $labels {
        lassign $label layer x1 y1 x2 y2 text
        if {$layer ne "metal3" || ![regexp {^sink(0|[1-9][0-9]*)$} $text - group]} continue
        set spot [list $group [expr {$x1 + $x2}] [expr {$y1 + $y2}]]
        dict lappend groups $group
        set found 0
        dict for {piece members} $pieces {
            foreach rect $members {
                if {[meets $rect [list $x1 $y1 $x2 $y2]]} {
                    dict lappend carried $piece $spot
                    dict lappend groups $group $piece
                    set found 1
                    break
                }
            }
        }
        if {!$found} {
            lappend dangling $spot
        }
    }
    set tracks [lmap piece [dict keys $carried] {
        list [dict get $carried $piece] [dict get $pieces $piece]
    }]
}

proc root {name index} {
    upvar $name parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

proc track_names {spots} {
    join [lmap spot $spots {string cat sink[lindex $spot 0] " at " [point {*}[lrange $spot 1 2] 2]}] { and }
}

proc check_interleave {} {
    global tracks groups dangling array taps_in
    set numbers [lsort -integer [dict keys $groups]]
    set k [llength $numbers]
    set expected {}
    for {set group 0} {$group < $k} {incr group} {
        lappend expected $group
    }
    if {$numbers ne $expected} {
        report interleave "the tracks are [join [lmap group $numbers {string cat sink $group}] {, }], not sink0 to sink[expr {$k - 1}]"
    }
    foreach spot $dangling {
        report interleave "label [track_names [list $spot]] um lies on no top-cell metal3"
    }
    dict for {group pieces} $groups {
        set pieces [lsort -unique $pieces]
        if {[llength $pieces] > 1} {
            report interleave "track sink$group is split into [llength $pieces] metal3 pieces"
        }
    }
    foreach track $tracks {
        set spots [lindex $track 0]
        if {[llength [lsort -unique [lmap spot $spots {lindex $spot 0}]]] > 1} {
            report interleave "tracks [track_names $spots] um are shorted by one metal3 piece"
        }
    }

    set i 0
    foreach column [lrange $array 1 end-1] {
        set pixel "pixel $i ([wta_of $column])"
        set taps {}
        if {[dict exists $taps_in $column]} {
            set taps [dict get $taps_in $column]
        }
        if {![llength $taps]} {
            report interleave "$pixel has no tap"
        } elseif {[llength $taps] > 1} {
            report interleave "$pixel has [llength $taps] taps, [join [lmap tap $taps {lindex $tap 0}] {, }]"
        }
        set wanted [expr {$i % $k}]
        foreach tap $taps {
            lassign $tap name x y
            set on [lsort -unique -integer [track_groups $x $y]]
            if {![llength $on]} {
                report interleave "tap $name of $pixel at [point $x $y 2] um sits on no track"
            } elseif {$wanted ni $on} {
                report interleave "tap $name of $pixel at [point $x $y 2] um sits on [join [lmap group $on {string cat sink $group}] { and }], not on sink$wanted"
            }
        }
        incr i
    }
}

# groups of the tracks under a point given in doubled units
proc track_groups {x y} {
    set on {}
    foreach track $::tracks {
        lassign $track spots rects
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {2 * $x1 <= $x && $x <= 2 * $x2 && 2 * $y1 <= $y && $y <= 2 * $y2} {
                lappend on {*}[lmap spot $spots {lindex $spot 0}]
                break
            }
        }
    }
    return $on
}

proc check_ring {paint} {
    set boxes [lmap leaf $::leaves {lindex $leaf 2}]
    foreach {name layers} $::ring_layers {
        set rects [layers_of $paint $layers]
        if {![llength $rects]} {
            report ring "$name has no paint in the top cell, so it closes no loop"
            continue
        }
        set leak [flood $rects $boxes]
        if {[llength $leak]} {
            lassign $leak rect leaf
            report ring "$name does not close around the leaves, the fill gets through at [place $rect] and reaches [lindex $::leaves $leaf 0]"
        }
    }
}

proc check_shield {paint} {
    set rects [layers_of $paint $::shield_layers]
    set buckets [spread $rects]
    foreach leaf $::leaves {
        lassign $leaf name kind box
        if {$kind ni {input_mirror wta_element}} continue
        set open [uncovered $box [lmap index [nearby $buckets $box] {lindex $rects $index}]]
        if {[llength $open]} {
            report shield "$name is not covered by metal5 over [place $open]"
        }
    }
}

proc check_photo {} {
    set regions {}
    foreach instance $::instances {
        lassign $instance name cell transform
        foreach rect [layers_of [dict get $::cells $cell paint] photodiode] {
            lappend regions [list [expr {$name eq "" ? "the top cell" : $name}] [grow [map_rect $transform $rect] $::photo_margin]]
        }
    }
    if {![llength $regions]} return
    set buckets [spread [lmap region $regions {lindex $region 1}]]

    set extents [dict create]
    foreach instance $::instances {
        lassign $instance name cell transform
        set owner [expr {$name eq "" ? "the top cell" : $name}]
        set paint [dict get $::cells $cell paint]
        if {![dict exists $extents $cell]} {
            set all [layers_of $paint $::metal_layers]
            dict set extents $cell [expr {[llength $all] ? [bounds $all] : {}}]
        }
        if {![llength [dict get $extents $cell]]} continue
        set extent [map_rect $transform [dict get $extents $cell]]
        set near 0
        foreach index [nearby $buckets $extent] {
            incr near [overlaps [lindex $regions $index 1] $extent]
        }
        if {!$near} continue
        foreach layer $::metal_layers {
            foreach rect [layers_of $paint $layer] {
                set rect [map_rect $transform $rect]
                foreach index [nearby $buckets $rect] {
                    lassign [lindex $regions $index] photodiode grown
                    if {[overlaps $rect $grown]} {
                        report photo "$layer of $owner at [place $rect] is within 1 um of the photodiode of $photodiode"
                    }
                }
            }
        }
    }
}

proc main {arguments} {
    global leaves pitch x0 columns array taps_in tracks

    if {[llength $arguments] != 1} {
        fail "usage: tclsh rules/check_tile.tcl TILE.mag"
    }
    set path [lindex $arguments 0]
    set ::folder [file dirname $path]
    set top [file rootname [file tail $path]]
    set paint [dict get [load_cell $top $path] paint]
    set ::instances [list [list {} $top {1 0 0 0 1 0} {}]]
    walk $top {1 0 0 0 1 0} {} [list $top]

    # leaves and taps
    set leaves {}
    set taps {}
    foreach instance [lrange $::instances 1 end] {
        lassign $instance name cell transform box
        set bbox [fixed_bbox $cell]
        if {[llength $bbox]} {
            lappend leaves [list $name $cell [map_rect $transform $bbox]]
        } elseif {$cell in $::leaf_kinds} {
            fail "leaf $cell has no FIXED_BBOX"
        }
        if {$cell eq "sink_tap"} {
            if {![llength $box]} {
                fail "tap $name has no box"
            }
            lassign $box x1 y1 x2 y2
            lappend taps [list $name [expr {$x1 + $x2}] [expr {$y1 + $y2}]]
        }
    }
    if {![llength $leaves]} {
        fail "the tile uses no leaf cell, so it has no columns"
    }
    if {![dict exists $::cells photodiode]} {
        fail "the tile holds no photodiode to take the pitch from"
    }
    lassign [fixed_bbox photodiode] x1 - x2 -
    set pitch [expr {$x2 - $x1}]

    # columns, taken from each leaf's nearest pitch slot
    set x0 [tcl::mathfunc::min {*}[lmap leaf $leaves {lindex $leaf 2 0}]]
    set columns [dict create]
    set leaves [lmap leaf $leaves {
        set column [expr {(2 * ([lindex $leaf 2 0] - $x0) + $pitch) / (2 * $pitch)}]
        dict lappend columns $column [list {*}$leaf $column]
        list {*}$leaf $column
    }]
    set array [lsort -integer -unique [lmap leaf $leaves {
        expr {[lindex $leaf 1] eq "wta_element" ? [lindex $leaf 3] : [continue]}
    }]]
    if {![llength $array]} {
        fail "the tile holds no wta_element, so it has no columns"
    }
    set taps_in [dict create]
    foreach tap $taps {
        set column [expr {([lindex $tap 1] - 2 * $x0) / (2 * $pitch)}]
        if {$column in $array} {
            dict lappend taps_in $column $tap
        }
    }

    find_tracks [dict get $::cells $top labels] [layers_of $paint metal3]
    if {![llength $tracks]} {
        fail "the top cell has no group track, a metal3 shape labelled sinkG"
    }

    check_abutment
    check_dummy
    check_interleave
    check_ring $paint
    check_shield $paint
    check_photo

    foreach violation $::violations {
        puts "check_tile: $violation"
    }
    if {[llength $::violations]} {
        set count [llength $::violations]
        puts "check_tile: $count [expr {$count == 1 ? "violation" : "violations"}]"
        exit 1
    }
    puts "check_tile: clean"
    exit 0
}

try {
    main $argv
} trap CHECK_TILE {message} {
    puts stderr "check_tile: cannot judge: $message"
    exit 2
} on error {message} {
    puts stderr "check_tile: cannot judge: internal error: $message"
    exit 2
}
