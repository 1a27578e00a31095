# ports and devices of a pair cell: each device as copies of one unit finger, and the end dummies

proc arlo::pair_netlist {p} {
    set model [dict get $p device]
    set w [dict get $p w]
    set l [dict get $p l]
    set units [dict get $p units]
    set bulk [dict get $p bulk]
    set split [expr {[dict get $p sources] eq "split"}]
    set ports [list DA DB GA GB {*}[expr {$split ? {SA SB} : {S}}] $bulk]
    set devices {}
    foreach side {A B} {
        set source [expr {$split ? "S$side" : "S"}]
        lappend devices [list $model $w $l 1 [list D$side G$side $source $bulk] $units]
    }
    if {[dict get $p dummies]} {
        lappend devices [list $model $w $l 1 [list $bulk $bulk $bulk $bulk] 2]
    }
    return [list $ports $devices]
}
