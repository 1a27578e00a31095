# ports and devices of a triode cell: every unit of every string, and the dummies

# an inner net is named by its string and the unit on its left (2_3 joins units 3 and 4 of
# string 2); a port name must begin with a letter, so no inner net can take a port's name
proc arlo::triode_netlist {p} {
    set model [dict get $p device]
    set w [dict get $p w]
    set l [dict get $p l]
    set series [dict get $p series]
    set parallel [dict get $p parallel]
    set bulk [dict get $p bulk]
    set devices {}
    if {$series == 1} {
        # the strings are single devices between the ends, so they are copies of one
        lappend devices [list $model $w $l 1 [list A G B $bulk] $parallel]
    } else {
        for {set r 1} {$r <= $parallel} {incr r} {
            set left A
            for {set k 1} {$k <= $series} {incr k} {
                set right [expr {$k < $series ? "${r}_$k" : "B"}]
                lappend devices [list $model $w $l 1 [list $left G $right $bulk] 1]
                set left $right
            }
        }
    }
    if {[dict get $p dummies]} {
        # a dummy at each end of every string, its gate on the body and both sides on its end
        lappend devices [list $model $w $l 1 [list A $bulk A $bulk] $parallel]
        lappend devices [list $model $w $l 1 [list B $bulk B $bulk] $parallel]
    }
    return [list [list A B G $bulk] $devices]
}
