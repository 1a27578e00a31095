package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases tools]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] arlo-tools-[pid]]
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
    set status [catch {exec tclsh [file join $root tools build_views.tcl] [file join $work $name xschem] $list 2>@1} output]
    set ::last_output $output
    set written [lsort [glob -nocomplain -tails -directory [file join $work $name xschem] *.sch]]
    return [list $status $written]
}

test layouts-1 {a list of one cell builds that cell} {
    layouts good [file join $cases one_cell.tcl]
} {0 device_n_w1l0p5_f1_027eb0.mag}

test layouts-2 {a refused cell fails the whole build, naming the parameter} {
    list [lindex [layouts short [file join $cases short_gate.tcl]] 0] \
        [string match "*parameter 'l' is 0.3 um*" $::last_output]
} {1 1}

test layouts-3 {an unknown generator fails, naming it} {
    list {*}[layouts unknown [file join $cases unknown_generator.tcl]] \
        [string match "*unknown generator 'bandgap'*" $::last_output]
} {1 {} 1}

test layouts-4 {an empty list fails} {
    list {*}[layouts empty [file join $cases no_cells.tcl]] [string match "*no cell in *no_cells.tcl*" $::last_output]
} {1 {} 1}

test layouts-5 {a garbled list fails} {
    list {*}[layouts garbled [file join $cases garbled.tcl]] \
        [string match "*cannot read the cell list *garbled.tcl: missing close-brace*" $::last_output]
} {1 {} 1}

test layouts-6 {a list file that does not exist fails} {
    list {*}[layouts absent [file join $cases no_such_list.tcl]] \
        [string match "*cannot read the cell list *no_such_list.tcl*no such file*" $::last_output]
} {1 {} 1}

test layouts-7 {two different cells under one name fail the build, naming the cell} {
    list {*}[layouts same_name [file join $cases same_name.tcl]] \
        [string match "*cell mirror_n_w1l1_u2_r1x1_saxbxc_000000 is listed twice with different parameters*" $::last_output]
} {1 {} 1}

test layouts-8 {one cell listed twice is built once} {
    list {*}[layouts twice [file join $cases listed_twice.tcl]] [regexp -all {(?n)^built } $::last_output]
} {0 device_n_w1l0p5_f1_027eb0.mag 1}

test views-1 {the view writer writes the listed cell} {
    views views_good [file join $cases one_cell.tcl]
} {0 device_n_w1l0p5_f1_027eb0.sch}

test views-2 {the view writer fails on a refused cell, naming the parameter} {
    list {*}[views views_short [file join $cases short_gate.tcl]] \
        [string match "*parameter 'l' is 0.3 um*" $::last_output]
} {1 {} 1}

test views-3 {the view writer fails on an empty or garbled list} {
    list {*}[views views_empty [file join $cases no_cells.tcl]] \
        [string match "*no cell in *no_cells.tcl*" $::last_output] \
        {*}[views views_garbled [file join $cases garbled.tcl]] \
        [string match "*cannot read the cell list *garbled.tcl: missing close-brace*" $::last_output]
} {1 {} 1 1 {} 1}

test views-4 {the view writer fails on two different cells under one name} {
    list {*}[views views_same [file join $cases same_name.tcl]] \
        [string match "*cell mirror_n_w1l1_u2_r1x1_saxbxc_000000 is listed twice with different parameters*" $::last_output]
} {1 {} 1}

test views-5 {the view writer fails on an unknown generator, naming it} {
    list {*}[views views_unknown [file join $cases unknown_generator.tcl]] \
        [string match "*unknown generator 'bandgap'*" $::last_output]
} {1 {} 1}

test views-6 {the committed views hold a cell that a block uses, in either order of its two listings} {
    set written {}
    foreach {name list} [list block_second [file join $cases gallery_then_block.tcl] \
                             block_first [file join $cases listed_twice.tcl]] {
        set status [catch {exec tclsh [file join $root tools build_views.tcl] -committed \
            [file join $work $name xschem] $list 2>@1} output]
        lappend written $status [lsort [glob -nocomplain -tails -directory [file join $work $name xschem] *.sch]]
    }
    set written
} {0 device_n_w1l0p5_f1_027eb0.sch 0 device_n_w1l0p5_f1_027eb0.sch}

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

# set-up and netlisting without a home folder

test netlist-3 {netlisting with HOME unset keeps xschem's folder under build} {
    set folder [file join $work nohome]
    file mkdir $folder
    set here [pwd]
    cd $folder
    exec tclsh [file join $root tools build_views.tcl] xschem [file join $cases one_cell.tcl]
    set status [catch {exec env -u HOME [file join $root tools netlist.sh] xschem netlist 2>@1} output]
    cd $here
    list $status [file isdirectory [file join $folder build xschem-home .xschem]] \
        [llength [glob -nocomplain -directory [file join $folder netlist] *.spice]]
} {0 1 1}

test netlist-4 {netlisting with an empty HOME writes nothing into HOME} {
    set folder [file join $work emptyhome]
    set home [file join $work emptyhome_home]
    file mkdir $folder $home
    set here [pwd]
    cd $folder
    exec tclsh [file join $root tools build_views.tcl] xschem [file join $cases one_cell.tcl]
    set status [catch {exec env HOME=$home [file join $root tools netlist.sh] xschem netlist 2>@1} output]
    cd $here
    set left [glob -nocomplain -tails -directory $home -types hidden *]
    list $status [lsearch -all -inline -not -regexp $left {^\.\.?$}] \
        [llength [glob -nocomplain -directory $home *]]
} {0 {} 0}

# a PATH of links to every command that set-up uses, less those named, and an apt-get that installs nothing
proc stub_path {name without} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    foreach command {bash sh env id mkdir cat grep dirname tclsh magic netgen signoff xschem ngspice klayout make patch} {
        if {$command in $without} continue
        set target [auto_execok $command]
        if {$target eq ""} {error "stub_path: $command is not installed here"}
        file link -symbolic [file join $folder $command] [lindex $target 0]
    }
    set channel [open [file join $folder apt-get] w]
    puts $channel "#!/bin/sh\nexit 0"
    close $channel
    file attributes [file join $folder apt-get] -permissions 0755
    return $folder
}

test setup-1 {set-up passes with HOME unset} {
    set status [catch {exec env -u HOME [file join $root .ci setup] 2>@1} output]
    list $status [string match "*setup: tools present*" $output]
} {0 1}

test setup-2 {set-up fails, naming each command that apt-get left missing} {
    set path [stub_path noinstall {xschem klayout}]
    set status [catch {exec env PATH=$path [file join $root .ci setup] 2>@1} output]
    list $status [string match "*setup: still missing after apt-get: xschem klayout*" $output] \
        [string match "*tools present*" $output]
} {1 1 0}

file delete -force $work
cleanupTests
