# arlo: layout generators for sky130 analog cells, run inside Magic

namespace eval arlo {
    variable root [file dirname [file normalize [info script]]]
    variable builddir build
}

source [file join $arlo::root params.tcl]
source [file join $arlo::root draw.tcl]
source [file join $arlo::root guard.tcl]
source [file join $arlo::root device.tcl]
source [file join $arlo::root mirror.tcl]
source [file join $arlo::root pair.tcl]
source [file join $arlo::root triode.tcl]
source [file join $arlo::root resistor.tcl]
source [file join $arlo::root mimcap.tcl]
source [file join $arlo::root views.tcl]
foreach generator $arlo::generators {
    source [file join $arlo::root views $generator.tcl]
}
source [file join $arlo::root cells.tcl]

package provide arlo 0.1
