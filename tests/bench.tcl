# runs a library bench deck in ngspice for the bench tests, on netlists that the test chooses

source [file join [file dirname [file dirname [file normalize [info script]]]] cells benches mismatch.tcl]

# the deck after its title line, run at tt, 27 C and 1.2 V on the given cell netlists, in a
# folder of its own; returns {failed figures output}, figures being every 'name = number'
# line whose name starts with the prefix (any name with an empty prefix)
proc run_bench {deck name prefix netlists} {
    global work
    set folder [file join $work $name]
    set channel [open $deck]
    set body {}
    set inside 0
    # the deck's own copies of cells are dropped, as signoff drops them, so that only the
    # netlists given are simulated
    foreach line [lrange [split [read $channel] \n] 1 end] {
        if {[regexp -nocase {^\.subckt\s} $line]} {set inside 1}
        if {!$inside} {lappend body $line}
        if {[regexp -nocase {^\.ends} $line]} {set inside 0}
    }
    close $channel

    set lines [list "* [file tail $deck], test $name" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" ".param vdd=1.2"]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lassign [mismatch::ngspice $folder [join [concat $lines $body] \n]\n 1] failed output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp "^(${prefix}\\w+) = (\\S+)$" [string trim $line] -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [list $failed $figures $output]
}

# a figure of a run, or an error when the run failed or did not print it
proc figure {run name} {
    lassign $run failed figures output
    if {$failed || ![dict exists $figures $name]} {
        error "no $name"
    }
    return [dict get $figures $name]
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

# schematic netlists of the gallery, as the main job writes them, under the test's folder
proc gallery_netlists {} {
    global root work
    set here [pwd]
    cd $work
    exec tclsh [file join $root tools build_views.tcl] xschem [file join $root cells library.tcl]
    exec [file join $root tools netlist.sh] xschem netlist 2>@1
    cd $here
    return [file join $work netlist]
}
