set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]
foreach folder {mag gds lef} {
    file mkdir [file join $build $folder]
}
source [file join $root layout rules.tcl]
source [file join $root layout draw.tcl]
source [file join $root layout strip.tcl]

set leaves $::env(LEAVES)
foreach leaf $leaves {
    source [file join $root layout $leaf.tcl]
}

drc off
snap internal
cd [file join $build mag]
foreach leaf $leaves {
    # a stale .mag would be loaded and painted over
    file delete $leaf.mag
    if {[catch {
        set draw::pins {}
        load $leaf -silent
        ${leaf}::draw
        select top cell
        save $leaf
        gds write [file join $build gds $leaf.gds]
        lef write [file join $build lef $leaf.lef]

        set pins $draw::pins
        file delete ${leaf}_strip.mag
        load ${leaf}_strip -silent
        set shared {VSS}
        if {[info exists ${leaf}::shared]} {
            set shared [set ${leaf}::shared]
        }
        strip::draw $leaf $pins 3 $shared
        select top cell
        save ${leaf}_strip
        lef write [file join $build lef ${leaf}_strip.lef]
    } message]} {
        puts stderr "$leaf: $message"
        exit 1
    }
}

# a second gds write of a cell in one session loses the xhigh_po implant (79/20),
# so the strips are written by a session of their own
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root layout strip_gds.tcl] 2>@1} message]} {
    puts stderr "strip gds: $message"
    exit 1
}

quit -noprompt
