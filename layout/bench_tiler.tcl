set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build bench-tiler]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
source [file join $root layout tile_dict.tcl]
file mkdir $build

# two groups hold the track budget over the whole span of n
set k 2

puts [format "%6s %4s %8s %9s %14s" n k columns seconds "ms per column"]
foreach n $argv {
    set config [file join $build n${n}_k$k.tcl]
    set channel [open $config w]
    puts $channel "n $n k $k pitch 17.0 sink_current 1.5e-6"
    close $channel

    set start [clock milliseconds]
    if {[catch {exec env TILE_CONFIG=$config TILE_BUILD=$build magic -dnull -noconsole -rcfile $magicrc [file join $root layout tile.tcl] > [file join $build n$n.log] 2>@1} message]} {
        puts stderr "n $n: the tiler failed, see [file join $build n$n.log]"
        exit 1
    }
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![file exists [file join $build gds n${n}_k$k.gds]]} {
        puts stderr "n $n: the tiler wrote no GDS"
        exit 1
    }

    # pixel and dummy columns, decap, reference, sinks and switches
    set columns [expr {$n + 2 + 2 + $k + ($k - 1) * [tile_dict::switches $n $k]}]
    puts [format "%6d %4d %8d %9.2f %14.1f" $n $k $columns $elapsed [expr {1000.0 * $elapsed / $columns}]]
}
