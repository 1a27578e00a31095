# ports and devices of a guard cell: the ring's net, and the gate capacitor on T when asked

proc arlo::guard_netlist {p} {
    set net [dict get $p net]
    if {![dict get $p cap]} {
        return [list [list $net] {}]
    }
    set model [expr {[dict get $p kind] eq "p" ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}]
    return [list [list T $net] [list [list $model 1000 500 1 [list $net T $net $net] 1]]]
}
