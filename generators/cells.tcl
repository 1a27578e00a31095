# cell lists: files that set 'cells' to entries of {generator params use}

# every entry of the lists once, as {generator params use name}; one name given to two
# different parameter dicts is an error, and the same cell listed twice is kept once, with
# the use 'block' where either listing says so (a gallery cell that a block uses too)
proc arlo::read_cell_lists {files} {
    set entries {}
    set seen [dict create]
    foreach file $files {
        set cells {}
        if {[catch {source $file} message]} {
            error "cannot read the cell list $file: $message"
        }
        foreach entry $cells {
            lassign $entry generator params use
            lassign [identify $generator $params] name normal
            if {[dict exists $seen $name]} {
                if {[dict get $seen $name] ne $normal} {
                    error "cell $name is listed twice with different parameters: {[dict get $seen $name]} and {$normal}"
                }
                if {$use eq "block"} {
                    set index [lsearch -exact -index 3 $entries $name]
                    lset entries $index 2 block
                }
                continue
            }
            dict set seen $name $normal
            lappend entries [list $generator $params $use $name]
        }
    }
    if {![llength $entries]} {
        error "no cell in [join $files {, }]"
    }
    return $entries
}
