package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases sweep]
source [file join $root tools sweep.tcl]

set built {device guard mirror pair}

test draw-1 {one seed draws the same sets again, and another seed other sets} {
    set first [sweep::entries 1 2 $built]
    set again [sweep::entries 1 2 $built]
    set other [sweep::entries 2 2 $built]
    list [llength $first] [expr {$first eq $again}] [expr {$first ne $other}]
} {8 1 1}

test draw-2 {every drawn set is valid, and no name comes twice} {
    set entries [sweep::entries 3 3 $built]
    set names [lmap entry $entries {lindex $entry 3}]
    set valid [lmap entry $entries {
        expr {[lindex [arlo::identify [lindex $entry 0] [lindex $entry 1]] 0] eq [lindex $entry 3]}
    }]
    list [llength [lsort -unique $names]] [lsort -unique $valid]
} {12 1}

test draw-3 {a generator with no draw is an error} {
    list [catch {sweep::entries 1 1 bandgap} message] $message
} {1 {no draw for generator 'bandgap'}}

test report-1 {a cell that fails drc and lvs is listed with both, a clean cell with none} {
    sweep::failures [file join $cases report.json] {cell_a cell_b}
} {cell_a {} cell_b {{drc: 2 violations} {lvs: ports differ}}}

test report-2 {the order of the cells does not change what is found} {
    dict get [sweep::failures [file join $cases report.json] {cell_b cell_a}] cell_b
} {{drc: 2 violations} {lvs: ports differ}}

test report-3 {a cell that the report does not judge is an error} {
    list [catch {sweep::failures [file join $cases report.json] {cell_a cell_c}} message] $message
} [list 1 "[file join $cases report.json] gives no drc result for cell_c"]

test report-4 {a report without one of the checks is an error} {
    list [catch {sweep::failures [file join $cases no_pex.json] {cell_a}} message] $message
} [list 1 "[file join $cases no_pex.json] has no pex items"]

test report-5 {a garbled or missing report, or an item without a name, is an error} {
    list [catch {sweep::failures [file join $cases garbled.json] {cell_a}}] \
        [catch {sweep::failures [file join $cases absent.json] {cell_a}}] \
        [catch {sweep::failures [file join $cases nameless.json] {cell_a}}]
} {1 1 1}

cleanupTests
