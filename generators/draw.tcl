# painting in integer nanometres; Magic's internal unit is 5 nm in sky130A

namespace eval arlo {
    # design rules used by the generators, in nm
    variable rule
    array set rule {
        cut 170 cut_space 170 cut_to_gate 55 diff_over_cut 60
        li_over_cut 80 li_width 170 li_space 170
        mcon 170 mcon_space 190 m1_over_mcon 30 m1_end_over_mcon 60
        m1_width 140 m1_space 140 via1 260 via1_space 60 m2_width 140 m2_space 140
        poly_space 210 poly_over_gate 130 poly_to_diff 75 poly_over_pc 50 poly_end_over_pc 80
        pc_to_diff 190 pc_to_pdiff 235 diff_space 270 tap_over_cut 120
        well_over_diff 180 well_space 1270 ndiff_to_well 340
    }
}

proc arlo::magic_units {nm} {
    if {$nm % 5 != 0} {
        error "arlo: $nm nm is off the 5 nm grid"
    }
    return [expr {$nm / 5}]
}

proc arlo::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    if {$x0 == $x1 || $y0 == $y1} {
        error "arlo: empty $layer rectangle at $x0 $y0"
    }
    box values [magic_units $x0] [magic_units $y0] [magic_units $x1] [magic_units $y1]
    paint $layer
}

# offsets of n cuts of a size and space, centred in a span of length; at least one must fit
proc arlo::cut_offsets {length size space} {
    set count [expr {($length - $size) / ($size + $space) + 1}]
    if {$length < $size} {
        error "arlo: no room for a $size nm cut in $length nm"
    }
    set used [expr {$count * $size + ($count - 1) * $space}]
    set start [expr {(($length - $used) / 2) / 5 * 5}]
    set offsets {}
    for {set i 0} {$i < $count} {incr i} {
        lappend offsets [expr {$start + $i * ($size + $space)}]
    }
    return $offsets
}

# fill a region with square cuts of one contact type
proc arlo::cuts {layer x0 y0 x1 y1 size space} {
    foreach dx [cut_offsets [expr {$x1 - $x0}] $size $space] {
        foreach dy [cut_offsets [expr {$y1 - $y0}] $size $space] {
            rect $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                [expr {$x0 + $dx + $size}] [expr {$y0 + $dy + $size}]
        }
    }
}

# li strip over a column of licon cuts, mcon cuts on it and a metal1 strip over them
proc arlo::contact_column {cut x0 y0 y1} {
    variable rule
    set x1 [expr {$x0 + $rule(cut)}]
    cuts $cut $x0 $y0 $x1 $y1 $rule(cut) $rule(cut_space)
    set ly0 [expr {$y0 - $rule(li_over_cut)}]
    set ly1 [expr {$y1 + $rule(li_over_cut)}]
    rect locali $x0 $ly0 $x1 $ly1
    cuts viali $x0 $y0 $x1 $y1 $rule(mcon) $rule(mcon_space)
}

# metal1 to metal2 via centred on a point, with both metals widened to enclose it sideways
proc arlo::via1_at {x y} {
    variable rule
    set half [expr {$rule(via1) / 2 / 5 * 5}]
    set x0 [expr {$x - $half}]
    set y0 [expr {$y - $half}]
    set x1 [expr {$x0 + $rule(via1)}]
    set y1 [expr {$y0 + $rule(via1)}]
    rect metal1 [expr {$x0 - 30}] $y0 [expr {$x1 + 30}] $y1
    rect metal2 [expr {$x0 - 30}] $y0 [expr {$x1 + 30}] $y1
    rect via1 $x0 $y0 $x1 $y1
}

# a port label; its index is the port's place in the symbol's order
# a gate column over a row of diffusion from y0 to y1: a driven gate runs up to the strap at
# bar0 and overhangs below, a dummy gate runs down to a poly contact between dummy_pc0 and
# 300 nm under the row; returns the dummy contact's x span, or nothing for a driven gate
proc arlo::gate_column {gx0 gx1 role y0 y1 bar0} {
    variable rule
    if {$role eq "G"} {
        rect poly $gx0 [expr {$y0 - $rule(poly_over_gate)}] $gx1 $y0
        rect poly $gx0 $y1 $gx1 $bar0
        return {}
    }
    set pc1 [expr {$y0 - 300}]
    set pc0 [expr {$pc1 - $rule(cut)}]
    set centre [expr {($gx0 + $gx1) / 2 / 5 * 5}]
    set px0 [expr {$centre - 85}]
    set px1 [expr {$px0 + $rule(cut)}]
    rect poly $gx0 $y1 $gx1 [expr {$y1 + $rule(poly_over_gate)}]
    rect poly $gx0 [expr {$pc0 - $rule(poly_end_over_pc)}] $gx1 $y0
    rect polycont $px0 $pc0 $px1 $pc1
    return [list $px0 $px1]
}

# the poly strap from the first driven gate to a contacted pad right of the diffusion, and pin G
proc arlo::gate_pad {first_gate right bar0 bar1} {
    variable rule
    set pad0 [expr {$right + $rule(pc_to_pdiff)}]
    set pad1 [expr {$pad0 + $rule(cut)}]
    rect poly $first_gate $bar0 [expr {$pad1 + $rule(poly_end_over_pc)}] $bar1
    rect polycont $pad0 [expr {$bar0 + 80}] $pad1 [expr {$bar0 + 80 + $rule(cut)}]
    rect locali [expr {$pad0 - 80}] $bar0 [expr {$pad1 + 80}] $bar1
    rect viali $pad0 [expr {$bar0 + 80}] $pad1 [expr {$bar0 + 80 + $rule(mcon)}]
    rect metal1 [expr {$pad0 - 80}] $bar0 [expr {$pad1 + 80}] $bar1
    pin G metal1 [expr {$pad0 - 80}] $bar0 [expr {$pad1 + 80}] $bar1
    return [list $pad0 $pad1]
}

proc arlo::pin {name layer x0 y0 x1 y1} {
    variable ports
    variable pinned
    set index [lsearch -exact $ports $name]
    if {$index < 0 || $name in $pinned} {
        error "arlo: pin $name is not a port of the cell ([join $ports {, }]) or is drawn twice"
    }
    lappend pinned $name
    box values [magic_units $x0] [magic_units $y0] [magic_units $x1] [magic_units $y1]
    label $name FreeSans 0.1um 0 0 0 c $layer
    select area label
    port make [expr {$index + 1}]
    select clear
}

# half the spacing that a neighbour's layers need, kept clear around each cell: half the
# n-well spacing around a well, half the diff/tap spacing around a p-tap ring
namespace eval arlo {
    variable margin {n 635 p 135}
}

# a draw procedure asks for a wider margin around its cell than its rings need, in nm
proc arlo::keep_clear {nm} {
    variable clearance
    set clearance [expr {max($clearance, $nm)}]
}

# loaded cell, units, snap and box of the caller, so that a block script can call a generator
proc arlo::save_state {} {
    set units [lindex [units] 0]
    set snap [snap]
    units internal
    set box [expr {[box exists] ? [box values] : ""}]
    return [list window [cellname list window] units $units snap $snap box $box]
}

proc arlo::restore_state {state} {
    load [dict get $state window] -silent
    units internal
    if {[llength [dict get $state box]] == 4} {
        box values {*}[dict get $state box]
    }
    units [dict get $state units]
    snap [dict get $state snap]
}

# draw one cell with the generator's draw procedure, leaving the caller's state as it was
proc arlo::generate {generator params} {
    lassign [identify $generator $params] name params
    set state [save_state]
    set failed [catch {
        if {[forget_cell $name]} {
            begin_cell $name [${generator}_ports $params]
            ${generator}_draw $params
            end_cell $name
        } else {
            # a cell placed in another cell in memory cannot be deleted; being of the
            # same name, it is the same cell, so it is only written again
            load $name -silent
            save_cell $name
        }
    } message options]
    if {$failed} {
        catch {discard_cell $name}
    }
    restore_state $state
    if {$failed} {
        return -options $options $message
    }
    return $name
}

# start an empty cell; the old file goes first, because loading a .mag paints over it
proc arlo::begin_cell {name ports} {
    variable builddir
    variable rings {}
    variable clearance 0
    variable pinned {}
    set ::arlo::ports $ports
    file mkdir [file join $builddir mag]
    set path [file join $builddir mag $name.mag]
    file delete -force $path
    cellname create $name
    load $name -silent
    units internal
    snap internal
    return $path
}

# delete a cell of this name from an earlier call, which Magic allows only while another
# cell is loaded and no cell in memory uses it; true when it is gone
proc arlo::forget_cell {name} {
    if {$name in [cellname list allcells]} {
        load arlo_empty -silent
        cellname delete $name -noprompt
    }
    return [expr {$name ni [cellname list allcells]}]
}

proc arlo::discard_cell {name} {
    variable builddir
    load arlo_empty -silent
    if {$name in [cellname list allcells]} {
        cellname delete $name -noprompt
    }
    file delete -force [file join $builddir mag $name.mag]
}

# move the drawing so that its abutment box, the paint and the margin of its widest ring,
# starts at the origin, then save it
proc arlo::end_cell {name} {
    variable builddir
    variable rings
    variable margin
    variable clearance
    set space [dict get $margin p]
    if {"n" in $rings} {
        set space [dict get $margin n]
    }
    set space [magic_units [expr {max($space, $clearance)}]]
    select top cell
    lassign [box values] x0 y0 x1 y1
    box values [expr {$x0 - 1}] [expr {$y0 - 1}] [expr {$x1 + 1}] [expr {$y1 + 1}]
    select area
    if {$space - $x0} {move e [expr {$space - $x0}]}
    if {$space - $y0} {move n [expr {$space - $y0}]}
    select clear
    property FIXED_BBOX [list 0 0 [expr {$x1 - $x0 + 2 * $space}] [expr {$y1 - $y0 + 2 * $space}]]
    save_cell $name
}

proc arlo::save_cell {name} {
    variable builddir
    file mkdir [file join $builddir mag]
    set path [file join $builddir mag $name.mag]
    # a save under a path renames the cell after the path, so the cell is
    # saved under its own name from inside its folder
    set here [pwd]
    cd [file dirname $path]
    set failed [catch {save $name} message]
    cd $here
    if {$failed} {
        error "arlo: Magic could not save $name: $message"
    }
    cellname filepath $name [file normalize [file dirname $path]]
    if {![file exists $path]} {
        error "arlo: Magic did not write $path"
    }
    return $path
}
