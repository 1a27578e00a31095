# ports and devices of a mirror cell: each entry as copies of one unit finger, and the dummies

proc arlo::mirror_netlist {p} {
    set model [dict get $p device]
    set w [dict get $p w]
    set l [dict get $p l]
    set units [dict get $p units]
    set bulk [dict get $p bulk]
    set ports [list G]
    set devices {}
    set total 0
    set odd 0
    set entry 0
    foreach r [dict get $p ratio] source [dict get $p sources] {
        incr entry
        set count [expr {$units * $r}]
        incr total $count
        if {$count % 2} {set odd 1}
        set drain [expr {$entry == [dict get $p diode] ? "G" : "D$entry"}]
        if {$drain ni $ports} {lappend ports $drain}
        # each unit is its own diffusion island, so the entry is count copies of one
        # finger; one device of count fingers would simulate a different current
        lappend devices [list $model $w $l 1 [list $drain G $source $bulk] $count]
    }
    foreach source [dict get $p sources] {
        if {$source ni $ports && $source ne $bulk} {lappend ports $source}
    }
    lappend ports $bulk
    if {[dict get $p dummies]} {
        # a dummy column at both ends of each row, and a dummy row above and below
        set rows [expr {$odd ? 1 : 2}]
        set columns [expr {$total / $rows + 2}]
        set count [expr {2 * $rows + 2 * $columns}]
        lappend devices [list $model $w $l 1 [list $bulk $bulk $bulk $bulk] $count]
    }
    return [list $ports $devices]
}
