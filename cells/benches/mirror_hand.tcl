# tclsh cells/benches/mirror_hand.tcl VDD FOLDER
# hand sigma of every gallery mirror output's ratio error: gm/ID of the diode entry from an
# operating point of its schematic netlist (build/netlist) at tt, 27 C, times the card's
# threshold offsets of the diode and output entries

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root generators]
package require arlo
source [file join $root cells benches mismatch.tcl]

lassign $argv vdd folder
if {![string is double -strict $vdd] || $folder eq ""} {
    puts stderr "usage: tclsh cells/benches/mirror_hand.tcl VDD FOLDER"
    exit 1
}
set failed [catch {
    foreach entry [arlo::read_cell_lists [list [file join $root cells library.tcl]]] {
        lassign $entry generator params use name
        if {$generator ne "mirror"} continue
        set normal [arlo::mirror_defaults $params]
        set netlist [file join $root build netlist $name.spice]
        if {![file exists $netlist]} {
            error "no schematic netlist $netlist (make netlists)"
        }
        set output [mismatch::run [file join $folder $name] [mismatch::gm_id_deck $params $netlist $vdd] 1]
        set gm_id [mismatch::gm_id $output]
        set ratio [dict get $normal ratio]
        set units [dict get $normal units]
        set units_in [expr {$units * [lindex $ratio [dict get $normal diode]-1]}]
        dict for {port r} [mismatch::outputs $normal] {
            set units_out [expr {$units * [lindex $ratio [string range $port 1 end]-1]}]
            set sigma [mismatch::hand_sigma [arlo::type_letter [dict get $normal device]] \
                [arlo::um [dict get $normal w]] [arlo::um [dict get $normal l]] $units_in $units_out $gm_id]
            puts [format "%-44s %-3s gm/ID %6.2f /V  hand sigma %6.3f %%" $name $port $gm_id $sigma]
        }
    }
} message]
if {$failed} {
    puts stderr "mirror_hand: $message"
    exit 1
}
