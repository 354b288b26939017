package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root netlist tile.tcl]

set default {name line_detector n 20 k 5 pitch 17.0 sink_current 1.5e-6}

proc changed {args} {
    dict replace $::default {*}$args
}

# cards of a deck: continuations joined, comments and blank lines dropped
proc cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset cards end [concat [lindex $cards end] [string range $line 1 end]]
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# ports and instances of one subcircuit
proc subckt {text name} {
    set inside 0
    foreach card [cards $text] {
        if {[lindex $card 0] eq ".subckt" && [lindex $card 1] eq $name} {
            set inside 1
            set ports [lrange $card 2 end]
            set instances {}
        } elseif {$inside && [lindex $card 0] eq ".ends"} {
            return [list $ports $instances]
        } elseif {$inside} {
            lappend instances $card
        }
    }
    error "no subckt $name"
}

proc tile {dict} {
    subckt [netlist::tile $dict] [dict get $dict name]
}

# instances of one leaf, as their node lists
proc nodes {instances leaf} {
    set found {}
    foreach card $instances {
        if {[lindex $card end] eq $leaf} {
            lappend found [lrange $card 1 end-1]
        }
    }
    return $found
}

# port counts of the leaf schematics
set leaf_ports {}
foreach path [glob [file join $root cells *.spice]] {
    set channel [open $path]
    foreach card [cards [read $channel]] {
        if {[lindex $card 0] eq ".subckt"} {
            dict set leaf_ports [lindex $card 1] [llength [lrange $card 2 end]]
        }
    }
    close $channel
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] netlist_test.[pid]]
file mkdir $scratch

# ports and instances
test first-line {the deck begins with a comment naming the tile} -body {
    lindex [split [netlist::tile $default] \n] 0
} -match glob -result {\* line_detector:*}

test ports {the default tile has the bit, out, bias and supply ports in order} -body {
    set expected {}
    for {set i 0} {$i < 20} {incr i} {
        lappend expected bit$i
    }
    for {set i 0} {$i < 20} {incr i} {
        lappend expected out$i
    }
    lappend expected ibias vr VDD VSS VDDD VSSD
    expr {[lindex [tile $default] 0] eq $expected}
} -result 1

foreach {n k} {20 5 21 5 2 2 15 8 9 3 84 5 400 2} {
    set switches [tile_dict::switches $n $k]
    test count-$n-$k "n $n k $k gives 4n + 8 + k + $switches (k - 1) + 2 instances" -body {
        llength [lindex [tile [changed n $n k $k]] 1]
    } -result [expr {4 * $n + 8 + $k + $switches * ($k - 1) + 2}]
}

test leaf-ports {every instance has as many nodes as its leaf has ports} -body {
    set wrong {}
    foreach card [lindex [tile $default] 1] {
        if {[llength $card] - 2 != [dict get $leaf_ports [lindex $card end]]} {
            lappend wrong [lindex $card 0]
        }
    }
    set wrong
} -result {}

test unique-names {instance names are unique} -body {
    set names [lmap card [lindex [tile [changed n 21 k 7]] 1] {lindex $card 0}]
    expr {[llength $names] == [llength [lsort -unique $names]]}
} -result 1

# group wiring
foreach {n k} {20 5 21 5} {
    test groups-$n-$k "every pixel of n $n k $k sinks into group i mod k" -body {
        set sinks {}
        foreach element [nodes [lindex [tile [changed n $n k $k]] 1] wta_element] {
            lassign $element a - sink
            if {[regexp {^a([0-9]+)$} $a - i]} {
                dict set sinks $i $sink
            }
        }
        set wrong {}
        for {set i 0} {$i < $n} {incr i} {
            if {![dict exists $sinks $i] || [dict get $sinks $i] ne "sink[expr {$i % $k}]"} {
                lappend wrong $i
            }
        }
        list [dict size $sinks] $wrong
    } -result [list $n {}]
}

foreach {n k} {20 2 20 5 15 8 84 5} {
    test star-$n-$k "the merge switches of n $n k $k form a star on the centre group" -body {
        set centre [expr {$k / 2}]
        set expected {}
        for {set group 0} {$group < $k} {incr group} {
            if {$group != $centre} {
                lappend expected {*}[lrepeat [tile_dict::switches $n $k] [list sink$group sink$centre vr VSS]]
            }
        }
        expr {[lsort [nodes [lindex [tile [changed n $n k $k]] 1] merge_switch]] eq [lsort $expected]}
    } -result 1
}

test star-switch-counts {n 20 k 2, n 21 k 5, n 8 k 8 and n 84 k 5 take one, two, three and four switches on each branch} -body {
    list [tile_dict::switches 20 2] [tile_dict::switches 21 5] [tile_dict::switches 8 8] [tile_dict::switches 84 5]
} -result {1 2 3 4}

test group-sinks {each group has one sink on vbn} -body {
    lsort [nodes [lindex [tile $default] 1] group_sink]
} -result {{sink0 vbn VSS} {sink1 vbn VSS} {sink2 vbn VSS} {sink3 vbn VSS} {sink4 vbn VSS}}

# dummy columns
test dummy-diodes {the dummy photodiodes have their cathode on VDD} -body {
    llength [lsearch -all -exact [nodes [lindex [tile $default] 1] photodiode] {VDD VSS}]
} -result 2

test dummy-mirrors {the dummy mirrors take VDD and drive VSS} -body {
    llength [lsearch -all -exact [nodes [lindex [tile $default] 1] input_mirror] {VDD VSS vcasc vbn VDD VSS}]
} -result 2

test dummy-elements {the dummy elements have a and sink on VSS} -body {
    lsort [lsearch -all -inline -glob [nodes [lindex [tile $default] 1] wta_element] {VSS *}]
} -result {{VSS dummy0_d VSS vsp VDD VSS} {VSS dummy1_d VSS vsp VDD VSS}}

test dummy-loads {the dummy loads hang on the dummy elements} -body {
    lsort [lsearch -all -inline -glob [nodes [lindex [tile $default] 1] output_load] dummy*]
} -result {{dummy0_d dummy0_out dummy0_bit vsp VDD VSS VDDD VSSD} {dummy1_d dummy1_out dummy1_bit vsp VDD VSS VDDD VSSD}}

# dangling nets
foreach {n k} {20 5 21 5} {
    test dangling-$n-$k "n $n k $k leaves only the dummy outputs and vsn on one pin" -body {
        lassign [tile [changed n $n k $k]] ports instances
        set uses {}
        foreach card $instances {
            foreach net [lrange $card 1 end-1] {
                dict incr uses $net
            }
        }
        set unused {}
        foreach port $ports {
            if {![dict exists $uses $port]} {
                lappend unused $port
            }
        }
        set single {}
        dict for {net count} $uses {
            if {$count == 1 && $net ni $ports} {
                lappend single $net
            }
        }
        list $unused [lsort $single]
    } -result {{} {dummy0_bit dummy0_out dummy1_bit dummy1_out vsn}}
}

# output load
proc devices {text} {
    lsearch -all -inline -glob [lmap card [cards $text] {join $card}] X*
}

test load-table {at the table's current the devices match cells/output_load.spice} -body {
    set channel [open [file join $root cells output_load.spice]]
    set leaf [read $channel]
    close $channel
    expr {[devices [netlist::output_load {sink_current 1.5e-6}]] eq [devices $leaf]}
} -result 1

test load-low {at 1.0e-6 A the load has the strip count and length of the plan} -body {
    set sizes [dict replace $output_load::sizes sink_current 1.0e-6]
    lassign [output_load::load_plan $sizes] count body
    set strips [lsearch -all -inline -glob [devices [netlist::output_load $sizes]] XR*]
    set wrong {}
    foreach strip $strips {
        if {abs([string range [lindex $strip end] 2 end] - $body - 0.16) > 1e-9} {
            lappend wrong [lindex $strip 0]
        }
    }
    list [expr {[llength $strips] == $count}] $wrong
} -result {1 {}}

test load-chain {the strips run from VSS to out without a gap} -body {
    set uses {}
    foreach strip [lsearch -all -inline -glob [devices [netlist::output_load {sink_current 1.0e-6}]] XR*] {
        foreach net [lrange $strip 1 2] {
            dict incr uses $net
        }
    }
    set ends [lsort [dict keys [dict filter $uses value 1]]]
    list $ends [lsort -unique [dict values [dict remove $uses out VSS]]]
} -result {{VSS out} 2}

test load-in-tile {the tile carries its own output_load only off the table's current} -body {
    set low [netlist::tile [changed sink_current 1.6e-6]]
    set high [netlist::tile $default]
    list [regexp -line {^\.subckt output_load } $low] [regexp -line {^\.subckt output_load } $high] \
        [expr {[string first ".subckt output_load " $low] < [string first ".subckt line_detector " $low]}]
} -result {1 0 1}

test refused-dict {netlist::tile refuses a bad dict} -body {
    netlist::tile [changed k 9]
} -returnCodes error -match glob -result {k: *}

test refused-leaf-name {a tile named after a leaf is refused, so no subckt instantiates itself} -body {
    netlist::tile [changed name output_load]
} -returnCodes error -match glob -result {name: *}

test refused-tap-name {a tile named after the tiler's tap cell is refused} -body {
    netlist::tile [changed name sink_tap]
} -returnCodes error -match glob -result {name: *}

# the script
proc run {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root netlist tile.tcl] {*}$args} output options]} {
        lassign [dict get $options -errorcode] class - code
        set status [expr {$class eq "CHILDSTATUS" ? $code : -1}]
    }
    list $status $output
}

test script-writes {the script writes the deck that netlist::tile returns} -body {
    set out [file join $scratch good]
    file mkdir $out
    set result [run [file join $root config line_detector.tcl] [file join $out line_detector.spice]]
    set channel [open [file join $out line_detector.spice]]
    set text [read $channel]
    close $channel
    list $result [glob -tails -directory $out *] [expr {$text eq [netlist::tile $default]}]
} -result {{0 {}} line_detector.spice 1}

test script-refuses {on a bad dict the script prints one line, writes nothing and exits 1} -body {
    set out [file join $scratch bad]
    file mkdir $out
    set config [file join $out bad.tcl]
    set channel [open $config w]
    puts $channel "n 20 k 9 pitch 17.0 sink_current 1.5e-6"
    close $channel
    lassign [run $config [file join $out bad.spice]] status message
    list $status [llength [split $message \n]] [string range $message 0 1] [glob -tails -directory $out *]
} -result {1 1 k: bad.tcl}

test script-refuses-leaf-name {a config named after a leaf gives one line, exits 1 and writes nothing} -body {
    set out [file join $scratch leaf]
    file mkdir $out
    set config [file join $out output_load.tcl]
    set channel [open $config w]
    puts $channel "n 20 k 5 pitch 17.0 sink_current 1.5e-6"
    close $channel
    lassign [run $config [file join $out output_load.spice]] status message
    list $status [llength [split $message \n]] [string range $message 0 4] [glob -tails -directory $out *]
} -result {1 1 name: output_load.tcl}

test script-missing-config {a missing config exits 1 and writes nothing} -body {
    set out [file join $scratch missing]
    file mkdir $out
    lassign [run [file join $out absent.tcl] [file join $out absent.spice]] status
    list $status [glob -nocomplain -tails -directory $out *]
} -result {1 {}}

file delete -force $scratch
cleanupTests
