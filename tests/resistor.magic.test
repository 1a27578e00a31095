package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases resistor]
lappend auto_path [file join $root generators]
package require arlo
source [file join $here cells.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp arlo-resistor-[pid]]
file delete -force $work
file mkdir $work
set arlo::builddir [file join $work build]

set ptdc {w 1.41 length 20}

# widths

test width-1 {every width of the kit is accepted} -body {
    lmap w {0.35 0.69 1.41 2.85 5.73} {accepted resistor [dict replace $ptdc w $w]}
} -result {accepted accepted accepted accepted accepted}

test width-2 {widths 5 nm either side of a kit width are refused} -body {
    lmap w {0.345 0.355 1.405 1.415 5.725 5.735} {refused resistor [dict replace $ptdc w $w]}
} -result {{refused w} {refused w} {refused w} {refused w} {refused w} {refused w}}

test width-3 {a width between two kit widths is refused} -body {
    list [refused resistor [dict replace $ptdc w 1]] [refused resistor [dict replace $ptdc w 6]]
} -result {{refused w} {refused w}}

# segment length

test length-1 {a segment of 0.51 um is accepted and 0.505 um refused} -body {
    list [accepted resistor [dict replace $ptdc length 0.51]] [refused resistor [dict replace $ptdc length 0.505]]
} -result {accepted {refused length}}

test length-2 {a segment of 100 um is accepted and 100.005 um refused} -body {
    list [accepted resistor [dict replace $ptdc length 100]] [refused resistor [dict replace $ptdc length 100.005]]
} -result {accepted {refused length}}

# segment count

test segments-1 {32 segments are accepted and 33 refused} -body {
    set short {w 0.35 length 0.51}
    list [accepted resistor [dict replace $short segments 32]] [refused resistor [dict replace $short segments 33]]
} -result {accepted {refused segments}}

test segments-2 {one segment is accepted and none refused} -body {
    list [accepted resistor [dict replace $ptdc segments 1]] [refused resistor [dict replace $ptdc segments 0]]
} -result {accepted {refused segments}}

# keys and garbled values

test garbled-1 {a parameter list that is not a dict is refused} -body {
    list [refused resistor {w 1.41 length}] [refused resistor "w \{1.41 length 20"]
} -result {{refused (dict)} {refused (dict)}}

test garbled-2 {an unknown, missing or doubled key is refused} -body {
    list [refused resistor {w 1.41 l 20}] [refused resistor {length 20}] [refused resistor {w 1.41}] \
        [refused resistor {w 1.41 length 20 w 0.69}]
} -result {{refused l} {refused w} {refused length} {refused w}}

test garbled-3 {values that are not lengths or counts are refused} -body {
    list [refused resistor [dict replace $ptdc w abc]] [refused resistor [dict replace $ptdc length -20]] \
        [refused resistor [dict replace $ptdc length 20.0001]] [refused resistor [dict replace $ptdc segments 1.5]] \
        [refused resistor [dict replace $ptdc segments {2 2}]]
} -result {{refused w} {refused length} {refused length} {refused segments} {refused segments}}

test name-1 {one dict in another order or with its default spelled out keeps its name} -body {
    set a [lindex [arlo::identify resistor {w 1.41 length 20}] 0]
    set b [lindex [arlo::identify resistor {length 20.0 segments 1 w 1.410}] 0]
    set c [lindex [arlo::identify resistor {w 1.41 length 10 segments 2}] 0]
    list [expr {$a eq $b}] [expr {$a ne $c}] $a
} -result {1 1 resistor_w1p41_l20_c04048}

# layout

proc drc_errors {cell} {
    load [file join $arlo::builddir mag $cell]
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    return $count
}

# devices of a cell as Magic extracts it: {model l P-side M-side body}, with the
# segment chain walked from P, and the port order
proc extracted {cell} {
    set directory [file join $::work ext]
    file mkdir $directory
    load [file join $arlo::builddir mag $cell]
    extract path $directory
    extract all
    ext2spice lvs
    set path [file join $directory $cell.spice]
    ext2spice -p $directory -o $path $cell
    set channel [open $path]
    set text [read $channel]
    close $channel
    set ports {}
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> ports]} continue
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) l=(\S+)$} $line -> a b body model l]} {
            lappend devices [list $a $b $body $model $l]
        }
    }
    set chain {}
    set at P
    while {[llength $devices]} {
        set index -1
        for {set d 0} {$d < [llength $devices]} {incr d} {
            if {$at in [lrange [lindex $devices $d] 0 1]} {
                set index $d
                break
            }
        }
        if {$index < 0} break
        lassign [lindex $devices $index] a b body model l
        set next [expr {$a eq $at ? $b : $a}]
        lappend chain [list $model $l [expr {$at eq "P" ? "P" : "-"}] \
            [expr {$next eq "M" ? "M" : "-"}] $body]
        set devices [lreplace $devices $index $index]
        set at $next
    }
    return [list $ports $chain [llength $devices] $path]
}

test drc-1 {the shortest segment at the narrowest and widest widths has no DRC error} -body {
    lmap w {0.35 5.73} {drc_errors [arlo::resistor [list w $w length 0.51 segments 2]]}
} -result {0 0}

test drc-2 {straight and serpentine cells of every width have no DRC error} -body {
    set counts {}
    foreach params {{w 0.35 length 3 segments 3} {w 0.69 length 4 segments 2} {w 1.41 length 20}
            {w 2.85 length 2 segments 3} {w 5.73 length 1 segments 2}} {
        lappend counts [drc_errors [arlo::resistor $params]]
    }
    set counts
} -result {0 0 0 0 0}

test extract-1 {a straight resistor extracts as one kit resistor of its length, its body on VSS} -body {
    clean
    lrange [extracted [arlo::resistor $ptdc]] 0 2
} -result {{P M VSS} {{sky130_fd_pr__res_xhigh_po_1p41 20 P M VSS}} 0}

test extract-2 {three segments run from P to M in series, each on VSS} -body {
    clean
    lrange [extracted [arlo::resistor {w 0.69 length 4 segments 3}]] 0 2
} -result {{P M VSS} {{sky130_fd_pr__res_xhigh_po_0p69 4 P - VSS} {sky130_fd_pr__res_xhigh_po_0p69 4 - - VSS} {sky130_fd_pr__res_xhigh_po_0p69 4 - M VSS}} 0}

test extract-3 {two segments end on M at the same end as P} -body {
    clean
    lrange [extracted [arlo::resistor {w 5.73 length 0.51 segments 2}]] 0 2
} -result {{P M VSS} {{sky130_fd_pr__res_xhigh_po_5p73 0.51 P - VSS} {sky130_fd_pr__res_xhigh_po_5p73 0.51 - M VSS}} 0}

# place cells side by side at their abutment boxes into a new cell, and save it
proc abut {top cells} {
    units internal
    cellname create $top
    load $top
    set x 0
    foreach cell $cells {
        box values $x 0 $x 0
        getcell $cell
        set fixed [cellname property $cell FIXED_BBOX]
        incr x [expr {[lindex $fixed 2] - [lindex $fixed 0]}]
    }
    set here [pwd]
    cd [file join $arlo::builddir mag]
    save $top
    cd $here
    return $top
}

test abut-1 {resistors abut each other and an nfet cell with no DRC error} -body {
    clean
    set a [arlo::resistor {w 0.35 length 2 segments 2}]
    set b [arlo::resistor {w 5.73 length 1}]
    set n [arlo::device {device nfet_01v8_lvt w 1 l 0.5}]
    list [drc_errors [abut abut_rr [list $a $b $a]]] [drc_errors [abut abut_rn [list $b $n $a]]]
} -result {0 0}

# value

# ngspice on a deck at tt, 27 C, 1.2 V: the header, the given netlists, then the lines
proc simulate {name netlists lines} {
    global work
    set folder [file join $work sim $name]
    file mkdir $folder
    set deck [list "* resistor test $name" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" ".param vdd=1.2"]
    foreach netlist $netlists {
        lappend deck ".include $netlist"
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat $deck $lines] \n]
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

# resistance between P and M of an extracted cell at 100 nA, body and M at ground
proc extracted_ohms {params} {
    clean
    set cell [arlo::resistor $params]
    set netlist [lindex [extracted $cell] 3]
    set run [simulate $cell [list $netlist] [list "Vss vss 0 0" "I1 vss p 100n" \
        "X1 p vss vss $cell" ".control" "op" "let ohms = v(p) / 100n" "print ohms" ".endc" ".end"]]
    return [figure $run ohms]
}

# hand value of one segment from the kit's res_xhigh_po at typical parameters:
# 2000 ohm per square over (l - 0.0592) / (w - 0.056) squares, and a head of
# 188.2 / (w - 0.056 + 1.41) ohm at each end (w is at least 0.69 um here)
proc hand_ohms {w l} {
    set we [expr {$w - 0.056}]
    return [expr {2000.0 * ($l - 0.0592) / $we + 2 * 188.2 / ($we + 1.41)}]
}

# w 0.69, 4 um: 2000 * 3.9408 / 0.634 + 2 * 188.2 / 2.044 = 12431.5 + 184.1 ohm a segment,
# so 37847 ohm for three; w 1.41, 20 um: 29454.6 + 136.2 = 29591 ohm
test value-1 {the three-segment resistor extracted by Magic is within 2 % of its hand value} -body {
    set ohms [extracted_ohms {w 0.69 length 4 segments 3}]
    set hand [expr {3 * [hand_ohms 0.69 4]}]
    list [within [expr {$hand / 37847.0}] 0.9999 1.0001] [within [expr {$ohms / $hand}] 0.98 1.02]
} -result {1 1}

test value-2 {the 20 um PTDC resistor extracted by Magic is within 2 % of its hand value} -body {
    set ohms [extracted_ohms $ptdc]
    set hand [hand_ohms 1.41 20]
    list [within [expr {$hand / 29591.0}] 0.9999 1.0001] [within [expr {$ohms / $hand}] 0.98 1.02]
} -result {1 1}

# bench deck

# the bench deck after its title line, on the given cell netlists
proc run_bench {name netlists} {
    global root
    set channel [open [file join $root cells benches resistor_value.sp]]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    return [simulate bench_$name $netlists $body]
}

set tags {w1p41_l20 w0p35_l10_s4 w0p69_l4_s3 w2p85_l8_s2 w5p73_l12}

# schematic netlists of the gallery, as the main job writes them
set here_now [pwd]
cd $work
exec tclsh [file join $root tools build_views.tcl] xschem [file join $cases cells.tcl]
exec [file join $root tools netlist.sh] xschem netlist 2>@1
cd $here_now
set schematics [glob -directory [file join $work netlist] resistor_*.spice]

test bench-1 {every gallery schematic reads its drawn value within 0.01 %} -body {
    set run [run_bench schematic $schematics]
    lmap tag $tags {within [figure $run resistor_error_${tag}_pct] -0.01 0.01}
} -result {1 1 1 1 1}

# stand-ins: 22 um for 20 um reads (2000 * 21.9408 / 1.354 + 136.2) / 29591 - 1 = +9.98 %;
# three of four segments -25 %; two in parallel -50 %; reversed segment ends 0 %
test bench-2 {stand-ins off their drawn value read the hand errors with their sign} -body {
    set run [run_bench stand_ins [list [file join $cases stand_ins.spice]]]
    list [within [figure $run resistor_error_w1p41_l20_pct] 9.9 10.1] \
        [within [figure $run resistor_error_w0p35_l10_s4_pct] -25.1 -24.9] \
        [within [figure $run resistor_error_w0p69_l4_s3_pct] -0.01 0.01] \
        [within [figure $run resistor_error_w2p85_l8_s2_pct] -0.01 0.01] \
        [within [figure $run resistor_error_w5p73_l12_pct] -50.1 -49.9]
} -result {1 1 1 1 1}

test bench-3 {a netlist without one cell gives no figures, and ngspice names the cell} -body {
    set run [run_bench missing [list [file join $cases missing.spice]]]
    list [catch {figure $run resistor_error_w1p41_l20_pct}] [catch {figure $run resistor_error_w0p35_l10_s4_pct}] \
        [string match "*resistor_w1p41_l20_c04048*" [lindex $run 2]]
} -result {1 1 1}

test bench-4 {a garbled device line gives no figures} -body {
    set run [run_bench garbled [list [file join $cases garbled.spice]]]
    lmap tag $tags {catch {figure $run resistor_error_${tag}_pct}}
} -result {1 1 1 1 1}

test bench-5 {a netlist file that does not exist gives no figures, and ngspice names it} -body {
    set run [run_bench absent [list [file join $cases no_such_file.spice]]]
    list [catch {figure $run resistor_error_w5p73_l12_pct}] \
        [string match "*no_such_file.spice*" [lindex $run 2]]
} -result {1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed ? 1 : 0}]
