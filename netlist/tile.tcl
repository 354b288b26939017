set netlist_dir [file dirname [file normalize [info script]]]
source [file join $netlist_dir .. layout tile_dict.tcl]
if {[info procs ::output_load::load_plan] eq ""} {
    source [file join $netlist_dir .. layout output_load.tcl]
}
unset netlist_dir

namespace eval netlist {
    # magic extracts each res_xhigh_po strip 0.16 um longer than its drawn body
    variable extracted_head 0.16
}

# a card split over continuation lines
proc netlist::wrapped {words {width 78}} {
    set lines {}
    set line {}
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line "+"
        }
        set line [expr {$line eq "" ? $word : "$line $word"}]
    }
    lappend lines $line
    join $lines \n
}

proc netlist::output_load {sizes} {
    variable extracted_head
    set sizes [dict merge $output_load::sizes $sizes]
    lassign [output_load::load_plan $sizes] count body
    set length [format %.2f [expr {$body + $extracted_head}]]
    set length [string trimright [string trimright $length 0] .]
    dict with sizes {}

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set text "* output_load: lvt output mirror, a $count-strip res_xhigh_po load for $sink_current A"
    append text " and a starved schmitt trigger with its inverter\n\n"
    append text ".subckt output_load d out bit vsp VDD VSS VDDD VSSD\n"

    # output mirror
    append text "XMD d d VDD VDD ${pfet}_lvt w=$mirror_w l=$mirror_l\n"
    append text "XMO out d VDD VDD ${pfet}_lvt w=$mirror_w l=$mirror_l\n"

    # load, from VSS up to out
    for {set strip 0} {$strip < $count} {incr strip} {
        set low [expr {$strip == 0 ? "VSS" : "r$strip"}]
        set high [expr {$strip == $count - 1 ? "out" : "r[expr {$strip + 1}]"}]
        append text "XR$strip $high $low VSS sky130_fd_pr__res_xhigh_po_0p35 l=$length\n"
    }

    # schmitt trigger and inverter
    append text "XSM vp vsp VDD VDD $pfet w=$starve_w l=$starve_l\n"
    append text "XPU0 px out vp VDD $pfet w=$input_w l=$input_l\n"
    append text "XPU1 y out px VDD $pfet w=$input_w l=$input_l\n"
    append text "XPF VSS y px VDD $pfet w=$feedback_w l=$feedback_l\n"
    append text "XNU y out nx VSS $nfet w=$upper_w l=$upper_l\n"
    append text "XNL nx out VSS VSS $nfet w=$pull_w l=$pull_l\n"
    append text "XNF vp y nx VSS $nfet w=$keeper_w l=$keeper_l\n"
    append text "XIP bit y VDDD VDDD $pfet w=$driver_p_w l=$driver_l\n"
    append text "XIN bit y VSSD VSS $nfet w=$driver_n_w l=$driver_l\n"
    append text ".ends\n"
}

proc netlist::tile {dict} {
    set dict [tile_dict::check $dict]
    set name [expr {[dict exists $dict name] ? [dict get $dict name] : "tile"}]
    set n [dict get $dict n]
    set k [dict get $dict k]
    set current [dict get $dict sink_current]
    set centre [expr {$k / 2}]

    set text "* $name: winner-take-all spot detector of $n pixels in $k groups\n"

    # the leaf from cells/ holds only at the table's sink current
    set table [dict get $output_load::sizes sink_current]
    if {abs($current - $table) > 1e-9 * $table} {
        append text \n [output_load [dict create sink_current $current]]
    }

    set ports {}
    for {set i 0} {$i < $n} {incr i} {
        lappend ports bit$i
    }
    for {set i 0} {$i < $n} {incr i} {
        lappend ports out$i
    }
    lappend ports ibias vr VDD VSS VDDD VSSD
    append text \n [wrapped [list .subckt $name {*}$ports]] \n

    # pixel columns
    for {set i 0} {$i < $n} {incr i} {
        set group [expr {$i % $k}]
        append text "Xpixel${i}_diode pd$i VSS photodiode\n"
        append text "Xpixel${i}_mirror pd$i a$i vcasc vbn VDD VSS input_mirror\n"
        append text "Xpixel${i}_wta a$i d$i sink$group vsp VDD VSS wta_element\n"
        append text "Xpixel${i}_load d$i out$i bit$i vsp VDD VSS VDDD VSSD output_load\n"
    }

    # dummy columns at both ends, held off so that they never compete
    foreach j {0 1} {
        append text "Xdummy${j}_diode VDD VSS photodiode\n"
        append text "Xdummy${j}_mirror VDD VSS vcasc vbn VDD VSS input_mirror\n"
        append text "Xdummy${j}_wta VSS dummy${j}_d VSS vsp VDD VSS wta_element\n"
        append text "Xdummy${j}_load dummy${j}_d dummy${j}_out dummy${j}_bit vsp VDD VSS VDDD VSSD output_load\n"
    }

    # group sinks and merge switches
    for {set group 0} {$group < $k} {incr group} {
        append text "Xsink$group sink$group vbn VSS group_sink\n"
    }
    set switches [tile_dict::switches $n $k]
    for {set group 0} {$group < $k} {incr group} {
        if {$group == $centre} continue
        for {set j 0} {$j < $switches} {incr j} {
            append text "Xmerge${group}_$j sink$group sink$centre vr VSS merge_switch\n"
        }
    }

    # bias
    append text "Xreference ibias vbn vcasc vsp vsn VDD VSS bias_reference\n"
    append text "Xdecap vbn VSS bias_decap\n"
    append text ".ends\n"
}

proc netlist::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh netlist/tile.tcl CONFIG OUTPUT"
        exit 2
    }
    lassign $arguments config output
    if {[catch {netlist::tile [tile_dict::read $config]} text]} {
        puts stderr $text
        exit 1
    }

    # write beside the target and rename, so that a failed run leaves no partial netlist
    set temporary $output.[pid].tmp
    try {
        file mkdir [file dirname $output]
        set channel [open $temporary {WRONLY CREAT EXCL}]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $output
    } on error message {
        catch {close $channel}
        file delete $temporary
        puts stderr "$output: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    netlist::main $argv
}
