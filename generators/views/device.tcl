# ports and devices of a device cell: one kit device of all fingers, and a dummy finger at each end

proc arlo::device_netlist {p} {
    set model [dict get $p device]
    set w [dict get $p w]
    set l [dict get $p l]
    set f [dict get $p fingers]
    set bulk [dict get $p bulk]
    set devices [list [list $model [expr {$w * $f}] $l $f [list D G S $bulk] 1]]
    if {[dict get $p dummies]} {
        # a dummy's gate is on the body and its diffusion is shared with the end column
        set outer [expr {$f % 2 ? "D" : "S"}]
        lappend devices [list $model $w $l 1 [list S $bulk S $bulk] 1]
        lappend devices [list $model $w $l 1 [list $outer $bulk $outer $bulk] 1]
    }
    return [list [list D G S $bulk] $devices]
}
