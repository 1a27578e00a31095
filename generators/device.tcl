# one MOS as a row of fingers with shared diffusion, a gate strap and optional end dummies

namespace eval arlo {
    variable device_spec {
        {device model -}
        {w length -}
        {l length -}
        {fingers int 1}
        {dummies bool 0}
        {bulk net {}}
    }
    variable fingers_bound 64
}

proc arlo::device_defaults {params} {
    variable fingers_bound
    set params [check_params device $params $arlo::device_spec]
    check_mos_size device [dict get $params w] [dict get $params l]
    check_bound device fingers [dict get $params fingers] $fingers_bound fingers
    set type [type_letter [dict get $params device]]
    if {[dict get $params bulk] eq ""} {
        dict set params bulk [expr {$type eq "n" ? "VSS" : "VDD"}]
    }
    check_rail device bulk [expr {$type eq "n" ? "p" : "n"}] [dict get $params bulk] {D G S}
    return $params
}

proc arlo::device_readable {params} {
    set name [format "device_%s_w%sl%s_f%d" [type_letter [dict get $params device]] \
        [tag [dict get $params w]] [tag [dict get $params l]] [dict get $params fingers]]
    if {[dict get $params dummies]} {append name _d}
    if {[dict get $params bulk] ni {VSS VDD}} {append name _b[dict get $params bulk]}
    return $name
}

proc arlo::device_ports {params} {
    return [list D G S [dict get $params bulk]]
}

# nets of the diffusion columns and the role of each gate, left to right
proc arlo::device_columns {params} {
    set fingers [dict get $params fingers]
    set columns {}
    for {set c 0} {$c <= $fingers} {incr c} {
        lappend columns [expr {$c % 2 ? "D" : "S"}]
    }
    set gates [lrepeat $fingers G]
    if {[dict get $params dummies]} {
        set columns [list [lindex $columns 0] {*}$columns [lindex $columns end]]
        set gates [list dummy {*}$gates dummy]
    }
    return [list $columns $gates]
}

proc arlo::device {params} {
    generate device $params
}

proc arlo::device_draw {params} {
    variable rule
    set type [type_letter [dict get $params device]]
    set w [dict get $params w]
    set l [dict get $params l]
    set bulk [dict get $params bulk]
    lassign [device_columns $params] columns gates
    set ngates [llength $gates]

    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set fet [expr {$type eq "n" ? "nmoslvt" : "pmoslvt"}]
    set diffcut [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set pitch [expr {$l + $rule(cut) + 2 * $rule(cut_to_gate)}]
    set edge [expr {$rule(diff_over_cut) + $rule(cut) + $rule(cut_to_gate)}]
    set right [expr {2 * $edge + $ngates * $pitch - $pitch + $l}]

    # diffusion and gates
    rect $diff 0 0 $right $w
    set bar0 [expr {$w + 340}]
    set bar1 [expr {$bar0 + 330}]
    set dummy_pc1 -300
    set first_gate {}
    for {set k 0} {$k < $ngates} {incr k} {
        set gx0 [expr {$edge + $k * $pitch}]
        set gx1 [expr {$gx0 + $l}]
        rect $fet $gx0 0 $gx1 $w
        set role [lindex $gates $k]
        if {$role eq "G" && $first_gate eq ""} {set first_gate $gx0}
        set tie [gate_column $gx0 $gx1 $role 0 $w $bar0]
        if {[llength $tie]} {lappend dummy_ties $tie}
    }

    # gate strap and its pad beyond the diffusion
    lassign [gate_pad $first_gate $right $bar0 $bar1] pad0 pad1

    # source and drain columns, each strapped to its bus
    set sbus1 -330
    set sbus0 -620
    set dbus0 [expr {$w + 830}]
    set dbus1 [expr {$dbus0 + 290}]
    set cy0 $rule(diff_over_cut)
    set cy1 [expr {$w - $rule(diff_over_cut)}]
    set spans [dict create S {} D {}]
    for {set c 0} {$c <= $ngates} {incr c} {
        set cx0 [expr {$rule(diff_over_cut) + $c * $pitch}]
        set cx1 [expr {$cx0 + $rule(cut)}]
        contact_column $diffcut $cx0 $cy0 $cy1
        set mx0 [expr {$cx0 - $rule(m1_over_mcon)}]
        set mx1 [expr {$cx1 + $rule(m1_over_mcon)}]
        set net [lindex $columns $c]
        if {$net eq "S"} {
            rect metal1 $mx0 $sbus0 $mx1 $w
        } else {
            rect metal1 $mx0 0 $mx1 $dbus1
        }
        dict lappend spans $net $mx0 $mx1
    }
    set s [lsort -integer [dict get $spans S]]
    rect metal1 [lindex $s 0] $sbus0 [lindex $s end] $sbus1
    pin S metal1 [lindex $s 0] $sbus0 [lindex $s end] $sbus1
    set d [lsort -integer [dict get $spans D]]
    rect metal1 [lindex $d 0] $dbus0 [lindex $d end] $dbus1
    pin D metal1 [lindex $d 0] $dbus0 [lindex $d end] $dbus1

    # guard ring; dummy gates reach it on li
    set margin 300
    set gx0 [expr {-$margin}]
    set gy0 [expr {$sbus0 - $margin}]
    set gx1 [expr {$pad1 + 80 + $margin}]
    set gy1 [expr {$dbus1 + $margin}]
    if {[info exists dummy_ties]} {
        foreach tie $dummy_ties {
            lassign $tie px0 px1
            rect locali $px0 $gy0 $px1 [expr {$dummy_pc1 + $rule(li_over_cut)}]
        }
    }
    paint_ring [expr {$type eq "n" ? "p" : "n"}] $gx0 $gy0 $gx1 $gy1 410 $bulk
}
