set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build bench-tiler]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
file mkdir $build

puts [format "%6s %4s %8s %9s %14s" n k columns seconds "ms per column"]
foreach n $argv {
    set k 5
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

    # pixel and dummy columns plus 2k + 1 periphery columns
    set columns [expr {$n + 2 + 2 * $k + 1}]
    puts [format "%6d %4d %8d %9.2f %14.1f" $n $k $columns $elapsed [expr {1000.0 * $elapsed / $columns}]]
}
