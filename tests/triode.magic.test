package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases triode]
lappend auto_path [file join $root generators]
package require arlo
source [file join $here cells.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp arlo-triode-[pid]]
file delete -force $work
file mkdir $work
set arlo::builddir [file join $work build]

set nfet {device nfet_01v8_lvt w 0.42 l 0.35}
set pfet {device pfet_01v8_lvt w 0.42 l 0.35}

# counts

test count-1 {16 units in series are accepted and 17 refused} -body {
    list [accepted triode [dict replace $nfet series 16]] [refused triode [dict replace $nfet series 17]]
} -result {accepted {refused series}}

test count-2 {16 strings in parallel are accepted and 17 refused} -body {
    list [accepted triode [dict replace $pfet parallel 16]] [refused triode [dict replace $pfet parallel 17]]
} -result {accepted {refused parallel}}

test count-3 {no units in series or in parallel is refused} -body {
    list [refused triode [dict replace $nfet series 0]] [refused triode [dict replace $nfet parallel 0]] \
        [accepted triode [dict replace $nfet series 1 parallel 1]]
} -result {{refused series} {refused parallel} accepted}

# sizes

test size-1 {L of 0.35 um is accepted and 0.345 um refused} -body {
    list [accepted triode $nfet] [refused triode [dict replace $nfet l 0.345]]
} -result {accepted {refused l}}

test size-2 {unit W of 0.42 um is accepted and 0.415 um refused} -body {
    list [accepted triode [dict replace $pfet w 0.42]] [refused triode [dict replace $pfet w 0.415]]
} -result {accepted {refused w}}

test size-3 {L of 20 um is accepted and 20.005 um refused, because the lvt models end at 20.2 um} -body {
    list [accepted triode [dict replace $nfet l 20]] [refused triode [dict replace $nfet l 20.005]]
} -result {accepted {refused l}}

test size-4 {W of 100 um is accepted and 100.005 um refused} -body {
    list [accepted triode [dict replace $nfet w 100]] [refused triode [dict replace $nfet w 100.005]]
} -result {accepted {refused w}}

test size-5 {a length off the 5 nm grid is refused} -body {
    refused triode [dict replace $nfet l 8.002]
} -result {refused l}

# devices

test model-1 {both lvt devices are accepted, the kit prefix too} -body {
    list [accepted triode [dict replace $nfet device sky130_fd_pr__nfet_01v8_lvt]] [accepted triode $pfet]
} -result {accepted accepted}

test model-2 {a passive, a standard-threshold nfet and a device of another kit are refused} -body {
    list [refused triode [dict replace $nfet device res_xhigh_po]] [refused triode [dict replace $nfet device nfet_01v8]] \
        [refused triode [dict replace $nfet device nokit__nfet_01v8_lvt]]
} -result {{refused device} {refused device} {refused device}}

# rails

test rail-1 {an nfet body off VSS is refused} -body {
    list [refused triode [dict replace $nfet bulk VDD]] [accepted triode [dict replace $nfet bulk VSS]]
} -result {{refused bulk} accepted}

test rail-2 {a pfet body on VSS is refused and one on VR accepted} -body {
    list [refused triode [dict replace $pfet bulk VSS]] [accepted triode [dict replace $pfet bulk VR]]
} -result {{refused bulk} accepted}

test rail-3 {a pfet body named like an end or the gate is refused} -body {
    list [refused triode [dict replace $pfet bulk A]] [refused triode [dict replace $pfet bulk B]] \
        [refused triode [dict replace $pfet bulk G]]
} -result {{refused bulk} {refused bulk} {refused bulk}}

# keys and garbled values

test key-1 {a list that is not a dict is refused} -body {
    refused triode {device nfet_01v8_lvt w 1 l}
} -result {refused (dict)}

test key-2 {a key given twice is refused} -body {
    list [refused triode {device nfet_01v8_lvt w 1 l 8 series 2 series 3}] \
        [refused triode {device nfet_01v8_lvt w 1 w 1 l 8}]
} -result {{refused series} {refused w}}

test key-3 {an unknown key and each missing required key are refused} -body {
    list [refused triode [dict replace $nfet units 2]] [refused triode [dict remove $nfet device]] \
        [refused triode [dict remove $nfet w]] [refused triode [dict remove $nfet l]]
} -result {{refused units} {refused device} {refused w} {refused l}}

test key-4 {garbled counts, flags and lengths are refused} -body {
    list [refused triode [dict replace $nfet series 2x]] [refused triode [dict replace $nfet parallel -1]] \
        [refused triode [dict replace $nfet dummies maybe]] [refused triode [dict replace $nfet w abc]] \
        [refused triode [dict replace $nfet bulk 2VSS]]
} -result {{refused series} {refused parallel} {refused dummies} {refused w} {refused bulk}}

# names

proc name_of {params} {
    lindex [arlo::identify triode $params] 0
}

test name-1 {series and parallel swapped give another cell, defaults spelled out the same} -body {
    set a [name_of {device nfet_01v8_lvt w 1 l 8 series 4}]
    set b [name_of {device nfet_01v8_lvt w 1 l 8 parallel 4}]
    set c [name_of {l 8.0 w 1 device sky130_fd_pr__nfet_01v8_lvt series 4 parallel 1 dummies 0 bulk VSS}]
    list [expr {$a ne $b}] [expr {$a eq $c}] [string range $a 0 end-7] [string range $b 0 end-7]
} -result {1 1 triode_n_w1l8_s4p1 triode_n_w1l8_s1p4}

# netlist

test netlist-1 {strings of units have inner nets of their own that no port can be named} -body {
    lassign [arlo::triode_netlist [arlo::triode_defaults {device pfet_01v8_lvt w 1 l 4 series 3 parallel 2}]] \
        ports devices
    set inner {}
    foreach device $devices {
        foreach net [lindex $device 4] {
            if {$net ni $ports} {lappend inner $net}
        }
    }
    set inner [lsort -unique $inner]
    list $ports [llength $devices] $inner [lsearch -all -regexp $inner {^[A-Za-z]}]
} -result {{A B G VDD} 6 {1_1 1_2 2_1 2_2} {}}

test netlist-2 {single-unit strings are copies of one device, and dummies sit on the ends} -body {
    lassign [arlo::triode_netlist [arlo::triode_defaults {device nfet_01v8_lvt w 0.42 l 8 parallel 4 dummies 1}]] \
        ports devices
    set devices
} -result {{nfet_01v8_lvt 420 8000 1 {A G B VSS} 4} {nfet_01v8_lvt 420 8000 1 {A VSS A VSS} 4} {nfet_01v8_lvt 420 8000 1 {B VSS B VSS} 4}}

# extraction

# load a written cell, extract it, and write a netlist of its devices
proc extract_cell {name} {
    set directory [file join $::work ext]
    file mkdir $directory
    load [file join $arlo::builddir mag $name]
    extract path $directory
    extract all
    ext2spice lvs
    ext2spice subcircuit top on
    ext2spice -p $directory -o [file join $directory $name.spice]
    return [file join $directory $name.spice]
}

# device lines of an extracted netlist as {drain gate source body w l}, inner nets as 'inner'
proc devices_of {path ports} {
    set channel [open $path]
    set devices {}
    foreach line [split [read $channel] \n] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) \S+ .* w=(\S+) l=(\S+)} $line -> d g s b w l]} continue
        set pins {}
        foreach net [list $d $g $s $b] {
            lappend pins [expr {$net in $ports ? $net : "inner"}]
        }
        lappend devices [list {*}$pins $w $l]
    }
    close $channel
    return $devices
}

# two strings of three units and end dummies: every unit joins its neighbours through the
# diffusion between gates, so the extraction holds 2 x 3 units and 2 x 2 dummies
test extracted-1 {a string of three with dummies extracts as units with inner nets} -body {
    clean
    set name [arlo::triode {device nfet_01v8_lvt w 0.42 l 0.35 series 3 parallel 2 dummies 1}]
    set counts {}
    foreach device [devices_of [extract_cell $name] {A B G VSS}] {
        lassign $device d g s b w l
        dict incr counts "$g [lsort [list $d $s]] $b w=$w l=$l"
    }
    lsort -stride 2 $counts
} -result {{G A inner VSS w=0.42 l=0.35} 2 {G B inner VSS w=0.42 l=0.35} 2 {G inner inner VSS w=0.42 l=0.35} 2 {VSS A A VSS w=0.42 l=0.35} 2 {VSS B B VSS w=0.42 l=0.35} 2}

# resistance against the units' own

# run a deck in its own folder with one thread; returns {failed figures output}
proc spice {folder text} {
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [list $failed $figures $output]
}

proc kit {} {
    return ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
}

# the bench deck after its title line, at tt, 27 C and 1.2 V, on the given cell netlists
proc run_bench {name netlists} {
    set channel [open [file join $::root cells benches triode_value.sp]]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    set deck [list "* triode bench, test $name" [kit] ".temp 27" ".param vdd=1.2"]
    foreach netlist $netlists {
        lappend deck ".include $netlist"
    }
    spice [file join $::work bench $name] [join [concat $deck $body] \n]
}

# one bare kit device of each unit size at one temperature, 10 mV across, gate at 1.2 V
proc run_units {temp} {
    set deck [list "* triode units at $temp C" [kit] ".temp $temp" \
        "Vg g 0 1.2" "Vp p 0 1.2" \
        "Vn1 n1 0 10m" "Xn1 n1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=8" \
        "Vn042 n042 0 10m" "Xn042 n042 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8" \
        "Vp1 p p1 10m" "Xp1 p 0 p1 p sky130_fd_pr__pfet_01v8_lvt w=1 l=4" \
        ".control" "op" \
        "let unit_n1_ohm = -v(n1) / i(vn1)" \
        "let unit_n042_ohm = -v(n042) / i(vn042)" \
        "let unit_p1_ohm = -(v(p) - v(p1)) / i(vp1)" \
        "print unit_n1_ohm unit_n042_ohm unit_p1_ohm" ".endc" ".end"]
    spice [file join $::work units $temp] [join $deck \n]
}

# a figure of a run, or an error when the run failed or did not print it
proc figure {run name} {
    lassign $run failed figures output
    if {$failed || ![dict exists $figures $name]} {
        error "no $name"
    }
    return [dict get $figures $name]
}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# the gallery triodes, drawn and extracted here
set gallery {
    {device nfet_01v8_lvt w 1 l 8}
    {device nfet_01v8_lvt w 0.42 l 8 series 4}
    {device nfet_01v8_lvt w 0.42 l 8 parallel 4}
    {device pfet_01v8_lvt w 1 l 4 series 2 parallel 2 dummies 1}
}
clean
set netlists {}
foreach params $gallery {
    lappend netlists [extract_cell [arlo::triode $params]]
}
set bench [run_bench extracted $netlists]
foreach temp {-25 27 100} {
    set units($temp) [run_units $temp]
}

# hand figures: a string of s units in p strings is s / p units, and the box slope of an
# array is that of its unit, from three runs of their own at -25, 27 and 100 C
proc unit_r_kohm {unit} {
    expr {[figure $::units(27) unit_${unit}_ohm] / 1000.0}
}

proc unit_tc_ppm {unit} {
    set cold [figure $::units(-25) unit_${unit}_ohm]
    set room [figure $::units(27) unit_${unit}_ohm]
    set hot [figure $::units(100) unit_${unit}_ohm]
    expr {($hot - $cold) / ($room * 125) * 1e6}
}

test value-1 {four W 0.42 units in series read four units' resistance within 3 %} -body {
    within [figure $bench triode_r_n042s4_kohm] [expr {4 * [unit_r_kohm n042]}] 0.03
} -result 1

test value-2 {four W 0.42 units in parallel read a quarter of a unit within 3 %} -body {
    within [figure $bench triode_r_n042p4_kohm] [expr {[unit_r_kohm n042] / 4}] 0.03
} -result 1

test value-3 {one W 1 L 8 unit and two pfet strings of two read one unit each within 3 %} -body {
    list [within [figure $bench triode_r_n1l8_kohm] [unit_r_kohm n1] 0.03] \
        [within [figure $bench triode_r_p1l4s2p2_kohm] [unit_r_kohm p1] 0.03]
} -result {1 1}

test value-4 {the series string reads 16 times the parallel one, within 3 %} -body {
    within [expr {[figure $bench triode_r_n042s4_kohm] / [figure $bench triode_r_n042p4_kohm]}] 16 0.03
} -result 1

test value-5 {each box slope of the bench is its unit's from three separate runs, within 3 %} -body {
    list [within [figure $bench triode_tc_n1l8_ppm] [unit_tc_ppm n1] 0.03] \
        [within [figure $bench triode_tc_n042s4_ppm] [unit_tc_ppm n042] 0.03] \
        [within [figure $bench triode_tc_n042p4_ppm] [unit_tc_ppm n042] 0.03] \
        [within [figure $bench triode_tc_p1l4s2p2_ppm] [unit_tc_ppm p1] 0.03]
} -result {1 1 1 1}

# broken inputs

test bench-1 {a netlist without one cell gives no figures, and ngspice names the cell} -body {
    set run [run_bench missing [lrange $netlists 1 end]]
    list [catch {figure $run triode_r_n1l8_kohm}] [catch {figure $run triode_r_n042s4_kohm}] \
        [string match "*unknown subckt*triode_n_w1l8_s1p1_a55555*" [lindex $run 2]]
} -result {1 1 1}

test bench-2 {a garbled device line gives no figures} -body {
    set run [run_bench garbled [list [file join $cases garbled.spice] {*}[lrange $netlists 1 end]]]
    list [catch {figure $run triode_r_n1l8_kohm}] [catch {figure $run triode_tc_p1l4s2p2_ppm}]
} -result {1 1}

test bench-3 {a netlist file that does not exist gives no figures, and ngspice names it} -body {
    set run [run_bench absent [list [file join $cases no_such_file.spice] {*}[lrange $netlists 1 end]]]
    list [catch {figure $run triode_r_n042s4_kohm}] \
        [string match "*Could not find include file*no_such_file.spice*" [lindex $run 2]]
} -result {1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed ? 1 : 0}]
