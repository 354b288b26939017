namespace eval strip {}

# abutted copies of a leaf, so that drc sees the rules across its edges
proc strip::draw {leaf pins count shared} {
    set pitch $rules::pitch
    for {set column 0} {$column < $count} {incr column} {
        set x [expr {$column * $pitch}]
        box [draw::um $x] 0um [draw::um $x] 0um
        getcell $leaf
        foreach pin $pins {
            lassign $pin name layer x1 y1 x2 y2 use
            if {$name in $shared} {
                if {$column > 0} continue
            } else {
                set name ${name}_$column
            }
            draw::pin $name $layer [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2 $use
        }
    }

    # the strip's abutment box spans the copies' own boxes
    if {![catch {cellname property $leaf FIXED_BBOX} bbox] && [llength $bbox] == 4} {
        lassign $bbox x1 y1 x2 y2
        property FIXED_BBOX "$x1 $y1 [expr {$x1 + $count * ($x2 - $x1)}] $y2"
    }
}
