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

# the same, with a change made to the tiler's procs or lists before tile::build runs
proc tiler_changed {name text change} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set config [file join $folder $name.tcl]
    set channel [open $config w]
    puts $channel $text
    close $channel
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $::root layout tile.tcl]]
    puts $channel $change
    puts $channel "drc off\nunits internal\nsnap internal"
    puts $channel [list set config $config]
    puts $channel [list set build [file join $folder build]]
    puts $channel {
        if {[catch {tile::build [tile_dict::read $config] $build} message]} {
            puts stderr $message
            exit 1
        }
        quit -noprompt
    }
    close $channel
    set status [catch {
        exec env -u TILE_CONFIG magic -dnull -noconsole -rcfile $::magicrc $script \
            2> [file join $folder stderr] > [file join $folder stdout]
    }]
    set channel [open [file join $folder stderr]]
    set errors [string trim [read $channel]]
    close $channel
    list $status [lindex [split $errors \n] end]
}

proc written {name} {
    set build [file join $::scratch $name build]
    lsort [glob -nocomplain -directory $build -tails * */* */*/*]
}

# files under a run's build folder, at any depth
proc files {name} {
    set found {}
    set folders [list [file join $::scratch $name build]]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        lappend found {*}[glob -nocomplain -types f -directory $folder *]
        lappend folders {*}[glob -nocomplain -types d -directory $folder *]
    }
    return $found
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

# names of cells whose views the tile would replace
foreach name {output_load sink_tap} {
    test refuses-name-$name "a tile named $name is refused on one line and nothing is written" -body {
        lassign [tiler $name "n 4 k 2 pitch 17.0 sink_current 1.5e-6"] status errors
        list $status [llength [split $errors \n]] [regexp {: name: } $errors] [written $name]
    } -result {1 1 1 {}}
}

# the tiler's own guard, with the dict check's lists emptied so that only the guard stands
test guard-drawn-name {the tiler refuses to save a tile named after a cell it drew} -body {
    lassign [tiler_changed sink_tap "n 4 k 2 pitch 17.0 sink_current 1.5e-6" {set tile_dict::auxiliary {}}] status last
    list $status $last [files sink_tap]
} -result {1 {tile: the tiler draws a cell named sink_tap, so the tile cannot be named sink_tap} {}}

test guard-unknown-cell {the tiler refuses a tile that uses a cell the dict check does not know} -body {
    lassign [tiler_changed fresh "n 4 k 2 pitch 17.0 sink_current 1.5e-6" {set tile_dict::auxiliary {}}] status last
    list $status $last [files fresh]
} -result {1 {tile: the tile uses sink_tap, a cell name that tile_dict does not refuse} {}}

test guard-dict {tile::build checks the dict itself} -body {
    lassign [tiler_changed direct "n 4 k 2 pitch 17.0 sink_current 1.5e-6" {
        proc tile_dict::read {path} {dict create name wta_element n 4 k 2 pitch 17.0 sink_current 1.5e-6}
    }] status last
    list $status [string range $last 0 4] [files direct]
} -result {1 name: {}}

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
        set k [dict get $config k]
        set taps [expr {[dict get $config n] + $k + 2 * ($k - 1) * [tile_dict::switches [dict get $config n] $k]}]
        expr {[uses [file join $scratch $name build tile $name $name.mag]] - $taps == $instances}
    } -result 1
}

test drawn-cells-refused {every cell that the tiler drew beside a tile is one that the dict check knows} -body {
    set folder [file join $scratch n21_k5 build tile n21_k5]
    set drawn [lsort [lmap path [glob -directory $folder *.mag] {file rootname [file tail $path]}]]
    set drawn [lsearch -all -inline -not -exact $drawn n21_k5]
    set refused [lmap cell $drawn {
        expr {[catch {tile_dict::check [list name $cell n 20 k 5 pitch 17.0 sink_current 1.5e-6]}] ? $cell : [continue]}
    }]
    set known [lsort [concat $tile_dict::leaves $tile_dict::auxiliary]]
    list [llength $drawn] [expr {$refused eq $drawn}] [expr {$known eq $drawn}]
} -result {9 1 1}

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
} -result {16458 16458}

file delete -force $scratch
cleanupTests
