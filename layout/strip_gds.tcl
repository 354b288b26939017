set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]

drc off
cd [file join $build mag]
foreach leaf $::env(LEAVES) {
    if {[catch {
        load ${leaf}_strip -silent
        select top cell
        gds write [file join $build gds ${leaf}_strip.gds]
    } message]} {
        puts stderr "${leaf}_strip: $message"
        exit 1
    }
}

quit -noprompt
