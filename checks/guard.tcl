#!/usr/bin/env tclsh
# guard ring check of sky130 .mag cells and the subcells they use, in plain Tcl without Magic

namespace eval guard {
    # longest run along a ring side, in nm, without a tap contact or without an mcon
    variable contact_gap 1000
    variable nwell_nets {VDD VR}
    variable tap_layers {p {psubdiff psubdiffcont} n {nsubdiff nsubdiffcont}}
    variable cut_layer {p psubdiffcont n nsubdiffcont}
    variable li_layers {locali psubdiffcont nsubdiffcont viali}
    variable metal1_layers {metal1 viali via1}
    variable mcon_layer viali
    variable well_layer nwell
    # a MIM capacitor needs no ring: its plates sit on metal3 and metal4, not on the substrate
    variable passive_layers {mimcap}
    variable shown_reasons 3
    variable deepest 16
}

# parsing

proc guard::integers {fields what number} {
    set values {}
    foreach field $fields {
        if {![regexp {^-?[0-9]+$} $field]} {
            error "line $number: $what has '$field', not an integer"
        }
        lappend values [scan $field %d]
    }
    return $values
}

# a cell with its subcells read to their leaves and placed by their transforms; a label
# of a subcell is named by its instance path, such as x1/VDD
proc guard::read_cell {path {depth 0}} {
    variable deepest
    if {$depth > $deepest} {
        error "subcells nest deeper than $deepest levels at $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    fconfigure $channel -encoding iso8859-1
    set status [catch {read $channel} text]
    close $channel
    if {$status} {
        error "cannot read $path: $text"
    }
    set cell [parse_cell $text]
    foreach use [dict get $cell uses] {
        lassign $use name instance folder transform number
        set found [file join [file dirname $path] $name.mag]
        if {![file exists $found] && $folder ne ""} {
            set found [file join [file dirname $path] $folder $name.mag]
        }
        if {![file exists $found]} {
            error "line $number: subcell $name cannot be found beside $path"
        }
        set child [read_cell $found [expr {$depth + 1}]]
        if {[dict get $child unit] != [dict get $cell unit]} {
            error "line $number: subcell $name has another magscale than $path"
        }
        set layers [dict get $cell layers]
        dict for {layer rects} [dict get $child layers] {
            foreach rect $rects {
                dict lappend layers $layer [list {*}[place $transform [lrange $rect 0 3]] $layer]
            }
        }
        dict set cell layers $layers
        foreach label [dict get $child labels] {
            lassign $label layer x0 y0 x1 y1 text
            dict lappend cell labels [list $layer {*}[place $transform [list $x0 $y0 $x1 $y1]] $instance/$text]
        }
    }
    return $cell
}

# a box through a Magic transform a b c d e f, which maps x y to ax+by+c dx+ey+f
proc guard::place {transform box} {
    lassign $transform a b c d e f
    lassign $box x0 y0 x1 y1
    set xa [expr {$a * $x0 + $b * $y0 + $c}]
    set ya [expr {$d * $x0 + $e * $y0 + $f}]
    set xb [expr {$a * $x1 + $b * $y1 + $c}]
    set yb [expr {$d * $x1 + $e * $y1 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

proc guard::parse_cell {text} {
    variable tap_layers
    variable li_layers
    variable metal1_layers
    variable well_layer
    set used [concat {*}[dict values $tap_layers] $li_layers $metal1_layers $well_layer]

    set lines [split [string trimright $text \n] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "not a Magic cell: the first line is not 'magic'"
    }
    set scale {1 1}
    set layers [dict create]
    set labels {}
    set uses {}
    set use ""
    set section ""
    set ended 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        set fields [regexp -all -inline {\S+} $line]
        set keyword [lindex $fields 0]
        if {$ended} {
            error "line $number: text after '<< end >>'"
        }
        if {[regexp {^<< *([A-Za-z0-9_]+) *>>$} [string trim $line] -> name]} {
            set use [end_use $use uses]
            set section $name
            if {$name eq "end"} {set ended 1}
            continue
        }

        # a use line and the lines that place it
        if {$use ne "" && $keyword in {timestamp transform box array}} {
            switch -- $keyword {
                transform {
                    if {[llength $fields] != 7} {
                        error "line $number: transform needs six integers"
                    }
                    dict set use transform [integers [lrange $fields 1 6] transform $number]
                }
                array {
                    error "line $number: arrays of subcells are not supported ([dict get $use name])"
                }
            }
            continue
        }
        switch -- $keyword {
            use {
                set use [end_use $use uses]
                if {[llength $fields] < 3 || [llength $fields] > 4} {
                    error "line $number: use needs a cell, an instance and an optional folder"
                }
                set use [dict create name [lindex $fields 1] instance [lindex $fields 2] \
                    folder [lindex $fields 3] number $number]
            }
            tech - timestamp - magscale {
                if {$section ne ""} {
                    error "line $number: '$keyword' after the first section"
                }
                if {$keyword eq "magscale"} {
                    if {[llength $fields] != 3} {
                        error "line $number: magscale needs two integers"
                    }
                    set scale [integers [lrange $fields 1 2] magscale $number]
                    if {[lindex $scale 0] < 1 || [lindex $scale 1] < 1} {
                        error "line $number: magscale must be positive"
                    }
                } elseif {$keyword eq "timestamp"} {
                    if {[llength $fields] != 2} {
                        error "line $number: timestamp needs one integer"
                    }
                    integers [lrange $fields 1 1] timestamp $number
                } elseif {[llength $fields] != 2} {
                    error "line $number: tech needs one name"
                }
            }
            rect - tri {
                if {$section in {"" labels properties end}} {
                    error "line $number: $keyword outside a layer section"
                }
                set count [expr {$keyword eq "rect" ? 5 : 6}]
                if {[llength $fields] != $count} {
                    error "line $number: $keyword needs [expr {$count - 1}] fields, has [expr {[llength $fields] - 1}]"
                }
                lassign [integers [lrange $fields 1 4] $keyword $number] x0 y0 x1 y1
                if {$x0 >= $x1 || $y0 >= $y1} {
                    error "line $number: $keyword $x0 $y0 $x1 $y1 has no area"
                }
                if {$section eq "checkpaint"} continue
                if {$keyword eq "tri"} {
                    if {$section in $used} {
                        error "line $number: non-Manhattan $section is not supported"
                    }
                    continue
                }
                dict lappend layers $section [list $x0 $y0 $x1 $y1 $section]
            }
            flabel - rlabel {
                if {$section ne "labels"} {
                    error "line $number: $keyword outside the labels section"
                }
                set rest [lrange $fields 2 end]
                if {[lindex $rest 0] eq "s"} {
                    set rest [lrange $rest 1 end]
                }
                set fixed [expr {$keyword eq "flabel" ? 10 : 5}]
                if {[llength $rest] <= $fixed} {
                    error "line $number: $keyword has too few fields"
                }
                lassign [integers [lrange $rest 0 3] $keyword $number] x0 y0 x1 y1
                if {$x0 > $x1 || $y0 > $y1} {
                    error "line $number: $keyword corners are reversed"
                }
                set name [join [lrange $rest $fixed end]]
                lappend labels [list [lindex $fields 1] $x0 $y0 $x1 $y1 $name]
            }
            port {
                if {$section ne "labels" || [llength $fields] < 2} {
                    error "line $number: port line outside a label"
                }
                integers [lrange $fields 1 1] port $number
            }
            string {
                if {$section ne "properties"} {
                    error "line $number: property outside the properties section"
                }
            }
            default {
                error "line $number: unknown line '[string range $line 0 59]'"
            }
        }
    }
    if {!$ended} {
        error "file ends without '<< end >>'"
    }
    lassign $scale numerator denominator
    return [dict create unit [expr {10.0 * $numerator / $denominator}] \
        layers $layers labels $labels uses $uses]
}

proc guard::end_use {use usesName} {
    upvar 1 $usesName uses
    if {$use eq ""} {
        return ""
    }
    if {![dict exists $use transform]} {
        error "line [dict get $use number]: use of [dict get $use name] has no transform"
    }
    lappend uses [list [dict get $use name] [dict get $use instance] [dict get $use folder] \
        [dict get $use transform] [dict get $use number]]
    return ""
}

# geometry

proc guard::rects {cell names} {
    set result {}
    foreach name $names {
        if {[dict exists $cell layers $name]} {
            lappend result {*}[dict get $cell layers $name]
        }
    }
    return $result
}

proc guard::device_type {layer} {
    if {![regexp {(mos|moslvt|moshvt|fet)$} $layer]} {
        return ""
    }
    if {[regexp {nmos|nfet} $layer]} {return n}
    if {[regexp {pmos|pfet} $layer]} {return p}
    error "device layer '$layer' is neither n nor p"
}

proc guard::um {value unit} {
    set text [format %.3f [expr {$value * $unit / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} {set text 0}
    return $text
}

proc guard::bbox {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a b c d
        if {$a < $x0} {set x0 $a}
        if {$b < $y0} {set y0 $b}
        if {$c > $x1} {set x1 $c}
        if {$d > $y1} {set y1 $d}
    }
    return [list $x0 $y0 $x1 $y1]
}

proc guard::clip {rect box} {
    lassign $rect x0 y0 x1 y1 layer
    lassign $box bx0 by0 bx1 by1
    set x0 [expr {max($x0, $bx0)}]
    set y0 [expr {max($y0, $by0)}]
    set x1 [expr {min($x1, $bx1)}]
    set y1 [expr {min($y1, $by1)}]
    if {$x0 >= $x1 || $y0 >= $y1} {
        return {}
    }
    return [list $x0 $y0 $x1 $y1 $layer]
}

# rectangles sharing area or an edge of some length are connected; a corner is not enough
proc guard::components {rects} {
    set order [lsort -integer -index 0 -indices $rects]
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set a 0} {$a < $count} {incr a} {
        set i [lindex $order $a]
        lassign [lindex $rects $i] ax0 ay0 ax1 ay1
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set j [lindex $order $b]
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            if {$bx0 > $ax1} break
            set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {($ox > 0 && $oy >= 0) || ($ox >= 0 && $oy > 0)} {
                set ri $i
                while {$parent($ri) != $ri} {set ri $parent($ri)}
                set rj $j
                while {$parent($rj) != $rj} {set rj $parent($rj)}
                if {$ri != $rj} {set parent($rj) $ri}
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {$parent($root) != $root} {set root $parent($root)}
        dict lappend groups $root [lindex $rects $i]
    }
    return [dict values $groups]
}

# grid cells (indices into the compressed coordinates) covered by an interval
proc guard::span {coords low high {closed 0}} {
    set first -1
    set last -1
    set cells [expr {[llength $coords] - 1}]
    for {set i 0} {$i < $cells} {incr i} {
        set a [lindex $coords $i]
        set b [lindex $coords $i+1]
        if {$closed ? ($a <= $high && $b >= $low) : ($a < $high && $b > $low)} {
            if {$first < 0} {set first $i}
            set last $i
        }
    }
    return [list $first $last]
}

proc guard::paint {gridName nx xindex yindex rects} {
    upvar 1 $gridName grid
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set i0 [dict get $xindex $x0]
        set i1 [dict get $xindex $x1]
        set j0 [dict get $yindex $y0]
        set j1 [dict get $yindex $y1]
        for {set j $j0} {$j < $j1} {incr j} {
            for {set i $i0} {$i < $i1} {incr i} {
                lset grid [expr {$j * $nx + $i}] 1
            }
        }
    }
}

# cells reached from the border through unblocked cells, diagonal steps included,
# so that two tap rectangles meeting only at a corner leave the ring open
proc guard::flood {nx ny blocked} {
    set reached [lrepeat [expr {$nx * $ny}] 0]
    lset reached 0 1
    set queue {0}
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set k [lindex $queue $head]
        set i [expr {$k % $nx}]
        set j [expr {$k / $nx}]
        foreach dj {-1 0 1} {
            set jj [expr {$j + $dj}]
            if {$jj < 0 || $jj >= $ny} continue
            foreach di {-1 0 1} {
                set ii [expr {$i + $di}]
                if {$ii < 0 || $ii >= $nx} continue
                set kk [expr {$jj * $nx + $ii}]
                if {[lindex $reached $kk] || [lindex $blocked $kk]} continue
                lset reached $kk 1
                lappend queue $kk
            }
        }
    }
    return $reached
}

# sorted edges, cell counts and edge indices of the grid cut by the given edges
proc guard::axes {xs ys} {
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xindex [dict create]
    set yindex [dict create]
    foreach x $xs {dict set xindex $x [dict size $xindex]}
    foreach y $ys {dict set yindex $y [dict size $yindex]}
    return [list $xs $ys [expr {[llength $xs] - 1}] [expr {[llength $ys] - 1}] $xindex $yindex]
}

proc guard::covered {rect rects} {
    lassign $rect x0 y0 x1 y1
    set xs [list $x0 $x1]
    set ys [list $y0 $y1]
    set parts {}
    foreach other $rects {
        set part [clip $other $rect]
        if {$part eq ""} continue
        lappend parts $part
        lassign $part a b c d
        lappend xs $a $c
        lappend ys $b $d
    }
    lassign [axes $xs $ys] xs ys nx ny xindex yindex
    set grid [lrepeat [expr {$nx * $ny}] 0]
    paint grid $nx $xindex $yindex $parts
    return [expr {0 ni $grid}]
}

# rings

# shape of one connected tap region on its own grid; empty when it encloses nothing
proc guard::ring_shape {cell kind rects} {
    variable li_layers
    variable metal1_layers
    lassign [bbox $rects] x0 y0 x1 y1
    set box [list $x0 $y0 $x1 $y1]

    # grid over the ring and one unit of outside border
    set xs [list [expr {$x0 - 1}] [expr {$x1 + 1}]]
    set ys [list [expr {$y0 - 1}] [expr {$y1 + 1}]]
    set groups [dict create tap $rects li {} metal1 {}]
    foreach {group names} [list li $li_layers metal1 $metal1_layers] {
        foreach rect [rects $cell $names] {
            set part [clip $rect $box]
            if {$part ne ""} {dict lappend groups $group $part}
        }
    }
    dict for {group list} $groups {
        foreach rect $list {
            lassign $rect a b c d
            lappend xs $a $c
            lappend ys $b $d
        }
    }
    lassign [axes $xs $ys] xs ys nx ny xindex yindex
    foreach group {tap li metal1} {
        set grid($group) [lrepeat [expr {$nx * $ny}] 0]
        paint grid($group) $nx $xindex $yindex [dict get $groups $group]
    }

    # inside: neither tap nor reached from outside
    set outside [flood $nx $ny $grid(tap)]
    set inside [lmap t $grid(tap) o $outside {expr {!($t || $o)}}]
    if {1 ni $inside} {
        return {}
    }
    set hx0 $nx
    set hy0 $ny
    set hx1 -1
    set hy1 -1
    set k 0
    foreach cell_inside $inside {
        if {$cell_inside} {
            set i [expr {$k % $nx}]
            set j [expr {$k / $nx}]
            if {$i < $hx0} {set hx0 $i}
            if {$i > $hx1} {set hx1 $i}
            if {$j < $hy0} {set hy0 $j}
            if {$j > $hy1} {set hy1 $j}
        }
        incr k
    }
    set hole [list [lindex $xs $hx0] [lindex $ys $hy0] [lindex $xs $hx1+1] [lindex $ys $hy1+1]]

    # li and metal1 count only where they lie over the tap
    set open {}
    foreach group {li metal1} {
        set over($group) [lmap a $grid($group) t $grid(tap) {expr {$a && $t}}]
        set reached [flood $nx $ny $over($group)]
        foreach r $reached i $inside {
            if {$r && $i} {
                lappend open $group
                break
            }
        }
    }
    return [dict create kind $kind rects $rects box $box hole $hole open $open \
        xs $xs ys $ys nx $nx inside $inside metal1 $over(metal1)]
}

proc guard::encloses {ring rect} {
    lassign $rect x0 y0 x1 y1
    lassign [dict get $ring box] bx0 by0 bx1 by1
    if {$x0 < $bx0 || $y0 < $by0 || $x1 > $bx1 || $y1 > $by1} {
        return 0
    }
    set nx [dict get $ring nx]
    set inside [dict get $ring inside]
    lassign [span [dict get $ring xs] $x0 $x1] i0 i1
    lassign [span [dict get $ring ys] $y0 $y1] j0 j1
    for {set j $j0} {$j <= $j1} {incr j} {
        for {set i $i0} {$i <= $i1} {incr i} {
            if {![lindex $inside [expr {$j * $nx + $i}]]} {
                return 0
            }
        }
    }
    return 1
}

proc guard::touches_metal1 {ring label} {
    lassign $label layer x0 y0 x1 y1
    set nx [dict get $ring nx]
    set metal1 [dict get $ring metal1]
    lassign [span [dict get $ring xs] $x0 $x1 1] i0 i1
    lassign [span [dict get $ring ys] $y0 $y1 1] j0 j1
    if {$i0 < 0 || $j0 < 0} {
        return 0
    }
    for {set j $j0} {$j <= $j1} {incr j} {
        for {set i $i0} {$i <= $i1} {incr i} {
            if {[lindex $metal1 [expr {$j * $nx + $i}]]} {
                return 1
            }
        }
    }
    return 0
}

# longest stretch of a band along its axis that no cut overlaps
proc guard::longest_gap {band axis cuts} {
    lassign $band x0 y0 x1 y1
    set spans {}
    foreach cut $cuts {
        set part [clip $cut $band]
        if {$part eq ""} continue
        lassign $part a b c d
        lappend spans [expr {$axis eq "x" ? [list $a $c] : [list $b $d]}]
    }
    if {![llength $spans]} {
        return -1
    }
    set cursor [expr {$axis eq "x" ? $x0 : $y0}]
    set end [expr {$axis eq "x" ? $x1 : $y1}]
    set longest 0
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high
        set longest [expr {max($longest, $low - $cursor)}]
        set cursor [expr {max($cursor, $high)}]
    }
    return [expr {max($longest, $end - $cursor)}]
}

proc guard::ring_problems {cell ring} {
    variable contact_gap
    variable cut_layer
    variable mcon_layer
    variable well_layer
    variable nwell_nets
    set unit [dict get $cell unit]
    set kind [dict get $ring kind]
    lassign [dict get $ring box] x0 y0 x1 y1
    lassign [dict get $ring hole] hx0 hy0 hx1 hy1
    set where "$kind ring at [um $x0 $unit],[um $y0 $unit] um"
    set problems {}

    foreach group [dict get $ring open] {
        lappend problems "$group ring open on the $where"
    }

    # contacts along each side
    set tapcuts {}
    foreach rect [dict get $ring rects] {
        if {[lindex $rect 4] eq [dict get $cut_layer $kind]} {lappend tapcuts $rect}
    }
    set sides [list \
        bottom [list $x0 $y0 $x1 $hy0] x top [list $x0 $hy1 $x1 $y1] x \
        left [list $x0 $y0 $hx0 $y1] y right [list $hx1 $y0 $x1 $y1] y]
    foreach {what cuts} [list "tap contact" $tapcuts mcon [rects $cell $mcon_layer]] {
        foreach {side band axis} $sides {
            set gap [longest_gap $band $axis $cuts]
            if {$gap < 0} {
                lappend problems "no $what on the $side side of the $where"
            } elseif {$gap * $unit > $contact_gap + 1e-6} {
                lappend problems "no $what for [um $gap $unit] um along the $side side of the $where"
            }
        }
    }

    # supply label
    set allowed [expr {$kind eq "p" ? "VSS" : $nwell_nets}]
    set names {}
    foreach label [dict get $cell labels] {
        if {[lindex $label 0] eq "metal1" && [touches_metal1 $ring $label]} {
            lappend names [lindex $label 5]
        }
    }
    if {![llength $names]} {
        lappend problems "no label on the metal1 of the $where"
    }
    set nets [lsort -unique [lmap name $names {lindex [split $name /] end}]]
    if {[llength $nets] > 1} {
        lappend problems "the $where carries two nets, [join $nets { and }]"
    }
    foreach name $nets {
        if {$name ni $allowed} {
            lappend problems "ring label '$name' is not [join $allowed { or }]"
        }
    }

    # n ring in its well
    if {$kind eq "n"} {
        set wells [rects $cell $well_layer]
        foreach rect [dict get $ring rects] {
            if {![covered $rect $wells]} {
                lappend problems "the $where is not inside an nwell"
                break
            }
        }
    }
    return $problems
}

proc guard::check_cell {cell} {
    variable tap_layers
    variable well_layer
    variable passive_layers
    set unit [dict get $cell unit]
    set problems {}

    # rings of each kind
    set rings {}
    set taps [dict create p {} n {}]
    foreach kind {p n} {
        foreach group [components [rects $cell [dict get $tap_layers $kind]]] {
            dict lappend taps $kind [bbox $group]
            set ring [ring_shape $cell $kind $group]
            if {$ring ne ""} {lappend rings $ring}
        }
    }

    # every gate inside a ring of its kind
    set devices 0
    dict for {layer list} [dict get $cell layers] {
        set type [device_type $layer]
        if {$type eq ""} continue
        set kind [expr {$type eq "n" ? "p" : "n"}]
        foreach rect $list {
            incr devices
            lassign $rect x0 y0 x1 y1
            set where "${type}fet at [um $x0 $unit],[um $y0 $unit] um"
            set enclosed 0
            foreach ring $rings {
                if {[dict get $ring kind] eq $kind && [encloses $ring $rect]} {
                    set enclosed 1
                    break
                }
            }
            if {!$enclosed} {
                set around 0
                foreach box [dict get $taps $kind] {
                    lassign $box bx0 by0 bx1 by1
                    if {$bx0 <= $x0 && $by0 <= $y0 && $bx1 >= $x1 && $by1 >= $y1} {
                        set around 1
                    }
                }
                if {$around} {
                    lappend problems "ring open around $where"
                } else {
                    lappend problems "no ring around $where"
                }
            }
            if {$type eq "p" && ![covered $rect [rects $cell $well_layer]]} {
                lappend problems "$where is not inside an nwell"
            }
        }
    }

    # a cell without devices is a ring of its own
    if {!$devices && ![llength $rings]} {
        set open {}
        dict for {kind boxes} $taps {
            foreach box $boxes {
                lassign $box x0 y0
                lappend open "ring open: the $kind tap at [um $x0 $unit],[um $y0 $unit] um encloses nothing"
            }
        }
        if {[llength $open]} {
            lappend problems {*}$open
        } elseif {![llength [rects $cell $passive_layers]]} {
            lappend problems "no device and no guard ring"
        }
    }

    foreach ring $rings {
        lappend problems {*}[ring_problems $cell $ring]
    }
    return [list [llength $rings] $problems]
}

# command line

proc guard::usage {} {
    return "usage: tclsh guard.tcl ?-nwell-nets LIST? FILE.mag ..."
}

proc guard::main {argv} {
    variable nwell_nets
    variable shown_reasons
    set files {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -glob -- $word {
            -nwell-nets {
                if {![llength $argv]} {
                    puts "guard: fail: -nwell-nets needs a list of nets\n[usage]"
                    return 1
                }
                set argv [lassign $argv nwell_nets]
                if {[catch {llength $nwell_nets} size] || $size == 0} {
                    puts "guard: fail: -nwell-nets '$nwell_nets' is not a list of nets"
                    return 1
                }
            }
            -- {
                lappend files {*}$argv
                set argv {}
            }
            -* {
                puts "guard: fail: unknown option '$word'\n[usage]"
                return 1
            }
            default {
                lappend files $word
            }
        }
    }
    if {![llength $files]} {
        puts "guard: fail: no cell files given\n[usage]"
        return 1
    }

    set passed 0
    set failed 0
    foreach path $files {
        set name [file rootname [file tail $path]]
        if {[catch {
            set cell [read_cell $path]
            lassign [check_cell $cell] count problems
        } message]} {
            set count 0
            set problems [list $message]
        }
        if {[llength $problems]} {
            incr failed
            set shown [lrange $problems 0 $shown_reasons-1]
            set more [expr {[llength $problems] - [llength $shown]}]
            set text [join $shown "; "]
            if {$more} {append text " (and $more more)"}
            puts "guard $name: fail: $text"
        } else {
            incr passed
            puts "guard $name: pass ($count rings)"
        }
    }
    puts "guard: [expr {$passed + $failed}] cells, $passed pass, $failed fail"
    return [expr {$failed ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [guard::main $argv]
}
