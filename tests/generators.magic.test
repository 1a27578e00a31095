package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root generators]
package require arlo
source [file join $here cells.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp arlo-generators-[pid]]
file delete -force $work
file mkdir $work
set arlo::builddir [file join $work build]

set nfet {device nfet_01v8_lvt w 1 l 0.35}
set pair {device nfet_01v8_lvt w 1 l 1 ratio {1 1} units 2}

# length limits

test refuse-l-1 {L of 0.35 um is accepted} -body {
    accepted device $nfet
} -result accepted

test refuse-l-2 {L of 0.345 um is refused} -body {
    refused device [dict replace $nfet l 0.345]
} -result {refused l}

test refuse-l-3 {mirror L of 0.35 um is accepted and 0.345 um refused} -body {
    list [accepted mirror [dict replace $pair l 0.35]] [refused mirror [dict replace $pair l 0.345]]
} -result {accepted {refused l}}

test refuse-w-1 {finger W of 0.42 um is accepted} -body {
    accepted device [dict replace $nfet w 0.42]
} -result accepted

test refuse-w-2 {finger W of 0.415 um is refused} -body {
    refused device [dict replace $nfet w 0.415]
} -result {refused w}

test refuse-w-3 {mirror unit W of 0.42 um is accepted and 0.415 um refused} -body {
    list [accepted mirror [dict replace $pair w 0.42]] [refused mirror [dict replace $pair w 0.415]]
} -result {accepted {refused w}}

# grid

test refuse-grid-1 {a length on the 5 nm grid is accepted} -body {
    accepted device [dict replace $nfet l 0.355]
} -result accepted

test refuse-grid-2 {a length 2 nm off the grid is refused} -body {
    refused device [dict replace $nfet l 0.352]
} -result {refused l}

test refuse-grid-3 {a length with a fraction of a nanometre is refused} -body {
    refused device [dict replace $nfet w 1.0005]
} -result {refused w}

test refuse-grid-4 {a guard box corner off the grid is refused} -body {
    refused guard {kind p box {0 0 5.002 3}}
} -result {refused box}

# device names

test refuse-model-1 {both lvt devices are accepted, with or without the kit prefix} -body {
    list [accepted device [dict replace $nfet device sky130_fd_pr__nfet_01v8_lvt]] \
        [accepted device [dict replace $nfet device pfet_01v8_lvt]]
} -result {accepted accepted}

test refuse-model-2 {a standard-threshold nfet is refused} -body {
    refused device [dict replace $nfet device nfet_01v8]
} -result {refused device}

test refuse-model-3 {an allowed passive is refused by a MOS generator} -body {
    list [refused device [dict replace $nfet device sky130_fd_pr__res_xhigh_po]] \
        [refused mirror [dict replace $pair device cap_mim_m3_1]]
} -result {{refused device} {refused device}}

test refuse-model-4 {a device of a kit that is not installed is refused} -body {
    refused device [dict replace $nfet device nokit__nfet_01v8_lvt]
} -result {refused device}

# common centroid

test refuse-ratio-1 {six entries of one unit each are refused} -body {
    refused mirror [dict replace $pair ratio {1 1 1 1 1 1} units 1]
} -result {refused ratio}

test refuse-ratio-2 {six entries of two units each are accepted} -body {
    accepted mirror [dict replace $pair ratio {1 1 1 1 1 1} units 2]
} -result accepted

test refuse-ratio-3 {one odd entry is accepted, two are refused} -body {
    list [accepted mirror [dict replace $pair ratio {1 4} units 1]] \
        [refused mirror [dict replace $pair ratio {1 1 2} units 1]] \
        [refused mirror [dict replace $pair ratio {3 1} units 1]]
} -result {accepted {refused ratio} {refused ratio}}

test refuse-ratio-4 {a mirror of one entry is refused} -body {
    refused mirror [dict replace $pair ratio {4}]
} -result {refused ratio}

test refuse-ratio-5 {a source list of the wrong length is refused} -body {
    refused mirror [dict replace $pair sources {S1 S2 S3}]
} -result {refused sources}

test refuse-ratio-6 {a diode entry past the last entry is refused, the last one accepted} -body {
    list [accepted mirror [dict replace $pair diode 2]] [refused mirror [dict replace $pair diode 3]]
} -result {accepted {refused diode}}

# keys

test refuse-key-1 {an unknown key is refused} -body {
    refused device [dict replace $nfet length 1]
} -result {refused length}

test refuse-key-2 {a missing key is refused} -body {
    list [refused device [dict remove $nfet l]] [refused mirror [dict remove $pair ratio]] \
        [refused guard {kind p}]
} -result {{refused l} {refused ratio} {refused box}}

# garbled values

test refuse-garbled-1 {a width that is not a number is refused} -body {
    list [refused device [dict replace $nfet w abc]] [refused device [dict replace $nfet w {1 2}]] \
        [refused device [dict replace $nfet w -1]]
} -result {{refused w} {refused w} {refused w}}

test refuse-garbled-2 {finger counts must be whole numbers of at least one} -body {
    list [refused device [dict replace $nfet fingers 2x]] [refused device [dict replace $nfet fingers 0]] \
        [accepted device [dict replace $nfet fingers 1]]
} -result {{refused fingers} {refused fingers} accepted}

test refuse-garbled-3 {a parameter list that is not a dict is refused} -body {
    refused device {device nfet_01v8_lvt w}
} -result {refused (dict)}

test refuse-garbled-4 {a garbled ratio, source name, flag or guard kind is refused} -body {
    list [refused mirror [dict replace $pair ratio {1 a}]] [refused mirror [dict replace $pair sources {S 2x}]] \
        [refused device [dict replace $nfet dummies maybe]] [refused guard {kind x box {0 0 5 3}}]
} -result {{refused ratio} {refused sources} {refused dummies} {refused kind}}

# guard ring sizes

test refuse-guard-1 {a ring 0.41 um wide is accepted and 0.405 um refused} -body {
    list [accepted guard {kind n box {0 0 5 3} width 0.41}] [refused guard {kind n box {0 0 5 3} width 0.405}]
} -result {accepted {refused width}}

test refuse-guard-2 {a box of no size or the wrong shape is refused} -body {
    list [refused guard {kind p box {0 0 5}}] [refused guard {kind p box {0 0 -1 3}}]
} -result {{refused box} {refused box}}

test refuse-guard-3 {the gate capacitor fits a 2 by 3 um box and not a narrower one} -body {
    list [accepted guard {kind p box {0 0 2 3} cap 1}] [refused guard {kind p box {0 0 1.995 3} cap 1}]
} -result {accepted {refused box}}

# duplicate keys and count bounds

test refuse-key-3 {a key given twice is refused} -body {
    refused device {device nfet_01v8_lvt w 1 w 2 l 0.5}
} -result {refused w}

test refuse-count-1 {64 fingers are accepted and 65 refused} -body {
    list [accepted device [dict replace $nfet fingers 64]] [refused device [dict replace $nfet fingers 65]]
} -result {accepted {refused fingers}}

test refuse-count-2 {a mirror of 512 driven units passes its checks and one of 514 is refused} -body {
    list [llength [arlo::identify mirror [dict replace $pair ratio {1 255} units 2]]] \
        [refused mirror [dict replace $pair ratio {1 256} units 2]]
} -result {2 {refused ratio}}

test refuse-count-3 {a diode index of 0 is refused} -body {
    refused mirror [dict replace $pair diode 0]
} -result {refused diode}

test refuse-driven-1 {a driven mirror has no diode entry, and naming one is refused} -body {
    list [accepted mirror [dict replace $pair driven 1]] [refused mirror [dict replace $pair driven 1 diode 1]] \
        [lrange [arlo::mirror_ports [arlo::mirror_defaults [dict replace $pair driven 1]]] 0 2]
} -result {accepted {refused diode} {G D1 D2}}

# lengths at the model's upper limit

test refuse-long-1 {L of 20 um is accepted and 20.005 um refused, because the lvt models end at 20.2 um} -body {
    list [accepted device [dict replace $nfet l 20]] [refused device [dict replace $nfet l 20.005]]
} -result {accepted {refused l}}

test refuse-long-2 {W of 100 um is accepted and 100.005 um refused} -body {
    list [accepted device [dict replace $nfet w 100]] [refused device [dict replace $nfet w 100.005]]
} -result {accepted {refused w}}

# guard boxes too small to draw

test refuse-guard-4 {the gate capacitor fits a box 3 um high and not 2.995 um} -body {
    list [accepted guard {kind p box {0 0 2 3} cap 1}] [refused guard {kind p box {0 0 2 2.995} cap 1}]
} -result {accepted {refused box}}

test refuse-guard-5 {a ring box 0.27 um wide is accepted and 0.265 um refused} -body {
    list [accepted guard {kind p box {0 0 0.27 1}}] [refused guard {kind p box {0 0 0.265 1}}]
} -result {accepted {refused box}}

test refuse-guard-6 {a box too low for a contact on the ring's sides is refused with its parameter} -body {
    list [accepted guard {kind n box {0 0 1 0.55}}] [refused guard {kind n box {0 0 1 0.545}}] \
        [refused guard {kind p box {0 0 1 0.3}}]
} -result {accepted {refused box} {refused box}}

# rails of bodies and rings

test refuse-rail-1 {an nfet body off VSS is refused} -body {
    list [refused device [dict replace $nfet bulk VDD]] [refused mirror [dict replace $pair bulk VDD]] \
        [accepted device [dict replace $nfet bulk VSS]]
} -result {{refused bulk} {refused bulk} accepted}

test refuse-rail-2 {a pfet body on VSS is refused and one on VR accepted} -body {
    set pfet [dict replace $nfet device pfet_01v8_lvt]
    list [refused device [dict replace $pfet bulk VSS]] [accepted device [dict replace $pfet bulk VR]] \
        [refused mirror [dict replace $pair device pfet_01v8_lvt bulk VSS]]
} -result {{refused bulk} accepted {refused bulk}}

test refuse-rail-3 {a pfet body named like a port of its cell is refused} -body {
    set pfet [dict replace $nfet device pfet_01v8_lvt]
    set pmirror [dict replace $pair device pfet_01v8_lvt]
    list [refused device [dict replace $pfet bulk S]] [refused device [dict replace $pfet bulk G]] \
        [refused device [dict replace $pfet bulk D]] [refused mirror [dict replace $pmirror bulk G]] \
        [refused mirror [dict replace $pmirror bulk D2]]
} -result {{refused bulk} {refused bulk} {refused bulk} {refused bulk} {refused bulk}}

test refuse-rail-4 {a pfet mirror whose sources are its body net is accepted} -body {
    accepted mirror [dict replace $pair device pfet_01v8_lvt sources {VDD VDD}]
} -result accepted

test refuse-rail-5 {a p ring off VSS and an n ring on VSS or on its capacitor's gate are refused} -body {
    list [refused guard {kind p box {0 0 6 4} net VDD}] [refused guard {kind n box {0 0 6 4} net VSS}] \
        [refused guard {kind n box {0 0 6 4} net T cap 1}] [accepted guard {kind n box {0 0 6 4} net VR}]
} -result {{refused net} {refused net} {refused net} accepted}

test refuse-sources-1 {a source named G or D2 is refused} -body {
    list [refused mirror [dict replace $pair sources {G S}]] [refused mirror [dict replace $pair sources {D2 S}]]
} -result {{refused sources} {refused sources}}

# cell names

proc name_of {generator params} {
    lindex [arlo::identify $generator $params] 0
}

test name-1 {source lists that join to the same text get different names} -body {
    set a [name_of mirror [dict replace $pair sources {AxB C}]]
    set b [name_of mirror [dict replace $pair sources {A BxC}]]
    expr {$a ne $b}
} -result 1

test name-2 {a source net ending like the diode tag gets its own name} -body {
    set a [name_of mirror [dict replace $pair sources {T_g2 T_g2}]]
    set b [name_of mirror [dict replace $pair sources {T T} diode 2]]
    expr {$a ne $b}
} -result 1

test name-3 {a ring net ending like the capacitor tag gets its own name} -body {
    set a [name_of guard {kind n box {0 0 6 4} net VDD_c}]
    set b [name_of guard {kind n box {0 0 6 4} cap 1}]
    expr {$a ne $b}
} -result 1

test name-4 {one dict written in another order or with its defaults spelled out keeps its name} -body {
    set a [name_of device {device nfet_01v8_lvt w 1 l 0.5}]
    set b [name_of device {l 0.50 w 1.0 device sky130_fd_pr__nfet_01v8_lvt fingers 1 dummies 0 bulk VSS}]
    set c [name_of device {device nfet_01v8_lvt w 1 l 0.5 fingers 2}]
    list [expr {$a eq $b}] [expr {$a ne $c}]
} -result {1 1}

# a written cell without its timestamps, for comparing two drawings
proc drawing {name} {
    set channel [open [file join $arlo::builddir mag $name.mag]]
    set lines [lsearch -all -inline -not -glob [split [read $channel] \n] timestamp*]
    close $channel
    return $lines
}

test name-5 {guards of one size at different boxes are one cell, drawn from the origin} -body {
    clean
    set a [arlo::guard {kind p box {0 0 6 4}}]
    set first [drawing $a]
    set b [arlo::guard {kind p box {10 10 16 14}}]
    list [expr {$a eq $b}] [expr {$first eq [drawing $b]}] \
        [lrange [lsearch -inline -glob $first {string FIXED_BBOX *}] 2 3]
} -result {1 1 {0 0}}

# devices extracted from a written cell: {x y w l gate terminals...} in 5 nm units
proc extracted {name} {
    set directory [file join $::work ext]
    file mkdir $directory
    load [file join $arlo::builddir mag $name]
    extract path $directory
    extract all
    set channel [open [file join $directory $name.ext]]
    set devices {}
    foreach line [split [read $channel] \n] {
        if {![string match "device *" $line]} continue
        set fields [regsub -all {"} $line {}]
        lassign $fields - - model x y - - l w substrate gate
        set l [lindex [split $l =] 1]
        set w [lindex [split $w =] 1]
        set terminals [lsort [list [lindex $fields 13] [lindex $fields 16]]]
        lappend devices [list $x $y $w $l $gate {*}$terminals]
    }
    close $channel
    return $devices
}

# largest distance of an entry's centroid from the centroid of every driven device
proc centroid_spread {devices} {
    set groups {}
    foreach device $devices {
        lassign $device x y w l gate a b
        if {$gate ne "G"} continue
        dict lappend groups "$a $b" [expr {$x + $l / 2.0}] [expr {$y + $w / 2.0}]
        lappend all [expr {$x + $l / 2.0}] [expr {$y + $w / 2.0}]
    }
    set centre [mean_point $all]
    set spread 0.0
    dict for {entry points} $groups {
        lassign [mean_point $points] cx cy
        set spread [expr {max($spread, abs($cx - [lindex $centre 0]), abs($cy - [lindex $centre 1]))}]
    }
    return [list [dict size $groups] $spread]
}

proc mean_point {points} {
    set sx 0.0
    set sy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set n [expr {[llength $points] / 2}]
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

test centroid-1 {both entries of the split 1:4 mirror share the array centre, in both orders} -body {
    clean
    set forward [arlo::mirror {device nfet_01v8_lvt w 2 l 4 ratio {1 4} units 2 sources {S1 S2}}]
    set backward [arlo::mirror {device nfet_01v8_lvt w 2 l 4 ratio {4 1} units 2 sources {S2 S1} diode 2}]
    list [centroid_spread [extracted $forward]] [centroid_spread [extracted $backward]]
} -result {{2 0.0} {2 0.0}}

test centroid-2 {the 1:1:2 pfet mirror is centred in both orders} -body {
    clean
    set forward [arlo::mirror {device pfet_01v8_lvt w 2 l 4 ratio {1 1 2} units 2 sources {VDD VDD VDD}}]
    set backward [arlo::mirror {device pfet_01v8_lvt w 2 l 4 ratio {2 1 1} units 2 sources {VDD VDD VDD} diode 3}]
    list [centroid_spread [extracted $forward]] [centroid_spread [extracted $backward]]
} -result {{3 0.0} {3 0.0}}

test centroid-3 {seven entries of two units and a one-row 1:4 are centred} -body {
    clean
    set seven [arlo::mirror {device nfet_01v8_lvt w 1 l 1 ratio {1 1 1 1 1 1 1} units 2}]
    set row [arlo::mirror {device nfet_01v8_lvt w 1 l 1 ratio {1 4} units 1}]
    list [centroid_spread [extracted $seven]] [centroid_spread [extracted $row]]
} -result {{7 0.0} {2 0.0}}

test centroid-4 {six entries of two units are placed ABCDEF over FEDCBA} -body {
    arlo::mirror_placement [arlo::mirror_defaults [dict replace $pair ratio {1 1 1 1 1 1}]]
} -result {{0 1 2 3 4 5} {5 4 3 2 1 0}}

# device count and sizes against the parameters: the 1:4 mirror of two units per entry
# has 2 + 8 driven units in two rows of five, and dummies at both row ends (2 x 2)
# and in a row of 5 + 2 above and below (2 x 7), so 18 dummies; every unit is 2 um by 4 um
test extracted-1 {split 1:4 mirror devices match the hand count} -body {
    clean
    set name [arlo::mirror {device nfet_01v8_lvt w 2 l 4 ratio {1 4} units 2 sources {S1 S2}}]
    set counts {}
    foreach device [extracted $name] {
        lassign $device x y w l gate a b
        dict incr counts "$gate $a $b w=[expr {$w * 5}] l=[expr {$l * 5}]"
    }
    lsort -stride 2 $counts
} -result {{G D2 S2 w=2000 l=4000} 8 {G G S1 w=2000 l=4000} 2 {VSS VSS VSS w=2000 l=4000} 18}

test extracted-2 {a four-finger device with end dummies extracts as six fingers} -body {
    clean
    set name [arlo::device {device nfet_01v8_lvt w 2 l 1 fingers 4 dummies 1}]
    set counts {}
    foreach device [extracted $name] {
        lassign $device x y w l gate a b
        dict incr counts "$gate $a $b w=[expr {$w * 5}] l=[expr {$l * 5}]"
    }
    lsort -stride 2 $counts
} -result {{G D S w=2000 l=1000} 4 {VSS S S w=2000 l=1000} 2}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed ? 1 : 0}]
