# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tools/write_gds.tcl
# writes build/gds/CELL.gds for each cell named in ARLO_GDS, from build/mag/CELL.mag

set status 0
if {[catch {
    if {![info exists env(ARLO_GDS)] || $env(ARLO_GDS) eq ""} {
        error "ARLO_GDS names no cell"
    }
    file mkdir [file join build gds]
    foreach cell $env(ARLO_GDS) {
        set path [file join build mag $cell.mag]
        if {![file exists $path]} {
            error "no layout $path"
        }
        load [file rootname $path]
        gds write [file join build gds $cell.gds]
        if {![file exists [file join build gds $cell.gds]]} {
            error "Magic wrote no build/gds/$cell.gds"
        }
        puts "wrote build/gds/$cell.gds"
    }
} message]} {
    puts stderr "write_gds: $message"
    set status 1
}
exit $status
