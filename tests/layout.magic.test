package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root generators]
package require arlo

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp arlo-layout-[pid]]
file delete -force $work
file mkdir $work
set arlo::builddir [file join $work build]

# loaded cell, units, snap and box of the window
proc magic_state {} {
    set units [lindex [units] 0]
    units internal
    set box [expr {[catch {box values} values] ? "" : $values}]
    units $units
    return [list [cellname list window] $units [snap] $box]
}

# state of the caller

test state-1 {a generator called from a block script leaves the block loaded in its own units} -body {
    cellname create blocktop
    load blocktop
    units microns
    snap user
    box values 1um 1um 2um 2um
    set before [magic_state]
    set cell [arlo::device {device nfet_01v8_lvt w 1 l 0.5}]
    set after [magic_state]
    list [expr {$before eq $after}] {*}[lrange $after 0 2]
} -result {1 blocktop microns user}

test state-2 {a box painted after the call lands in the block at 10 um} -body {
    box 0 0 10 10
    paint metal1
    units internal
    select top cell
    set top [box values]
    select clear
    units microns
    set library [arlo::device {device nfet_01v8_lvt w 1 l 0.5}]
    set channel [open [file join $arlo::builddir mag $library.mag]]
    set text [read $channel]
    close $channel
    list [cellname list window] $top [regexp {rect 0 0 2000 2000} $text]
} -result {blocktop {0 0 2000 2000} 0}

test state-3 {a generator that fails while drawing still restores the block} -setup {
    set saved $arlo::builddir
    set arlo::builddir [file join $work blocked]
    file mkdir $arlo::builddir
    close [open [file join $arlo::builddir mag] w]
} -body {
    set before [magic_state]
    set failed [catch {arlo::device {device nfet_01v8_lvt w 1 l 0.5 fingers 2}}]
    list $failed [expr {[magic_state] eq $before}]
} -cleanup {
    set arlo::builddir $saved
} -result {1 1}

# abutment

# place cells side by side at their abutment boxes into a new cell, and save it
proc abut {top cells} {
    units internal
    cellname create $top
    load $top
    set x 0
    foreach cell $cells {
        box values $x 0 $x 0
        getcell $cell
        set fixed [cellname property $cell FIXED_BBOX]
        incr x [expr {[lindex $fixed 2] - [lindex $fixed 0]}]
    }
    set here [pwd]
    cd [file join $arlo::builddir mag]
    save $top
    cd $here
    return $top
}

proc drc_errors {cell} {
    load $cell
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    return $count
}

# node names of a flattened extraction and the pairs of names that it merged
proc extracted_nets {cell} {
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    set directory [file join $::work ext]
    file mkdir $directory
    extract path $directory
    extract all
    set channel [open [file join $directory ${cell}_flat.ext]]
    set nodes {}
    set merged {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^node "([^"]+)"} $line -> name]} {
            lappend nodes [lindex [split $name .] end]
        } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> a b]} {
            lappend merged [lsort [list [lindex [split $a .] end] [lindex [split $b .] end]]]
        }
    }
    close $channel
    return [list [lsort -unique $nodes] $merged]
}

set vr_device {device pfet_01v8_lvt w 2 l 0.5 bulk VR}
set vdd_mirror {device pfet_01v8_lvt w 2 l 4 ratio {1 1} units 2 sources {VDD VDD}}

test abut-1 {every cell's abutment box starts at the origin} -body {
    set boxes {}
    foreach {generator params} [list device $vr_device mirror $vdd_mirror guard {kind p box {5 5 8 9}}] {
        set cell [arlo::$generator $params]
        lappend boxes [lrange [cellname property $cell FIXED_BBOX] 0 1]
    }
    set boxes
} -result {{0 0} {0 0} {0 0}}

test abut-2 {pfet cells on VR and VDD abut with no DRC error and keep their wells apart} -body {
    set top [abut abut_wells [list [arlo::device $vr_device] [arlo::mirror $vdd_mirror]]]
    lassign [extracted_nets $top] nodes merged
    list [drc_errors $top] [expr {"VR" in $nodes}] [expr {"VDD" in $nodes}] [expr {{VDD VR} in $merged}]
} -result {0 1 1 0}

test abut-3 {an nfet cell abutted to a pfet cell on either side has no DRC error} -body {
    set n [arlo::device {device nfet_01v8_lvt w 1 l 0.5}]
    set p [arlo::device {device pfet_01v8_lvt w 2 l 1 fingers 4 dummies 1}]
    list [drc_errors [abut abut_np [list $n $p]]] [drc_errors [abut abut_pn [list $p $n]]]
} -result {0 0}

test abut-4 {two nfet mirrors abutted keep their rings apart} -body {
    set m [arlo::mirror {device nfet_01v8_lvt w 2 l 1 ratio {1 1} units 2}]
    set d [arlo::device {device nfet_01v8_lvt w 2 l 1 fingers 4 dummies 1}]
    drc_errors [abut abut_nn [list $m $d $m]]
} -result 0

# port order

# ports of an extracted cell in Magic's port order
proc extracted_ports {cell} {
    load $cell
    set directory [file join $::work ext]
    file mkdir $directory
    extract path $directory
    extract all
    set channel [open [file join $directory $cell.ext]]
    set ports {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^port "([^"]+)" ([0-9]+) } $line -> name index]} {
            lappend ports [list $index $name]
        }
    }
    close $channel
    return [lmap port [lsort -integer -index 0 $ports] {lindex $port 1}]
}

test ports-1 {the layout's ports come in the symbol's order} -body {
    set differ {}
    foreach {generator params} [list \
        device {device nfet_01v8_lvt w 1 l 0.5} \
        device {device pfet_01v8_lvt w 2 l 1 fingers 3 dummies 1 bulk VR} \
        guard {kind p box {0 0 6 4} cap 1} \
        guard {kind n box {0 0 6 4}} \
        mirror {device nfet_01v8_lvt w 2 l 4 ratio {1 4} units 2 sources {S1 S2}} \
        mirror {device pfet_01v8_lvt w 2 l 4 ratio {1 1 2} units 2 sources {VDD VDD VDD}} \
        mirror {device nfet_01v8_lvt w 1 l 1 ratio {1 1 2} units 2 sources {A B VSS} diode 2} \
        mirror {device pfet_01v8_lvt w 4 l 4 ratio {1 1 1 1} units 2 sources {VDD VDD VDD VDD} driven 1}] {
        set cell [arlo::$generator $params]
        set symbol [lindex [arlo::netlist_of $generator $params] 1]
        set layout [extracted_ports $cell]
        if {$symbol ne $layout} {
            lappend differ "$cell: symbol $symbol, layout $layout"
        }
    }
    set differ
} -result {}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed ? 1 : 0}]
