# guard rings: a p-tap ring, or an n-well holding an n-tap ring, closed and contacted on metal1

namespace eval arlo {
    variable guard_spec {
        {kind enum - {p n}}
        {box box -}
        {width length 0.41}
        {net net {}}
        {cap bool 0}
    }
}

proc arlo::guard_defaults {params} {
    variable rule
    set params [check_params guard $params $arlo::guard_spec]
    set kind [dict get $params kind]
    if {[dict get $params width] < 410} {
        refuse guard width "is [um [dict get $params width]] um, under the 0.41 um that holds a contact with its enclosure"
    }
    # the cell is drawn from the origin, so only the size of the box counts
    lassign [dict get $params box] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    dict set params box [list 0 0 $width $height]
    if {$width < $rule(diff_space)} {
        refuse guard box "is [um $width] um wide, under the [um $rule(diff_space)] um tap spacing between the ring's sides"
    }
    set least [expr {2 * $rule(mcon_space) + $rule(mcon)}]
    if {$height < $least} {
        refuse guard box "is [um $height] um high, too low for a contact on the ring's sides ([um $least] um at least)"
    }
    if {[dict get $params cap] && ($width < 2000 || $height < 3000)} {
        refuse guard box "is [um $width] by [um $height] um, too small for the gate capacitor (2 by 3 um at least)"
    }
    if {[dict get $params net] eq ""} {
        dict set params net [expr {$kind eq "p" ? "VSS" : "VDD"}]
    }
    check_rail guard net $kind [dict get $params net] [expr {[dict get $params cap] ? "T" : ""}]
    return $params
}

proc arlo::guard_readable {params} {
    lassign [dict get $params box] x0 y0 x1 y1
    set name [format "guard_%s_%sx%s_w%s_%s" [dict get $params kind] \
        [tag [expr {$x1 - $x0}]] [tag [expr {$y1 - $y0}]] [tag [dict get $params width]] \
        [dict get $params net]]
    if {[dict get $params cap]} {append name _c}
    return $name
}

proc arlo::guard_ports {params} {
    if {[dict get $params cap]} {
        return [list T [dict get $params net]]
    }
    return [list [dict get $params net]]
}

# paint a ring into the open cell around an inner box in nm; returns the outer box
proc arlo::paint_ring {kind x0 y0 x1 y1 width net} {
    variable rule
    variable rings
    lappend rings $kind
    set tap [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set tapcut [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]
    set sides [list \
        [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
        [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]]
    if {$kind eq "n"} {
        set grow $rule(well_over_diff)
        rect nwell [expr {$ox0 - $grow}] [expr {$oy0 - $grow}] \
            [expr {$ox1 + $grow}] [expr {$oy1 + $grow}]
    }
    foreach side $sides {
        rect $tap {*}$side
        rect locali {*}$side
        rect metal1 {*}$side
    }

    # cuts along the middle of each side, the corners included on the horizontal sides
    set inset [expr {(($width - $rule(cut)) / 2) / 5 * 5}]
    set minset [expr {(($width - $rule(mcon)) / 2) / 5 * 5}]
    set horizontal [list [list $ox0 $oy0 $ox1] [list $ox0 $y1 $ox1]]
    foreach side $horizontal {
        lassign $side sx0 sy sx1
        set end [expr {$rule(tap_over_cut)}]
        cuts $tapcut [expr {$sx0 + $end}] [expr {$sy + $inset}] [expr {$sx1 - $end}] \
            [expr {$sy + $inset + $rule(cut)}] $rule(cut) $rule(cut_space)
        cuts viali [expr {$sx0 + $end}] [expr {$sy + $minset}] [expr {$sx1 - $end}] \
            [expr {$sy + $minset + $rule(mcon)}] $rule(mcon) $rule(mcon_space)
    }
    set vertical [list [list $ox0 $y0 $y1] [list $x1 $y0 $y1]]
    foreach side $vertical {
        lassign $side sx sy0 sy1
        set end [expr {$rule(cut_space)}]
        cuts $tapcut [expr {$sx + $inset}] [expr {$sy0 + $end}] \
            [expr {$sx + $inset + $rule(cut)}] [expr {$sy1 - $end}] $rule(cut) $rule(cut_space)
        set end [expr {$rule(mcon_space)}]
        cuts viali [expr {$sx + $minset}] [expr {$sy0 + $end}] \
            [expr {$sx + $minset + $rule(mcon)}] [expr {$sy1 - $end}] $rule(mcon) $rule(mcon_space)
    }
    pin $net metal1 $ox0 $oy0 $ox1 $y0
    return [list $ox0 $oy0 $ox1 $oy1]
}

proc arlo::guard {params} {
    generate guard $params
}

proc arlo::guard_draw {params} {
    lassign [dict get $params box] x0 y0 x1 y1
    set kind [dict get $params kind]
    set net [dict get $params net]
    paint_ring $kind $x0 $y0 $x1 $y1 [dict get $params width] $net

    # a MOS gate capacitor in the middle, its channel on the ring's net and its gate on T
    if {[dict get $params cap]} {
        variable rule
        set ux [expr {(($x0 + $x1) / 2 - 535) / 5 * 5}]
        set uy [expr {(($y0 + $y1) / 2 - 500) / 5 * 5}]
        set type [expr {$kind eq "p" ? "n" : "p"}]
        lassign [mirror_unit $type $ux $uy 1000 500 down 0] left right gx0 gx1
        foreach column [list $left $right] {
            rect metal1 [expr {$column - 30}] $y0 [expr {$column + 200}] [expr {$uy + 1000}]
        }
        set centre [expr {($gx0 + $gx1) / 2 / 5 * 5}]
        set pc0 [expr {$uy + 1300}]
        set pc1 [expr {$pc0 + $rule(cut)}]
        rect poly $gx0 [expr {$uy + 1000}] $gx1 [expr {$pc1 + $rule(poly_end_over_pc)}]
        rect polycont [expr {$centre - 85}] $pc0 [expr {$centre + 85}] $pc1
        rect locali [expr {$centre - 165}] [expr {$pc0 - 80}] [expr {$centre + 165}] [expr {$pc1 + 80}]
        rect viali [expr {$centre - 85}] $pc0 [expr {$centre + 85}] $pc1
        rect metal1 [expr {$centre - 165}] [expr {$pc0 - 80}] [expr {$centre + 165}] [expr {$pc1 + 80}]
        pin T metal1 [expr {$centre - 165}] [expr {$pc0 - 80}] [expr {$centre + 165}] [expr {$pc1 + 80}]
    }
}
