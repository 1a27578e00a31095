# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tools/build_layouts.tcl
# builds the layout of every cell listed in the files named by ARLO_CELLS into build/mag,
# or into ARLO_BUILD/mag when ARLO_BUILD names another folder

set status 0
if {[catch {
    set here [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $here generators]
    package require arlo
    if {[info exists env(ARLO_BUILD)] && $env(ARLO_BUILD) ne ""} {
        set arlo::builddir $env(ARLO_BUILD)
    }
    if {![info exists env(ARLO_CELLS)] || $env(ARLO_CELLS) eq ""} {
        error "ARLO_CELLS names no cell list"
    }
    foreach entry [arlo::read_cell_lists $env(ARLO_CELLS)] {
        lassign $entry generator params use name
        if {[arlo::$generator $params] ne $name} {
            error "$generator drew a cell under another name than $name"
        }
        puts "built $name"
    }
} message]} {
    puts stderr "build_layouts: $message"
    set status 1
}
exit $status
