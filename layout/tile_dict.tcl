if {![info exists ::rules::pitch]} {
    source [file join [file dirname [file normalize [info script]]] rules.tcl]
}

namespace eval tile_dict {
    variable keys {n k pitch sink_current}

    # for each k, pairs of the largest n and the merge switches drawn in parallel on each
    # branch of the star up to it; past the last pair the maximum-mode drop between group nets
    # exceeds 0.3 mV at ss, 125 C, and a fifth switch gains little because the track itself sets
    # the drop. the pairs come from a bisection of n on the track analysis with the switches'
    # own wiring (doc: Line detector tile, Longer tiles), and 400 is the tiler's own cap
    variable spans {
        2 {400 1}
        3 {192 1 273 2 300 3 312 4}
        4 {68 1 127 2 144 3 153 4}
        5 {20 1 65 2 78 3 84 4}
        6 {30 2 42 3 48 4}
        7 {14 2 21 3 28 4}
        8 {8 3 15 4}
    }
    variable least_pixels 2

    # output_load::load_plan keeps 19 strips over this span, so the pixel column and the
    # decap keep their heights and only the strip length follows the current
    variable currents {1.49e-6 1.65e-6}

    # a tile named after one of these cells would replace its views or clash with it in the
    # tile's own GDS; the tiler refuses to save a tile that uses a cell missing here
    variable leaves {photodiode input_mirror wta_element output_load group_sink merge_switch bias_reference bias_decap}
    variable auxiliary {sink_tap}
}

# names of the leaves, their strips and the tiler's own cells, with the kind of each
proc tile_dict::taken {} {
    variable leaves
    variable auxiliary
    set taken {}
    foreach leaf $leaves {
        dict set taken $leaf "leaf cell"
        dict set taken ${leaf}_strip "strip"
    }
    foreach cell $auxiliary {
        dict set taken $cell "tiler's cell"
    }
    return $taken
}

# a value as it may appear in a one-line message
proc tile_dict::shown {value} {
    if {$value eq ""} {
        return {""}
    }
    set value [string map {\n \\n \r \\r \t \\t} $value]
    if {[string length $value] > 40} {
        set value "[string range $value 0 36]..."
    }
    return $value
}

proc tile_dict::integer {value} {
    if {![regexp {^[0-9]+$} $value]} {
        return {}
    }

    # drop leading zeros, because expr in Tcl 8.6 reads them as octal
    set value [string trimleft $value 0]
    expr {$value eq "" ? 0 : $value}
}

proc tile_dict::number {value} {
    if {![regexp {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        return {}
    }
    scan $value %g number
    return $number
}

proc tile_dict::read {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {[file isdirectory $path]} {
        error "$path: is a folder, not a file"
    }
    if {[catch {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
    } message]} {
        error "$path: cannot be read ([shown $message])"
    }

    # comment lines
    set body {}
    foreach line [split $text \n] {
        if {![string match #* [string trimleft $line]]} {
            append body $line \n
        }
    }

    if {![string is list $body]} {
        error "$path: not a Tcl dict, the braces or quotes do not balance"
    }
    if {[llength $body] % 2} {
        error "$path: not a Tcl dict, it holds [llength $body] words, an odd count"
    }
    if {"name" in [dict keys $body]} {
        error "name: is taken from the file name, so it cannot be given in $path"
    }
    check [linsert $body 0 name [file rootname [file tail $path]]]
}

proc tile_dict::check {dict} {
    variable keys
    variable spans
    variable least_pixels
    variable currents

    if {![string is list $dict] || [llength $dict] % 2} {
        error "tile dict: not a Tcl dict ([shown $dict])"
    }

    # keys
    set given {}
    foreach {key value} $dict {
        if {$key ni $keys && $key ne "name"} {
            error "[shown $key]: unknown key, the keys are $keys"
        }
        if {[dict exists $given $key]} {
            error "$key: given twice"
        }
        dict set given $key $value
    }
    foreach key $keys {
        if {![dict exists $given $key]} {
            error "$key: missing"
        }
    }
    set checked {}
    if {[dict exists $given name]} {
        set name [dict get $given name]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "name: must be a cell name of letters, digits and underscores, got [shown $name]"
        }

        # case is ignored, because SPICE ignores it
        dict for {cell kind} [taken] {
            if {[string equal -nocase $name $cell]} {
                error "name: $name is taken by the $kind $cell, and a tile of that name would replace its views"
            }
        }

        # the kit's subcircuits share one prefix, and a tile under it would shadow one of them in LVS
        if {[string match -nocase sky130_* $name]} {
            error "name: $name lies in the kit's sky130_ names, where a tile could shadow a kit device"
        }
        dict set checked name $name
    }

    # pixels and groups
    set groups [lsort -integer [dict keys $spans]]
    set value [dict get $given n]
    set n [integer $value]
    if {$n eq "" || $n < $least_pixels} {
        error "n: must be an integer of $least_pixels or more, got [shown $value]"
    }

    set low [lindex $groups 0]
    set high [lindex $groups end]
    set value [dict get $given k]
    set k [integer $value]
    if {$k eq "" || $k < $low || $k > min($high, $n)} {
        error "k: must be an integer from $low to $high and at most n ($n), got [shown $value]"
    }

    set most [lindex [dict get $spans $k] end-1]
    if {$n > $most} {
        error "n: must be at most $most with k $k, where the group tracks hold the maximum-mode budget, got $n"
    }
    dict set checked n $n
    dict set checked k $k

    # pitch and sink current
    set value [dict get $given pitch]
    set pitch [number $value]
    if {$pitch eq "" || abs($pitch - $rules::pitch) > 1e-9} {
        error "pitch: must be $rules::pitch um, the pitch the leaf cells are drawn at, got [shown $value]"
    }
    dict set checked pitch $value

    lassign $currents low high
    set value [dict get $given sink_current]
    set current [number $value]
    if {$current eq "" || $current < $low || $current > $high} {
        error "sink_current: must be a number from $low to $high A, got [shown $value]"
    }
    dict set checked sink_current $value

    return $checked
}

# merge switches in parallel on each branch of the star, for a checked n and k
proc tile_dict::switches {n k} {
    variable spans
    foreach {most count} [dict get $spans $k] {
        if {$n <= $most} {
            return $count
        }
    }
    error "tile_dict: n $n is past the span of k $k"
}
