# tclsh tools/build_views.tcl OUTDIR LIST... writes the xschem views of every listed cell;
# with -committed it writes only those that blocks use

set here [file dirname [file dirname [file normalize [info script]]]]
foreach file {params.tcl guard.tcl device.tcl mirror.tcl views.tcl} {
    source [file join $here generators $file]
}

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
set written 0
foreach list [lrange $argv 1 end] {
    set cells {}
    source $list
    foreach entry $cells {
        lassign $entry generator params use
        if {$only_blocks && $use ne "block"} continue
        puts [arlo::write_views $generator $params $outdir]
        incr written
    }
}
if {$written == 0} {
    puts stderr "build_views: no cell written"
    exit 1
}
