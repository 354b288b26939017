package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tile_test_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root netlist tile.tcl]

# runs the tiler on a dict in its own build folder; returns exit status and stderr
proc tiler {name text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set config [file join $folder $name.tcl]
    set channel [open $config w]
    puts $channel $text
    close $channel
    set status [catch {
        exec env TILE_CONFIG=$config TILE_BUILD=[file join $folder build] \
            magic -dnull -noconsole -rcfile $::magicrc [file join $::root layout tile.tcl] 2> [file join $folder stderr] > [file join $folder stdout]
    }]
    set channel [open [file join $folder stderr]]
    set errors [string trim [read $channel]]
    close $channel
    list $status $errors
}

proc written {name} {
    set build [file join $::scratch $name build]
    lsort [glob -nocomplain -directory $build -tails * */* */*/*]
}

proc uses {mag} {
    set channel [open $mag]
    set count [regexp -all -line {^use } [read $channel]]
    close $channel
    return $count
}

proc checked {mag} {
    catch {exec tclsh [file join $::root rules check_tile.tcl] $mag} output
    lindex [split [string trim $output] \n] end
}

test refuses-k-above-n {a dict with k above n is refused on one line and nothing is written} -body {
    lassign [tiler wide "n 4 k 5 pitch 17.0 sink_current 1.5e-6"] status errors
    list $status [llength [split $errors \n]] [regexp {: k: } $errors] [written wide]
} -result {1 1 1 {}}

test refuses-missing-key {a dict without sink_current is refused and nothing is written} -body {
    lassign [tiler short "n 20 k 5 pitch 17.0"] status errors
    list $status [llength [split $errors \n]] [regexp {sink_current} $errors] [written short]
} -result {1 1 1 {}}

test refuses-other-pitch {a pitch the leaves are not drawn at is refused} -body {
    lassign [tiler narrow "n 20 k 5 pitch 16.0 sink_current 1.5e-6"] status errors
    list $status [regexp {: pitch: } $errors] [written narrow]
} -result {1 1 {}}

# dicts that must build, each checked by the rule script and counted against the netlist
foreach {name text} {
    n21_k5 "n 21 k 5 pitch 17.0 sink_current 1.5e-6"
    n2_k2 "n 2 k 2 pitch 17.0 sink_current 1.5e-6"
    n9_k8 "n 9 k 8 pitch 17.0 sink_current 1.5e-6"
    n6_k3_low "n 6 k 3 pitch 17.0 sink_current 1.49e-6"
    n7_k4_high "n 7 k 4 pitch 17.0 sink_current 1.65e-6"
} {
    test builds-$name "the tiler builds $text and the rule script passes it" -body {
        lassign [tiler $name $text] status errors
        set build [file join $scratch $name build]
        set mag [file join $build tile $name $name.mag]
        set views [expr {[file size [file join $build gds $name.gds]] > 0 && [file size [file join $build lef $name.lef]] > 0}]
        list $status $views [checked $mag]
    } -result {0 1 {check_tile: clean}}

    test instances-$name "the layout of $text holds the netlist's leaf instances" -body {
        set config [dict create name $name {*}$text]
        set netlist [netlist::tile $config]
        set instances [regexp -all -line {^X} [string range $netlist [string last .subckt $netlist] end]]
        set taps [expr {[dict get $config n] + 3 * [dict get $config k] - 2}]
        expr {[uses [file join $scratch $name build tile $name $name.mag]] - $taps == $instances}
    } -result 1
}

# only the strip length follows the current, so every column keeps the library's height
test column-height-kept {both ends of the current span keep the decap at the column height} -body {
    set found {}
    foreach name {n6_k3_low n7_k4_high} {
        set folder [file join $scratch $name build tile $name]
        set channel [open [file join $folder bias_decap.mag]]
        regexp {FIXED_BBOX 0 0 3400 ([0-9]+)} [read $channel] - top
        close $channel
        lappend found $top
    }
    set found
} -result {15358 15358}

file delete -force $scratch
cleanupTests
