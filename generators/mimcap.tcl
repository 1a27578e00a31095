# cap_mim_m3_1 array of square units on one metal3 bottom plate, the top plates joined on metal4

namespace eval arlo {
    variable mimcap_spec {
        {w length -}
        {columns int 1}
        {rows int 1}
        {dummies bool 0}
    }
    variable mimcap_bounds {w_min 2000 w_max 30000 columns 16 rows 16}

    # layout values in nm. a mimcc or via3 region includes the 60 nm by which Magic encloses
    # each cut, so the kit's 0.14 um capm enclosure of a cut reads 80. the gap keeps every top
    # plate strap at least 1.2 um long, because met4.5a refuses the parts of a shorter strap
    # that lie within 0.4 um of the wide plates at its two ends. the clearance is the 1.34 um
    # of capm.11 from a plate to unrelated metal3, less the border and the 0.135 um that every
    # neighbouring cell keeps
    variable mimcap_rule
    array set mimcap_rule {
        gap 1100 border 500 capm_over_cc 80 m4_over_cc 5 via3 320 capm_to_via3 80
        strap 1000 m4_space 400 clear 705
    }
}

proc arlo::mimcap_defaults {params} {
    variable mimcap_bounds
    set params [check_params mimcap $params $arlo::mimcap_spec]
    set w [dict get $params w]
    set least [dict get $mimcap_bounds w_min]
    if {$w < $least} {
        refuse mimcap w "is [um $w] um, under the smallest unit of the kit's own generator, [um $least] um"
    }
    set most [dict get $mimcap_bounds w_max]
    if {$w > $most} {
        refuse mimcap w "is [um $w] um, over the largest unit of the kit's own generator, [um $most] um"
    }
    check_bound mimcap columns [dict get $params columns] [dict get $mimcap_bounds columns] columns
    check_bound mimcap rows [dict get $params rows] [dict get $mimcap_bounds rows] rows
    return $params
}

proc arlo::mimcap_readable {params} {
    set name [format "mimcap_w%s_%dx%d" [tag [dict get $params w]] \
        [dict get $params columns] [dict get $params rows]]
    if {[dict get $params dummies]} {append name _d}
    return $name
}

proc arlo::mimcap_ports {params} {
    return {TOP BOT}
}

proc arlo::mimcap {params} {
    generate mimcap $params
}

# one unit with its lower left corner at x y: capm, the mimcc region and metal4 over it
proc arlo::mimcap_unit {x y w} {
    variable mimcap_rule
    set inset $mimcap_rule(capm_over_cc)
    set m4 [expr {$inset - $mimcap_rule(m4_over_cc)}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $w}]
    rect mimcc [expr {$x + $inset}] [expr {$y + $inset}] \
        [expr {$x + $w - $inset}] [expr {$y + $w - $inset}]
    rect metal4 [expr {$x + $m4}] [expr {$y + $m4}] [expr {$x + $w - $m4}] [expr {$y + $w - $m4}]
}

# a dummy's tie on one side of its unit at x y: a via3 region in the border under a metal4
# tab from the unit's metal4
proc arlo::mimcap_tie {side x y w} {
    variable mimcap_rule
    set m4 [expr {$mimcap_rule(capm_over_cc) - $mimcap_rule(m4_over_cc)}]
    set near $mimcap_rule(capm_to_via3)
    set far [expr {$near + $mimcap_rule(via3)}]
    set grow $mimcap_rule(m4_over_cc)
    set t0 [expr {($w - $mimcap_rule(strap)) / 2 / 5 * 5}]
    set t1 [expr {$t0 + $mimcap_rule(strap)}]
    set c0 [expr {$t0 + $grow}]
    set c1 [expr {$t1 - $grow}]
    switch -- $side {
        s {
            rect via3 [expr {$x + $c0}] [expr {$y - $far}] [expr {$x + $c1}] [expr {$y - $near}]
            rect metal4 [expr {$x + $t0}] [expr {$y - $far - $grow}] [expr {$x + $t1}] [expr {$y + $m4}]
        }
        n {
            rect via3 [expr {$x + $c0}] [expr {$y + $w + $near}] [expr {$x + $c1}] [expr {$y + $w + $far}]
            rect metal4 [expr {$x + $t0}] [expr {$y + $w - $m4}] [expr {$x + $t1}] [expr {$y + $w + $far + $grow}]
        }
        w {
            rect via3 [expr {$x - $far}] [expr {$y + $c0}] [expr {$x - $near}] [expr {$y + $c1}]
            rect metal4 [expr {$x - $far - $grow}] [expr {$y + $t0}] [expr {$x + $m4}] [expr {$y + $t1}]
        }
        e {
            rect via3 [expr {$x + $w + $near}] [expr {$y + $c0}] [expr {$x + $w + $far}] [expr {$y + $c1}]
            rect metal4 [expr {$x + $w - $m4}] [expr {$y + $t0}] [expr {$x + $w + $far + $grow}] [expr {$y + $t1}]
        }
    }
}

proc arlo::mimcap_draw {params} {
    variable mimcap_rule
    set w [dict get $params w]
    set columns [dict get $params columns]
    set rows [dict get $params rows]
    set dummies [dict get $params dummies]
    set border $mimcap_rule(border)
    set strap $mimcap_rule(strap)
    set pitch [expr {$w + $mimcap_rule(gap)}]
    set m4 [expr {$mimcap_rule(capm_over_cc) - $mimcap_rule(m4_over_cc)}]
    set offset [expr {($w - $strap) / 2 / 5 * 5}]
    set across [expr {$columns + 2 * $dummies}]
    set up [expr {$rows + 2 * $dummies}]
    set right [expr {$across * $pitch - $mimcap_rule(gap)}]
    set top [expr {$up * $pitch - $mimcap_rule(gap)}]

    # bottom plate
    rect metal3 -$border -$border [expr {$right + $border}] [expr {$top + $border}]

    # units
    for {set i 0} {$i < $across} {incr i} {
        for {set j 0} {$j < $up} {incr j} {
            mimcap_unit [expr {$i * $pitch}] [expr {$j * $pitch}] $w
        }
    }

    # top plate straps between active neighbours
    set last_x [expr {$dummies + $columns - 1}]
    set last_y [expr {$dummies + $rows - 1}]
    for {set i $dummies} {$i <= $last_x} {incr i} {
        for {set j $dummies} {$j <= $last_y} {incr j} {
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            if {$i < $last_x} {
                rect metal4 [expr {$x + $w - $m4}] [expr {$y + $offset}] \
                    [expr {$x + $pitch + $m4}] [expr {$y + $offset + $strap}]
            }
            if {$j < $last_y} {
                rect metal4 [expr {$x + $offset}] [expr {$y + $w - $m4}] \
                    [expr {$x + $offset + $strap}] [expr {$y + $pitch + $m4}]
            }
        }
    }

    # dummy ring, each top plate tied outwards to the bottom plate
    if {$dummies} {
        for {set i 0} {$i < $across} {incr i} {
            for {set j 0} {$j < $up} {incr j} {
                if {$j == 0} {
                    set side s
                } elseif {$j == $up - 1} {
                    set side n
                } elseif {$i == 0} {
                    set side w
                } elseif {$i == $across - 1} {
                    set side e
                } else {
                    continue
                }
                mimcap_tie $side [expr {$i * $pitch}] [expr {$j * $pitch}] $w
            }
        }
    }

    # top plate exit through the bottom border, with the dummy ring between its first two
    # columns and 0.4 um from the dummies on both sides, as wide metal4 needs
    if {$dummies} {
        set s0 [expr {$w - $m4 + $mimcap_rule(m4_space)}]
        set s1 [expr {$pitch + $m4 - $mimcap_rule(m4_space)}]
        rect metal4 $s0 -$border $s1 [expr {$pitch + $m4}]
        rect metal4 $s0 [expr {$pitch + $m4}] [expr {$pitch + $m4}] [expr {$pitch + $w - $m4}]
    } else {
        set s0 $offset
        set s1 [expr {$offset + $strap}]
        rect metal4 $s0 -$border $s1 $m4
    }

    # pins on the bottom border
    pin TOP metal4 $s0 -$border $s1 0
    set b0 [expr {max($s1 + $mimcap_rule(m4_space), $right - $strap)}]
    pin BOT metal3 $b0 -$border [expr {$right + $border}] 0

    keep_clear $mimcap_rule(clear)
}
