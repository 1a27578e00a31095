# tclsh tools/build_views.tcl OUTDIR LIST... writes the xschem views of every listed cell;
# with -committed it writes only those that blocks use

set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here generators]
package require arlo

set only_blocks 0
if {[lindex $argv 0] eq "-committed"} {
    set only_blocks 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tools/build_views.tcl ?-committed? OUTDIR LIST..."
    exit 1
}
set outdir [lindex $argv 0]
if {[catch {
    set written 0
    foreach entry [arlo::read_cell_lists [lrange $argv 1 end]] {
        lassign $entry generator params use
        if {$only_blocks && $use ne "block"} continue
        puts [arlo::write_views $generator $params $outdir]
        incr written
    }
    if {$written == 0} {
        error "no cell written"
    }
} message]} {
    puts stderr "build_views: $message"
    exit 1
}
