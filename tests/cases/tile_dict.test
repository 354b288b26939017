package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout tile_dict.tcl]

set default {n 20 k 5 pitch 17.0 sink_current 1.5e-6}
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tile_dict_test.[pid]]
file mkdir $scratch

proc changed {args} {
    dict replace $::default {*}$args
}

# the number of lines of a refusal and the word before its first colon
proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted: $message"
    }
    list [llength [split $message \n]] [string range $message 0 [string first : $message]-1]
}

proc config {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# accepted
test default-config {the default config is read and named after its file} -body {
    tile_dict::read [file join $root config line_detector.tcl]
} -result {name line_detector n 20 k 5 pitch 17.0 sink_current 1.5e-6}

test uneven-groups {n need not be a multiple of k} -body {
    tile_dict::check [changed n 21]
} -result {n 21 k 5 pitch 17.0 sink_current 1.5e-6}

test comments {comment lines are skipped} -body {
    tile_dict::read [config commented.tcl "# tile\nn 20 k 5\n  # sink\npitch 17 sink_current 1.5e-6\n"]
} -result {name commented n 20 k 5 pitch 17 sink_current 1.5e-6}

foreach {label changes} {
    fewest-pixels {n 2 k 2}
    lowest-current {sink_current 1.49e-6}
    highest-current {sink_current 1.65e-6}
} {
    test inside-$label "$changes is accepted" -body {
        dict get [tile_dict::check [changed {*}$changes]] {*}[lindex $changes 0]
    } -result [lindex $changes 1]
}

# spans of n for each k
dict for {k pairs} $tile_dict::spans {
    set most [lindex $pairs end-1]
    test most-pixels-$k "n $most is the most accepted with k $k" -body {
        dict get [tile_dict::check [changed n $most k $k]] n
    } -result $most

    test too-many-pixels-$k "n [expr {$most + 1}] is refused with k $k" -body {
        refusal {tile_dict::check [changed n [expr {$most + 1}] k $k]}
    } -result {1 n}

    test fewest-pixels-$k "n = k is accepted" -body {
        dict get [tile_dict::check [changed n $k k $k]] k
    } -result $k

    # switch counts rise with n and stay the same inside each step
    set previous 0
    set low $k
    foreach {high count} $pairs {
        test switches-$k-$high "[tile_dict::switches $low $k] switches from n $low to $high with k $k" -body {
            list [expr {$count > $previous}] [tile_dict::switches $low $k] [tile_dict::switches $high $k]
        } -result [list 1 $count $count]
        set previous $count
        set low [expr {$high + 1}]
    }
}

test switches-past-the-span {a switch count past the span is an error} -body {
    set k [lindex [dict keys $tile_dict::spans] 0]
    refusal {tile_dict::switches [expr {[lindex [dict get $tile_dict::spans $k] end-1] + 1}] $k}
} -result {1 tile_dict}

# missing and unknown keys
foreach key {n k pitch sink_current} {
    test missing-$key "a dict without $key is refused" -body {
        refusal {tile_dict::check [dict remove $default $key]}
    } -result [list 1 $key]
}

test unknown-key {an unknown key is refused by name} -body {
    refusal {tile_dict::check [changed width 3]}
} -result {1 width}

test twice {a key given twice is refused} -body {
    refusal {tile_dict::check [concat $default {k 4}]}
} -result {1 k}

test name-in-file {the file cannot set the name} -body {
    refusal {tile_dict::read [config named.tcl "name other $default"]}
} -result {1 name}

# just outside each range
foreach {label changes key} {
    too-few-pixels {n 1} n
    too-few-groups {k 1} k
    more-groups-than-pixels {n 3 k 4} k
    pitch-low {pitch 16.99} pitch
    pitch-high {pitch 17.01} pitch
    current-low {sink_current 1.489e-6} sink_current
    current-high {sink_current 1.651e-6} sink_current
} {
    test outside-$label "$changes is refused" -body {
        refusal {tile_dict::check [changed {*}$changes]}
    } -result [list 1 $key]
}

test too-many-groups {one group more than the spans hold is refused} -body {
    set k [expr {[tcl::mathfunc::max {*}[dict keys $tile_dict::spans]] + 1}]
    refusal {tile_dict::check [changed n 40 k $k]}
} -result {1 k}

test k-message {the message gives the range and the value} -body {
    tile_dict::check [changed k 21]
} -returnCodes error -result [format {k: must be an integer from 2 to %d and at most n (20), got 21} \
    [tcl::mathfunc::max {*}[dict keys $tile_dict::spans]]]

test n-message {the message names the bound of n for the given k} -body {
    set most [lindex [dict get $tile_dict::spans 5] end-1]
    tile_dict::check [changed n [expr {$most + 1}]]
} -returnCodes error -result [format {n: must be at most %d with k 5, where the group tracks hold the maximum-mode budget, got %d} \
    [lindex [dict get $tile_dict::spans 5] end-1] [expr {[lindex [dict get $tile_dict::spans 5] end-1] + 1}]]

# garbled values
foreach {label changes key} {
    n-decimal {n 20.0} n
    n-hex {n 0x14} n
    n-exponent {n 1e1} n
    n-negative {n -20} n
    n-empty {n {}} n
    k-word {k five} k
    k-lines {k "5\n6"} k
    pitch-unit {pitch 17um} pitch
    pitch-nan {pitch NaN} pitch
    pitch-hex {pitch 0x11} pitch
    current-unit {sink_current 1.5uA} sink_current
    current-list {sink_current {1.5e-6 2e-6}} sink_current
} {
    test garbled-$label "$changes is refused" -body {
        refusal {tile_dict::check [changed {*}$changes]}
    } -result [list 1 $key]
}

test leading-zeros {leading zeros are read as decimal} -body {
    dict get [tile_dict::check [changed n 015 k 08]] n
} -result 15

# names of cells whose views a tile would replace, taken from the leaves that the Makefile builds
set channel [open [file join $root Makefile]]
regexp -line {^LEAVES := (.*)$} [read $channel] - leaves
close $channel

test makefile-leaves {the Makefile names the eight leaves} -body {
    llength $leaves
} -result 8

foreach leaf $leaves {
    foreach name [list $leaf ${leaf}_strip] {
        test taken-$name "a tile named $name is refused by name" -body {
            refusal {tile_dict::check [changed name $name]}
        } -result {1 name}
    }
}

test taken-sink-tap {a tile named after the tiler's tap cell is refused by name} -body {
    refusal {tile_dict::check [changed name sink_tap]}
} -result {1 name}

test taken-case {a name that differs from a leaf only in case is refused, because SPICE ignores case} -body {
    refusal {tile_dict::check [changed name Output_Load]}
} -result {1 name}

test taken-file {a config file named after a leaf is refused by name} -body {
    refusal {tile_dict::read [config output_load.tcl $default]}
} -result {1 name}

foreach name {sky130_fd_pr__nfet_01v8 SKY130_tile} {
    test kit-name-$name "a tile named $name in the kit's names is refused by name" -body {
        refusal {tile_dict::check [changed name $name]}
    } -result {1 name}
}

test kit-like-name {a name that only contains sky130 is accepted} -body {
    dict get [tile_dict::check [changed name line_sky130]] name
} -result line_sky130

test taken-message {the message names the cell} -body {
    tile_dict::check [changed name bias_decap_strip]
} -returnCodes error -result {name: bias_decap_strip is taken by the strip bias_decap_strip, and a tile of that name would replace its views}

foreach name {output_loads output_load_strip2 sink_tap_ xphotodiode Photodiode_1} {
    test near-$name "$name only resembles a cell name and is accepted" -body {
        dict get [tile_dict::check [changed name $name]] name
    } -result $name
}

foreach {label name} {
    dash line-detector
    digit 9tile
    empty {}
    space {two words}
    dot tile.v2
    slash tile/x
    newline "tile\nx"
    bracket {tile[0]}
} {
    test garbled-name-$label "the name [tile_dict::shown $name] is refused" -body {
        refusal {tile_dict::check [changed name $name]}
    } -result {1 name}
}

# files that hold no dict
test odd-words {an odd word count is refused, naming the file} -body {
    set path [config odd.tcl "n 20 k 5 pitch 17.0 sink_current\n"]
    refusal {tile_dict::read $path}
} -result [list 1 [file join $scratch odd.tcl]]

test unbalanced {unbalanced braces are refused, naming the file} -body {
    set path [config braces.tcl "n 20 k \{5 pitch 17.0 sink_current 1.5e-6\n"]
    refusal {tile_dict::read $path}
} -result [list 1 [file join $scratch braces.tcl]]

test missing-file {a missing file is refused, naming it} -body {
    set path [file join $scratch absent.tcl]
    refusal {tile_dict::read $path}
} -result [list 1 [file join $scratch absent.tcl]]

test folder {a folder is refused, naming it} -body {
    refusal {tile_dict::read $scratch}
} -result [list 1 $scratch]

file delete -force $scratch
cleanupTests
