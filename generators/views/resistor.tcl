# ports and devices of a resistor cell: one kit resistor per segment, in series

proc arlo::resistor_netlist {p} {
    set w [dict get $p w]
    set length [dict get $p length]
    set segments [dict get $p segments]
    set devices {}
    set from P
    for {set s 1} {$s <= $segments} {incr s} {
        set to [expr {$s == $segments ? "M" : "N$s"}]
        lappend devices [list res_xhigh_po $w $length 1 [list $from $to VSS] 1]
        set from $to
    }
    return [list {P M VSS} $devices]
}
