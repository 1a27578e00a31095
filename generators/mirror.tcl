# ratioed current mirror as a common-centroid array of unit devices with dummy columns and rows

namespace eval arlo {
    variable mirror_spec {
        {device model -}
        {w length -}
        {l length -}
        {ratio ints -}
        {units int 1}
        {sources nets {}}
        {diode count 1}
        {driven bool 0}
        {dummies bool 1}
        {bulk net {}}
    }
    variable mirror_bounds {entries 16 units 512}
}

proc arlo::mirror_defaults {params} {
    variable mirror_bounds
    set given $params
    set params [check_params mirror $params $arlo::mirror_spec]
    check_mos_size mirror [dict get $params w] [dict get $params l]
    set ratio [dict get $params ratio]
    set entries [llength $ratio]
    if {$entries < 2} {
        refuse mirror ratio "is '$ratio', but a mirror needs at least two entries"
    }
    check_bound mirror ratio $entries [dict get $mirror_bounds entries] entries
    set total [expr {[dict get $params units] * [tcl::mathop::+ {*}$ratio]}]
    check_bound mirror ratio $total [dict get $mirror_bounds units] "driven units"
    set type [type_letter [dict get $params device]]
    if {[dict get $params bulk] eq ""} {
        dict set params bulk [expr {$type eq "n" ? "VSS" : "VDD"}]
    }
    set sources [dict get $params sources]
    if {$sources eq ""} {
        set sources [lrepeat $entries S]
    }
    if {[llength $sources] != $entries} {
        refuse mirror sources "has [llength $sources] nets for $entries entries"
    }
    foreach net $sources {
        if {$net eq "G" || [regexp {^D[0-9]+$} $net]} {
            refuse mirror sources "names '$net', which is a gate or drain port of the mirror"
        }
    }
    dict set params sources $sources
    set diode [dict get $params diode]
    if {[dict get $params driven]} {
        # every drain stays separate and G is driven from outside, as through a cascode
        if {[dict exists $given diode]} {
            refuse mirror diode "names a diode entry, but a driven mirror has none"
        }
        set diode 0
        dict set params diode 0
    } elseif {$diode < 1 || $diode > $entries} {
        refuse mirror diode "is $diode, but the entries are numbered 1 to $entries"
    }
    set drains [list G]
    for {set e 1} {$e <= $entries} {incr e} {
        if {$e != $diode} {lappend drains D$e}
    }
    check_rail mirror bulk [expr {$type eq "n" ? "p" : "n"}] [dict get $params bulk] $drains
    set odd 0
    foreach r $ratio {
        if {([dict get $params units] * $r) % 2} {incr odd}
    }
    if {$odd > 1} {
        refuse mirror ratio "is [join $ratio :] with [dict get $params units] units each, so $odd entries have an odd unit count and cannot share a centroid (at most one may be odd)"
    }
    return $params
}

proc arlo::mirror_readable {params} {
    set ratio [dict get $params ratio]
    set name [format "mirror_%s_w%sl%s_u%d_r%s" [type_letter [dict get $params device]] \
        [tag [dict get $params w]] [tag [dict get $params l]] [dict get $params units] [join $ratio x]]
    set sources [dict get $params sources]
    if {[llength [lsort -unique $sources]] > 1} {
        append name _s[join $sources x]
    } elseif {[lindex $sources 0] ne "S"} {
        append name _s[lindex $sources 0]
    }
    if {[dict get $params driven]} {
        append name _dr
    } elseif {[dict get $params diode] != 1} {
        append name _g[dict get $params diode]
    }
    if {![dict get $params dummies]} {append name _nd}
    if {[dict get $params bulk] ni {VSS VDD}} {append name _b[dict get $params bulk]}
    return $name
}

# G, the drains, the sources that are not the body, and the body
proc arlo::mirror_ports {params} {
    set ports [mirror_nets $params]
    set bulk [dict get $params bulk]
    return [list {*}[lsearch -all -inline -not -exact $ports $bulk] $bulk]
}

proc arlo::mirror_nets {params} {
    set nets [list G]
    set entries [llength [dict get $params ratio]]
    for {set e 0} {$e < $entries} {incr e} {
        set net [mirror_drain $params $e]
        if {$net ni $nets} {lappend nets $net}
    }
    foreach net [dict get $params sources] {
        if {$net ni $nets && $net ne [dict get $params bulk]} {lappend nets $net}
    }
    return $nets
}

# drain net of each entry: the diode-connected entry drains into the gate
proc arlo::mirror_drain {params entry} {
    if {$entry + 1 == [dict get $params diode]} {
        return G
    }
    return D[expr {$entry + 1}]
}

# rows of entry indices; two point-symmetric rows when every count is even, else one palindrome
proc arlo::mirror_placement {params} {
    set units [dict get $params units]
    set counts {}
    foreach r [dict get $params ratio] {
        lappend counts [expr {$units * $r}]
    }
    set odd -1
    set half {}
    set e 0
    foreach c $counts {
        if {$c % 2} {set odd $e}
        lappend half [expr {$c / 2}]
        incr e
    }
    set sequence [spread $half]
    if {$odd < 0} {
        return [list $sequence [lreverse $sequence]]
    }
    return [list [list {*}$sequence $odd {*}[lreverse $sequence]]]
}

# interleave entries so that each one is spread evenly along the sequence
proc arlo::spread {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set placed [lrepeat [llength $counts] 0]
    set sequence {}
    for {set p 0} {$p < $total} {incr p} {
        set best -1
        set best_deficit -1e9
        for {set e 0} {$e < [llength $counts]} {incr e} {
            if {[lindex $placed $e] >= [lindex $counts $e]} continue
            set deficit [expr {($p + 1.0) * [lindex $counts $e] / $total - [lindex $placed $e]}]
            if {$deficit > $best_deficit + 1e-9} {
                set best $e
                set best_deficit $deficit
            }
        }
        lappend sequence $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $sequence
}

# one unit: diffusion island, gate and both contact columns; returns the column x spans
proc arlo::mirror_unit {type x0 y0 w l tie_side dummy} {
    variable rule
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set fet [expr {$type eq "n" ? "nmoslvt" : "pmoslvt"}]
    set diffcut [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set pitch [expr {$l + $rule(cut) + 2 * $rule(cut_to_gate)}]
    set edge [expr {$rule(diff_over_cut) + $rule(cut) + $rule(cut_to_gate)}]
    set gx0 [expr {$x0 + $edge}]
    set gx1 [expr {$gx0 + $l}]
    rect $diff $x0 $y0 [expr {$gx1 + $edge}] [expr {$y0 + $w}]
    rect $fet $gx0 $y0 $gx1 [expr {$y0 + $w}]
    set cy0 [expr {$y0 + $rule(diff_over_cut)}]
    set cy1 [expr {$y0 + $w - $rule(diff_over_cut)}]
    set left [expr {$x0 + $rule(diff_over_cut)}]
    set right [expr {$left + $pitch}]
    contact_column $diffcut $left $cy0 $cy1
    contact_column $diffcut $right $cy0 $cy1

    # the gate overhangs on the side away from the tie side; a dummy gate is tied to its left column
    set sign [expr {$tie_side eq "down" ? -1 : 1}]
    set near [expr {$tie_side eq "down" ? $y0 : $y0 + $w}]
    set far [expr {$tie_side eq "down" ? $y0 + $w : $y0}]
    if {$dummy} {
        rect poly $gx0 $far $gx1 [expr {$far - $sign * $rule(poly_over_gate)}]
        set centre [expr {($gx0 + $gx1) / 2 / 5 * 5}]
        set pc_near [expr {$near + $sign * 300}]
        set pc_far [expr {$pc_near + $sign * $rule(cut)}]
        rect polycont [expr {$centre - 85}] $pc_near [expr {$centre + 85}] $pc_far
        rect poly $gx0 $near $gx1 [expr {$pc_far + $sign * $rule(poly_end_over_pc)}]
        rect locali $left [expr {$pc_near - $sign * $rule(li_over_cut)}] \
            [expr {$centre + 85}] [expr {$pc_far + $sign * $rule(li_over_cut)}]
        rect locali $left $near [expr {$left + $rule(cut)}] $pc_near
    } else {
        rect poly $gx0 $near $gx1 [expr {$near + $sign * $rule(poly_over_gate)}]
    }
    return [list $left $right $gx0 $gx1]
}

proc arlo::mirror {params} {
    generate mirror $params
}

proc arlo::mirror_draw {params} {
    variable rule
    set type [type_letter [dict get $params device]]
    set w [dict get $params w]
    set l [dict get $params l]
    set bulk [dict get $params bulk]
    set dummies [dict get $params dummies]
    set rows [mirror_placement $params]
    set entries [llength [dict get $params ratio]]

    # nets and their channel tracks
    set nets [mirror_nets $params]
    if {$dummies || $bulk in [dict get $params sources]} {
        lappend nets $bulk
    }
    set ntracks [llength $nets]

    # geometry in nm
    set pitch [expr {$l + $rule(cut) + 2 * $rule(cut_to_gate)}]
    set unit_pitch [expr {$l + 570 + 280}]
    set columns [llength [lindex $rows 0]]
    set positions [expr {$columns + 2 * $dummies}]
    set track_pitch 460
    set track_height 320
    set bar_offset 340
    set bar_height 330
    set row_gap [expr {$rule(poly_over_gate) + $rule(poly_space) + $bar_offset + $bar_height}]
    set tie_reach 850

    # rows from the bottom: dummy row, row 1 (bar below), channel, row 0 (bar above), dummy row
    set y 0
    set layout {}
    if {$dummies} {
        lappend layout [list dummy $y down]
        set y [expr {$y + $w + $row_gap}]
    }
    set channel_rows [expr {[llength $rows] == 2}]
    if {$channel_rows} {
        lappend layout [list 1 $y up]
        set low_base [expr {$y + $w + 200}]
        set high_base [expr {$low_base + $ntracks * $track_pitch}]
        set y [expr {$high_base + $ntracks * $track_pitch + 200}]
        lappend layout [list 0 $y down]
    } else {
        set low_base [expr {$y}]
        set high_base [expr {$low_base}]
        set y [expr {$high_base + $ntracks * $track_pitch + 200}]
        lappend layout [list 0 $y down]
        set low_base -1
    }
    set y [expr {$y + $w + $row_gap}]
    if {$dummies} {
        lappend layout [list dummy $y up]
    }
    if {$dummies} {
        set top [expr {$y + $w + $tie_reach}]
        set bottom -$tie_reach
    } else {
        set top [expr {$y + $w + $bar_offset + $bar_height + 300}]
        set bottom [expr {$channel_rows ? -($bar_offset + $bar_height + 300) : -300}]
    }

    set array_right [expr {($positions - 1) * $unit_pitch + 2 * 285 + $l}]
    set pad0 [expr {$array_right + $rule(pc_to_pdiff)}]
    set pad1 [expr {$pad0 + $rule(cut)}]
    set gate_x0 [expr {$pad0 - 80}]
    set gate_x1 [expr {$pad1 + 80}]
    set connector_x0 [expr {$gate_x1 + 170}]
    set connector_width 330
    set connector_pitch [expr {$connector_width + 170}]

    # track y spans: row 0 uses the upper set, row 1 the lower set
    set track {}
    set index 0
    foreach net $nets {
        dict set track 0 $net [expr {$high_base + $index * $track_pitch}]
        if {$channel_rows} {
            dict set track 1 $net [expr {$low_base + $index * $track_pitch}]
        }
        incr index
    }

    set pads {}
    set strips_to_ring {}
    foreach row $layout {
        lassign $row which y0 tie
        if {$which eq "dummy"} {
            set sequence [lrepeat $positions dummy]
        } else {
            set sequence [lindex $rows $which]
            if {$dummies} {
                set sequence [list dummy {*}$sequence dummy]
            }
        }
        set gates {}
        for {set j 0} {$j < $positions} {incr j} {
            set entry [lindex $sequence $j]
            set dummy [expr {$entry eq "dummy"}]
            lassign [mirror_unit $type [expr {$j * $unit_pitch}] $y0 $w $l $tie $dummy] left right gx0 gx1
            if {$dummy} {
                set left_net $bulk
                set right_net $bulk
            } else {
                lappend gates $gx0 $gx1
                set drain [mirror_drain $params $entry]
                set source [lindex [dict get $params sources] $entry]
                # row 1 is the point image of row 0, so its units face the other way
                if {$which eq "1"} {
                    set left_net $drain
                    set right_net $source
                } else {
                    set left_net $source
                    set right_net $drain
                }
            }
            foreach column [list $left $right] net [list $left_net $right_net] {
                set mx0 [expr {$column - $rule(m1_over_mcon)}]
                set mx1 [expr {$column + $rule(cut) + $rule(m1_over_mcon)}]
                set centre [expr {$column + $rule(cut) / 2 / 5 * 5}]
                if {$which eq "dummy"} {
                    if {$tie eq "down"} {
                        rect metal1 $mx0 $bottom $mx1 [expr {$y0 + $w}]
                    } else {
                        rect metal1 $mx0 $y0 $mx1 $top
                    }
                    continue
                }
                set ty [dict get $track $which $net]
                if {$which eq "0"} {
                    rect metal1 $mx0 $ty $mx1 [expr {$y0 + $w}]
                } else {
                    rect metal1 $mx0 $y0 $mx1 [expr {$ty + $track_height}]
                }
                via1_at $centre [expr {$ty + $track_height / 2 / 5 * 5}]
            }
        }

        # gate bar on the far side of a signal row, with its pad beyond the array
        if {$which ne "dummy"} {
            set first [lindex $gates 0]
            if {$tie eq "down"} {
                set b0 [expr {$y0 + $w + $bar_offset}]
            } else {
                set b0 [expr {$y0 - $bar_offset - $bar_height}]
            }
            set b1 [expr {$b0 + $bar_height}]
            foreach {gx0 gx1} $gates {
                if {$tie eq "down"} {
                    rect poly $gx0 [expr {$y0 + $w}] $gx1 $b0
                } else {
                    rect poly $gx0 $b1 $gx1 $y0
                }
            }
            rect poly $first $b0 [expr {$pad1 + $rule(poly_end_over_pc)}] $b1
            rect polycont $pad0 [expr {$b0 + 80}] $pad1 [expr {$b0 + 80 + $rule(cut)}]
            rect locali $gate_x0 $b0 $gate_x1 $b1
            rect viali $pad0 [expr {$b0 + 80}] $pad1 [expr {$b0 + 80 + $rule(mcon)}]
            lappend pads $b0 $b1
        }
    }

    # gate riser joins both pads and the gate tracks
    set risers $pads
    foreach set [dict keys $track] {
        set ty [dict get $track $set G]
        lappend risers $ty [expr {$ty + $track_height}]
    }
    set risers [lsort -integer $risers]
    set pads [lsort -integer $pads]
    rect metal1 $gate_x0 [lindex $risers 0] $gate_x1 [lindex $risers end]
    rect metal1 $gate_x0 [lindex $pads 0] $gate_x1 [lindex $pads end]
    pin G metal1 $gate_x0 [lindex $pads end-1] $gate_x1 [lindex $pads end]

    # channel tracks and the risers that join the two sets
    set ring_x1 [expr {$connector_x0 + ($ntracks - 1) * $connector_pitch + $connector_width + 300}]
    set index 0
    foreach net $nets {
        if {$net eq "G"} {
            set cx0 $gate_x0
            set cx1 $gate_x1
        } else {
            set cx0 [expr {$connector_x0 + $index * $connector_pitch}]
            set cx1 [expr {$cx0 + $connector_width}]
        }
        set cx [expr {($cx0 + $cx1) / 2 / 5 * 5}]
        set xend [expr {$net eq $bulk ? $ring_x1 + 205 : $cx1}]
        foreach set [dict keys $track] {
            set ty [dict get $track $set $net]
            rect metal2 -30 $ty $xend [expr {$ty + $track_height}]
            if {$net ne $bulk} {
                via1_at $cx [expr {$ty + $track_height / 2 / 5 * 5}]
            } else {
                via1_at [expr {$ring_x1 + 205}] [expr {$ty + $track_height / 2 / 5 * 5}]
            }
        }
        set spans [lsort -integer [lmap set [dict keys $track] {dict get $track $set $net}]]
        set ry0 [lindex $spans 0]
        set ry1 [expr {[lindex $spans end] + $track_height}]
        if {$net ne "G" && $net ne $bulk} {
            rect metal1 $cx0 $ry0 $cx1 $ry1
            pin $net metal1 $cx0 $ry0 $cx1 $ry1
        }
        incr index
    }

    paint_ring [expr {$type eq "n" ? "p" : "n"}] -300 $bottom $ring_x1 $top 410 $bulk
}
