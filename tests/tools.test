package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases tools]
set work [file join [tcltest::temporaryDirectory] arlo-tools-[pid]]
file delete -force $work
file mkdir $work

# run a command in a fresh folder; returns its exit status and the names it left in build/mag,
# and keeps its output in last_output
proc build_in {name command} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    set built [lsort [glob -nocomplain -tails -directory [file join $folder build mag] *.mag]]
    set ::last_output $output
    return [list $status $built]
}

proc layouts {name list} {
    global root env
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env(ARLO_CELLS) $list
    build_in $name [list magic -dnull -noconsole -rcfile $rcfile [file join $root tools build_layouts.tcl] << ""]
}

proc views {name list} {
    global root work
    set status [catch {exec tclsh [file join $root tools build_views.tcl] [file join $work $name xschem] $list 2>@1}]
    set written [lsort [glob -nocomplain -tails -directory [file join $work $name xschem] *.sch]]
    return [list $status $written]
}

test layouts-1 {a list of one cell builds that cell} {
    layouts good [file join $cases one_cell.tcl]
} {0 device_n_w1l0p5_f1.mag}

test layouts-2 {a refused cell fails the whole build, naming the parameter} {
    list [lindex [layouts short [file join $cases short_gate.tcl]] 0] \
        [string match "*parameter 'l' is 0.3 um*" $::last_output]
} {1 1}

test layouts-3 {an unknown generator fails} {
    layouts unknown [file join $cases unknown_generator.tcl]
} {1 {}}

test layouts-4 {an empty list fails} {
    layouts empty [file join $cases no_cells.tcl]
} {1 {}}

test layouts-5 {a garbled list fails} {
    layouts garbled [file join $cases garbled.tcl]
} {1 {}}

test layouts-6 {a list file that does not exist fails} {
    layouts absent [file join $cases no_such_list.tcl]
} {1 {}}

test views-1 {the view writer writes the listed cell} {
    views views_good [file join $cases one_cell.tcl]
} {0 device_n_w1l0p5_f1.sch}

test views-2 {the view writer fails on a refused cell} {
    lindex [views views_short [file join $cases short_gate.tcl]] 0
} 1

test views-3 {the view writer fails on an empty or garbled list} {
    list [lindex [views views_empty [file join $cases no_cells.tcl]] 0] \
        [lindex [views views_garbled [file join $cases garbled.tcl]] 0]
} {1 1}

test netlist-1 {netlisting a folder without schematics fails} {
    file mkdir [file join $work nothing]
    list [catch {exec [file join $root tools netlist.sh] [file join $work nothing] [file join $work nothing_out] 2>@1} output] \
        [string match "*netlist: no schematic in*" $output]
} {1 1}

test netlist-2 {a schematic that xschem cannot netlist as the named cell fails} {
    file mkdir [file join $work broken]
    set channel [open [file join $work broken device_n_w1l0p5_f1.sch] w]
    puts $channel "this is not an xschem file"
    close $channel
    list [catch {exec [file join $root tools netlist.sh] [file join $work broken] [file join $work broken_out] 2>@1} output] \
        [string match "*netlist: xschem wrote no subcircuit for device_n_w1l0p5_f1*" $output]
} {1 1}

file delete -force $work
cleanupTests
