# interdigitated pair: two devices A and B as one row of unit devices (ABBA or ABAB) with end dummies

namespace eval arlo {
    variable pair_spec {
        {device model -}
        {w length -}
        {l length -}
        {units int 2}
        {pattern enum abba {abba abab}}
        {sources enum common {common split}}
        {dummies bool 1}
        {bulk net {}}
    }
    variable pair_units_bound 64
}

proc arlo::pair_defaults {params} {
    variable pair_units_bound
    set params [check_params pair $params $arlo::pair_spec]
    check_mos_size pair [dict get $params w] [dict get $params l]
    set units [dict get $params units]
    check_bound pair units $units $pair_units_bound "units a device"
    if {[dict get $params pattern] eq "abba" && $units % 2} {
        refuse pair units "is $units, but ABBA places the devices in pairs of units, so it needs an even count"
    }
    set type [type_letter [dict get $params device]]
    if {[dict get $params bulk] eq ""} {
        dict set params bulk [expr {$type eq "n" ? "VSS" : "VDD"}]
    }
    check_rail pair bulk [expr {$type eq "n" ? "p" : "n"}] [dict get $params bulk] \
        [list {*}[pair_signals $params] GA GB]
    return $params
}

proc arlo::pair_readable {params} {
    set name [format "pair_%s_w%sl%s_u%d_%s_%s" [type_letter [dict get $params device]] \
        [tag [dict get $params w]] [tag [dict get $params l]] [dict get $params units] \
        [dict get $params pattern] [string index [dict get $params sources] 0]]
    if {![dict get $params dummies]} {append name _nd}
    if {[dict get $params bulk] ni {VSS VDD}} {append name _b[dict get $params bulk]}
    return $name
}

# drains and sources, which run under the row; the gates run over it
proc arlo::pair_signals {params} {
    if {[dict get $params sources] eq "common"} {
        return {DA DB S}
    }
    return {DA DB SA SB}
}

proc arlo::pair_ports {params} {
    lassign [pair_signals $params] da db
    return [list $da $db GA GB {*}[lrange [pair_signals $params] 2 end] [dict get $params bulk]]
}

# the row from the left: A or B for each driven unit
proc arlo::pair_sequence {params} {
    set units [dict get $params units]
    set sequence {}
    if {[dict get $params pattern] eq "abba"} {
        for {set k 0} {$k < $units / 2} {incr k} {
            lappend sequence A B B A
        }
    } else {
        for {set k 0} {$k < $units} {incr k} {
            lappend sequence A B
        }
    }
    return $sequence
}

proc arlo::pair {params} {
    generate pair $params
}

proc arlo::pair_draw {params} {
    variable rule
    set type [type_letter [dict get $params device]]
    set w [dict get $params w]
    set l [dict get $params l]
    set bulk [dict get $params bulk]
    set split [expr {[dict get $params sources] eq "split"}]
    set sequence [pair_sequence $params]
    if {[dict get $params dummies]} {
        set sequence [list dummy {*}$sequence dummy]
    }

    # geometry in nm: tracks of the drains and sources under the row, of the gates over it
    set unit_pitch [expr {$l + 570 + 280}]
    set track_pitch 460
    set track_height 320
    set below [lrange [pair_signals $params] 0 end]
    set above {GA GB}
    set tracks [dict create]
    set index 0
    foreach net $below {
        dict set tracks $net [expr {-900 - $index * $track_pitch}]
        incr index
    }
    set gate_base [expr {$w + 900}]
    set index 0
    foreach net $above {
        dict set tracks $net [expr {$gate_base + $index * $track_pitch}]
        incr index
    }
    set bottom [expr {-900 - ([llength $below] - 1) * $track_pitch - 300}]
    set top [expr {$gate_base + ([llength $above] - 1) * $track_pitch + $track_height + 300}]
    set array_right [expr {([llength $sequence] - 1) * $unit_pitch + 2 * 285 + $l}]
    set connector_x0 [expr {$array_right + 400}]
    set connector_width 330
    set connector_pitch [expr {$connector_width + 170}]
    set nets [list {*}$below {*}$above]
    set ring_x1 [expr {$connector_x0 + ([llength $nets] - 1) * $connector_pitch + $connector_width + 300}]

    # units; each device's units alternate their orientation so that A and B see both
    set seen [dict create A 0 B 0]
    for {set j 0} {$j < [llength $sequence]} {incr j} {
        set which [lindex $sequence $j]
        set dummy [expr {$which eq "dummy"}]
        lassign [mirror_unit $type [expr {$j * $unit_pitch}] 0 $w $l down $dummy] left right gx0 gx1
        if {$dummy} {
            foreach column [list $left $right] {
                rect metal1 [expr {$column - $rule(m1_over_mcon)}] $bottom \
                    [expr {$column + $rule(cut) + $rule(m1_over_mcon)}] $w
            }
            continue
        }
        set drain D$which
        set source [expr {$split ? "S$which" : "S"}]
        if {[dict get $seen $which] % 2} {
            set columns [list $drain $source]
        } else {
            set columns [list $source $drain]
        }
        dict incr seen $which
        foreach column [list $left $right] net $columns {
            set ty [dict get $tracks $net]
            rect metal1 [expr {$column - $rule(m1_over_mcon)}] $ty \
                [expr {$column + $rule(cut) + $rule(m1_over_mcon)}] $w
            via1_at [expr {$column + $rule(cut) / 2 / 5 * 5}] [expr {$ty + $track_height / 2 / 5 * 5}]
        }

        # gate contact over the row and a metal1 riser to the gate's track
        set centre [expr {($gx0 + $gx1) / 2 / 5 * 5}]
        set pc0 [expr {$w + 300}]
        set pc1 [expr {$pc0 + $rule(cut)}]
        rect poly $gx0 $w $gx1 [expr {$pc1 + $rule(poly_end_over_pc)}]
        rect polycont [expr {$centre - 85}] $pc0 [expr {$centre + 85}] $pc1
        rect locali [expr {$centre - 165}] [expr {$pc0 - 80}] [expr {$centre + 165}] [expr {$pc1 + 80}]
        rect viali [expr {$centre - 85}] $pc0 [expr {$centre + 85}] $pc1
        set ty [dict get $tracks G$which]
        rect metal1 [expr {$centre - 165}] [expr {$pc0 - 80}] [expr {$centre + 165}] [expr {$ty + $track_height}]
        via1_at $centre [expr {$ty + $track_height / 2 / 5 * 5}]
    }

    # tracks, and a connector for each net at the right with its pin
    set index 0
    foreach net $nets {
        set ty [dict get $tracks $net]
        set cx0 [expr {$connector_x0 + $index * $connector_pitch}]
        set cx1 [expr {$cx0 + $connector_width}]
        rect metal2 -30 $ty $cx1 [expr {$ty + $track_height}]
        via1_at [expr {($cx0 + $cx1) / 2 / 5 * 5}] [expr {$ty + $track_height / 2 / 5 * 5}]
        rect metal1 $cx0 $ty $cx1 [expr {$ty + $track_height}]
        pin $net metal1 $cx0 $ty $cx1 [expr {$ty + $track_height}]
        incr index
    }

    paint_ring [expr {$type eq "n" ? "p" : "n"}] -300 $bottom $ring_x1 $top 410 $bulk
}
