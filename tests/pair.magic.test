package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root generators]
package require arlo
source [file join $here cells.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp arlo-pair-[pid]]
file delete -force $work
file mkdir $work
set arlo::builddir [file join $work build]

set pair {device nfet_01v8_lvt w 2 l 1 units 2}

# refusals

test pair-units-1 {ABBA takes an even unit count and refuses an odd one} {
    list [accepted pair [dict replace $pair units 4]] [refused pair [dict replace $pair units 3]]
} {accepted {refused units}}

test pair-units-2 {ABAB takes an odd unit count} {
    accepted pair [dict replace $pair units 3 pattern abab]
} accepted

test pair-units-3 {64 units a device pass the checks and 65 are refused} {
    list [llength [arlo::identify pair [dict replace $pair units 64]]] \
        [refused pair [dict replace $pair units 65 pattern abab]]
} {2 {refused units}}

test pair-size-1 {L of 0.35 um is accepted and 0.345 um refused} {
    list [accepted pair [dict replace $pair l 0.35]] [refused pair [dict replace $pair l 0.345]]
} {accepted {refused l}}

test pair-size-2 {a unit W of 0.42 um is accepted and 0.415 um refused} {
    list [accepted pair [dict replace $pair w 0.42]] [refused pair [dict replace $pair w 0.415]]
} {accepted {refused w}}

test pair-rail-1 {an nfet pair's body off VSS and a pfet pair's body on VSS or on a port are refused} {
    set pfet [dict replace $pair device pfet_01v8_lvt]
    list [refused pair [dict replace $pair bulk VDD]] [refused pair [dict replace $pfet bulk VSS]] \
        [refused pair [dict replace $pfet bulk GA]] [refused pair [dict replace $pfet bulk S]] \
        [accepted pair [dict replace $pfet bulk VR]]
} {{refused bulk} {refused bulk} {refused bulk} {refused bulk} accepted}

test pair-garbled-1 {a garbled pattern, source mode, dict or repeated key is refused} {
    list [refused pair [dict replace $pair pattern aabb]] [refused pair [dict replace $pair sources shared]] \
        [refused pair {device nfet_01v8_lvt w 2 l}] [refused pair {device nfet_01v8_lvt w 2 w 3 l 1}]
} {{refused pattern} {refused sources} {refused (dict)} {refused w}}

# placement from the written cell

# gate centres of each device of an extracted cell, in 5 nm units: a dict of GA and GB
proc gate_centres {name} {
    set directory [file join $::work ext]
    file mkdir $directory
    load [file join $arlo::builddir mag $name]
    extract path $directory
    extract all
    set channel [open [file join $directory $name.ext]]
    set centres [dict create]
    foreach line [split [read $channel] \n] {
        if {![string match "device *" $line]} continue
        set fields [regsub -all {"} $line {}]
        lassign $fields - - model x y - - l w substrate gate
        set l [lindex [split $l =] 1]
        if {$gate in {GA GB}} {
            dict lappend centres $gate [expr {$x + $l / 2.0}]
        }
    }
    close $channel
    return $centres
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# centroid of the first device named less that of the second, in units of the unit pitch
proc offset {centres first second pitch} {
    expr {([mean [dict get $centres $first]] - [mean [dict get $centres $second]]) / $pitch}
}

test pair-place-1 {ABBA puts both devices' centroids at one point, read in either order} {
    clean
    set name [arlo::pair {device nfet_01v8_lvt w 2 l 1 units 4}]
    set centres [gate_centres $name]
    set pitch [expr {(1000 + 850) / 5.0}]
    list [dict size $centres] [llength [dict get $centres GA]] [llength [dict get $centres GB]] \
        [offset $centres GA GB $pitch] [offset $centres GB GA $pitch]
} {2 4 4 0.0 0.0}

test pair-place-2 {ABAB leaves A one unit pitch left of B, and the sign follows the order} {
    clean
    set name [arlo::pair {device pfet_01v8_lvt w 1 l 0.5 units 3 pattern abab}]
    set centres [gate_centres $name]
    set pitch [expr {(500 + 850) / 5.0}]
    list [offset $centres GA GB $pitch] [offset $centres GB GA $pitch]
} {-1.0 1.0}

test pair-place-3 {four units a device are placed ABBAABBA} {
    arlo::pair_sequence [arlo::pair_defaults {device nfet_01v8_lvt w 2 l 1 units 4}]
} {A B B A A B B A}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed ? 1 : 0}]
