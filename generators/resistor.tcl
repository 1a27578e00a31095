# res_xhigh_po resistor: straight, or segments side by side joined at alternate ends on metal1

namespace eval arlo {
    variable resistor_spec {
        {w length -}
        {length length -}
        {segments int 1}
    }
    variable resistor_widths {350 690 1410 2850 5730}

    # the body is 0.16 um shorter than a segment and must be 0.35 um long at least,
    # because the uhrpoly width rule (P+ poly.1a) holds in both directions
    variable resistor_bounds {length_min 510 length_max 100000 segments 32}

    # layout values in nm: the xpc head beyond each end of the body, the marker's reach
    # into it, the space between segments (poly.2) and to the ring's tap (poly.9), and
    # the mcon insets within a head
    variable resistor_rule
    array set resistor_rule {
        head 2160 marker 80 gap 210 to_tap 480 mcon_side 80 mcon_end 100
    }
}

proc arlo::resistor_defaults {params} {
    variable resistor_widths
    variable resistor_bounds
    set params [check_params resistor $params $arlo::resistor_spec]
    set w [dict get $params w]
    if {$w ni $resistor_widths} {
        refuse resistor w "is [um $w] um, not one of the kit's widths\
            ([join [lmap width $resistor_widths {um $width}] {, }] um)"
    }
    set length [dict get $params length]
    set least [dict get $resistor_bounds length_min]
    if {$length < $least} {
        refuse resistor length "is [um $length] um, under the [um $least] um that leaves a body of 0.35 um"
    }
    set most [dict get $resistor_bounds length_max]
    if {$length > $most} {
        refuse resistor length "is [um $length] um, over the library's bound of [um $most] um for one segment"
    }
    check_bound resistor segments [dict get $params segments] [dict get $resistor_bounds segments] segments
    return $params
}

proc arlo::resistor_readable {params} {
    set name [format "resistor_w%s_l%s" [tag [dict get $params w]] [tag [dict get $params length]]]
    if {[dict get $params segments] > 1} {
        append name _s[dict get $params segments]
    }
    return $name
}

proc arlo::resistor_ports {params} {
    return {P M VSS}
}

proc arlo::resistor {params} {
    generate resistor $params
}

proc arlo::resistor_draw {params} {
    variable rule
    variable resistor_rule
    set w [dict get $params w]
    set segments [dict get $params segments]
    set head $resistor_rule(head)
    set pitch [expr {$w + $resistor_rule(gap)}]

    # Magic extracts L as the body plus 80 nm at each end, where the kit's
    # resistor marker reaches into the head, so the body is drawn 160 nm short
    set body [expr {[dict get $params length] - 2 * $resistor_rule(marker)}]

    # each segment is a straight kit resistor with its own heads, as in the schematic,
    # where a bent body's length would depend on how Magic counts squares at a bend
    set heads {}
    for {set s 0} {$s < $segments} {incr s} {
        set x0 [expr {$s * $pitch}]
        set x1 [expr {$x0 + $w}]
        rect xpolyres $x0 0 $x1 $body
        set bottom [list $x0 -$head $x1 0]
        set top [list $x0 $body $x1 [expr {$body + $head}]]
        foreach box [list $bottom $top] {
            lassign $box hx0 hy0 hx1 hy1
            rect xpolycontact {*}$box
            cuts viali [expr {$hx0 + $resistor_rule(mcon_side)}] [expr {$hy0 + $resistor_rule(mcon_end)}] \
                [expr {$hx1 - $resistor_rule(mcon_side)}] [expr {$hy1 - $resistor_rule(mcon_end)}] \
                $rule(mcon) $rule(mcon_space)
            rect metal1 {*}$box
        }
        lappend heads $bottom $top
    }

    # links: tops of segments 1 and 2, bottoms of 2 and 3, and so on
    for {set s 0} {$s < $segments - 1} {incr s} {
        set end [expr {$s % 2 ? 0 : 1}]
        lassign [lindex $heads [expr {2 * $s + $end}]] x0 y0
        lassign [lindex $heads [expr {2 * ($s + 1) + $end}]] - - x1 y1
        rect metal1 $x0 $y0 $x1 $y1
    }
    pin P metal1 {*}[lindex $heads 0]
    pin M metal1 {*}[lindex $heads [expr {2 * ($segments - 1) + $segments % 2}]]

    set space $resistor_rule(to_tap)
    set right [expr {($segments - 1) * $pitch + $w}]
    paint_ring p -$space [expr {-$head - $space}] [expr {$right + $space}] \
        [expr {$body + $head + $space}] 410 VSS
}
