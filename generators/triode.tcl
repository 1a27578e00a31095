# triode-MOS resistor: strings of long devices in series, strings in parallel, one gate

namespace eval arlo {
    variable triode_spec {
        {device model -}
        {w length -}
        {l length -}
        {series int 1}
        {parallel int 1}
        {dummies bool 0}
        {bulk net {}}
    }
    variable triode_bounds {series 16 parallel 16}
}

proc arlo::triode_defaults {params} {
    variable triode_bounds
    set params [check_params triode $params $arlo::triode_spec]
    check_mos_size triode [dict get $params w] [dict get $params l]
    foreach key {series parallel} {
        check_bound triode $key [dict get $params $key] [dict get $triode_bounds $key] "units in $key"
    }
    set type [type_letter [dict get $params device]]
    if {[dict get $params bulk] eq ""} {
        dict set params bulk [expr {$type eq "n" ? "VSS" : "VDD"}]
    }
    check_rail triode bulk [expr {$type eq "n" ? "p" : "n"}] [dict get $params bulk] {A B G}
    return $params
}

proc arlo::triode_readable {params} {
    set name [format "triode_%s_w%sl%s_s%dp%d" [type_letter [dict get $params device]] \
        [tag [dict get $params w]] [tag [dict get $params l]] \
        [dict get $params series] [dict get $params parallel]]
    if {[dict get $params dummies]} {append name _d}
    if {[dict get $params bulk] ni {VSS VDD}} {append name _b[dict get $params bulk]}
    return $name
}

proc arlo::triode_ports {params} {
    return [list A B G [dict get $params bulk]]
}

# contact columns (x and net), gates (x and role) and the right end of a string, in nm;
# series gates stand one poly space apart, with no contact on the diffusion between them
proc arlo::triode_columns {params} {
    variable rule
    set l [dict get $params l]
    set series [dict get $params series]
    set dummies [dict get $params dummies]
    set step [expr {$rule(cut) + $rule(cut_to_gate)}]
    set contacts {}
    set gates {}
    set x $rule(diff_over_cut)

    if {$dummies} {
        lappend contacts $x A
        incr x $step
        lappend gates [list $x dummy]
        incr x [expr {$l + $rule(cut_to_gate)}]
    }
    lappend contacts $x A
    incr x $step
    for {set k 1} {$k <= $series} {incr k} {
        lappend gates [list $x G]
        incr x $l
        if {$k < $series} {incr x $rule(poly_space)}
    }
    incr x $rule(cut_to_gate)
    lappend contacts $x B
    if {$dummies} {
        incr x $step
        lappend gates [list $x dummy]
        incr x [expr {$l + $rule(cut_to_gate)}]
        lappend contacts $x B
    }
    set right [expr {$x + $rule(cut) + $rule(diff_over_cut)}]
    return [list $contacts $gates $right]
}

proc arlo::triode {params} {
    generate triode $params
}

proc arlo::triode_draw {params} {
    variable rule
    set type [type_letter [dict get $params device]]
    set w [dict get $params w]
    set l [dict get $params l]
    set parallel [dict get $params parallel]
    set bulk [dict get $params bulk]
    lassign [triode_columns $params] contacts gates right

    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set fet [expr {$type eq "n" ? "nmoslvt" : "pmoslvt"}]
    set diffcut [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set row_pitch [expr {$w + $rule(diff_space)}]
    set top [expr {($parallel - 1) * $row_pitch + $w}]

    # one diffusion strip per string
    for {set r 0} {$r < $parallel} {incr r} {
        set y0 [expr {$r * $row_pitch}]
        rect $diff 0 $y0 $right [expr {$y0 + $w}]
        foreach gate $gates {
            set gx0 [lindex $gate 0]
            rect $fet $gx0 $y0 [expr {$gx0 + $l}] [expr {$y0 + $w}]
        }
        foreach {cx net} $contacts {
            contact_column $diffcut $cx [expr {$y0 + $rule(diff_over_cut)}] \
                [expr {$y0 + $w - $rule(diff_over_cut)}]
        }
    }

    # gate columns across all strips
    # poly is painted only off the diffusion, because poly painted on diffusion makes a
    # standard-threshold device
    set bar0 [expr {$top + 340}]
    set bar1 [expr {$bar0 + 330}]
    set dummy_pc1 -300
    set dummy_pc0 [expr {$dummy_pc1 - $rule(cut)}]
    set first_gate {}
    set dummy_ties {}
    foreach gate $gates {
        lassign $gate gx0 role
        set gx1 [expr {$gx0 + $l}]
        for {set r 1} {$r < $parallel} {incr r} {
            rect poly $gx0 [expr {$r * $row_pitch - $rule(diff_space)}] $gx1 [expr {$r * $row_pitch}]
        }
        if {$role eq "G" && $first_gate eq ""} {set first_gate $gx0}
        set tie [gate_column $gx0 $gx1 $role 0 $top $bar0]
        if {[llength $tie]} {lappend dummy_ties $tie}
    }

    # gate strap and its pad beyond the strings
    lassign [gate_pad $first_gate $right $bar0 $bar1] pad0 pad1

    # end buses over the contact columns of every string
    set spans [dict create A {} B {}]
    foreach {cx net} $contacts {
        dict lappend spans $net [expr {$cx - $rule(m1_over_mcon)}] \
            [expr {$cx + $rule(cut) + $rule(m1_over_mcon)}]
    }
    foreach net {A B} {
        set span [lsort -integer [dict get $spans $net]]
        rect metal1 [lindex $span 0] 0 [lindex $span end] $top
        pin $net metal1 [lindex $span 0] 0 [lindex $span end] $top
    }

    # guard ring; dummy gates reach it on li
    set margin 300
    set low [expr {[llength $dummy_ties] ? $dummy_pc0 - $rule(poly_end_over_pc) : -$rule(poly_over_gate)}]
    set gx0 [expr {-$margin}]
    set gy0 [expr {$low - $margin}]
    set gx1 [expr {$pad1 + 80 + $margin}]
    set gy1 [expr {$bar1 + $margin}]
    foreach tie $dummy_ties {
        lassign $tie px0 px1
        rect locali $px0 $gy0 $px1 [expr {$dummy_pc1 + $rule(li_over_cut)}]
    }
    paint_ring [expr {$type eq "n" ? "p" : "n"}] $gx0 $gy0 $gx1 $gy1 410 $bulk
}
