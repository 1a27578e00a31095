# ports and devices of a mimcap cell: the units between the plates, and the dummies on the bottom plate

proc arlo::mimcap_netlist {p} {
    set w [dict get $p w]
    set columns [dict get $p columns]
    set rows [dict get $p rows]
    set devices [list [list cap_mim_m3_1 $w $w 1 {TOP BOT} [expr {$columns * $rows}]]]
    if {[dict get $p dummies]} {
        lappend devices [list cap_mim_m3_1 $w $w 1 {BOT BOT} [expr {2 * ($columns + $rows) + 4}]]
    }
    return [list {TOP BOT} $devices]
}
