package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root generators]
package require arlo
source [file join $here cells.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp arlo-mimcap-[pid]]
file delete -force $work
file mkdir $work
set arlo::builddir [file join $work build]
set cases [file join $here cases mimcap]

set ring {w 4 columns 3 rows 3 dummies 1}

# unit size

test mimcap-w-1 {a unit of 2 um is accepted and 1.995 um refused} -body {
    list [accepted mimcap {w 2}] [refused mimcap {w 1.995}]
} -result {accepted {refused w}}

test mimcap-w-2 {a unit of 30 um is accepted and 30.005 um refused} -body {
    list [accepted mimcap {w 30}] [refused mimcap {w 30.005}]
} -result {accepted {refused w}}

test mimcap-w-3 {a unit side off the 5 nm grid is refused} -body {
    list [accepted mimcap {w 2.005}] [refused mimcap {w 2.002}]
} -result {accepted {refused w}}

# counts

test mimcap-count-1 {16 columns are accepted and 17 refused} -body {
    list [accepted mimcap {w 2 columns 16}] [refused mimcap {w 2 columns 17}]
} -result {accepted {refused columns}}

test mimcap-count-2 {16 rows are accepted and 17 refused} -body {
    list [accepted mimcap {w 2 rows 16}] [refused mimcap {w 2 rows 17}]
} -result {accepted {refused rows}}

test mimcap-count-3 {no columns or no rows are refused} -body {
    list [refused mimcap {w 2 columns 0}] [refused mimcap {w 2 rows 0}] [accepted mimcap {w 2 columns 1 rows 1}]
} -result {{refused columns} {refused rows} accepted}

# garbled dicts

test mimcap-garbled-1 {a parameter list that is not a dict is refused} -body {
    list [refused mimcap {w 2 columns}] [refused mimcap "w \{2"]
} -result {{refused (dict)} {refused (dict)}}

test mimcap-garbled-2 {a key given twice, an unknown key and a missing unit size are refused} -body {
    list [refused mimcap {w 2 w 3}] [refused mimcap {w 2 spacing 1}] [refused mimcap {columns 2}]
} -result {{refused w} {refused spacing} {refused w}}

test mimcap-garbled-3 {values of the wrong kind are refused} -body {
    list [refused mimcap {w abc}] [refused mimcap {w -2}] [refused mimcap {w {2 3}}] [refused mimcap {w 2 columns 2x}] \
        [refused mimcap {w 2 rows 1.5}] [refused mimcap {w 2 dummies maybe}]
} -result {{refused w} {refused w} {refused w} {refused columns} {refused rows} {refused dummies}}

# names and schematic devices

proc name_of {params} {
    lindex [arlo::identify mimcap $params] 0
}

test mimcap-name-1 {the readable part gives the unit, the counts and the dummy ring} -body {
    list [regsub {_[0-9a-f]{6}$} [name_of $ring] {}] [regsub {_[0-9a-f]{6}$} [name_of {w 2.5}] {}]
} -result {mimcap_w4_3x3_d mimcap_w2p5_1x1}

test mimcap-name-2 {the bench's cells are the gallery's dicts as the generator names them} -body {
    list [name_of {w 7}] [name_of {w 7 columns 4 rows 5}] [name_of $ring] [name_of {w 2 columns 2}]
} -result {mimcap_w7_1x1_dbc236 mimcap_w7_4x5_832a1b mimcap_w4_3x3_d_9607e9 mimcap_w2_2x1_2a834e}

test mimcap-netlist-1 {the schematic has the active units on TOP and BOT and every dummy on BOT} -body {
    list [lrange [arlo::netlist_of mimcap $ring] 1 2] [lrange [arlo::netlist_of mimcap {w 7 columns 4 rows 5}] 1 2]
} -result {{{TOP BOT} {{cap_mim_m3_1 4000 4000 1 {TOP BOT} 9} {cap_mim_m3_1 4000 4000 1 {BOT BOT} 16}}} {{TOP BOT} {{cap_mim_m3_1 7000 7000 1 {TOP BOT} 20}}}}

# layout

proc drc_errors {cell} {
    load $cell
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    return $count
}

proc mag_text {name} {
    set channel [open [file join $arlo::builddir mag $name.mag]]
    set text [read $channel]
    close $channel
    return $text
}

test mimcap-drc-1 {arrays with and without the ring have no error in Magic's full rules} -body {
    clean
    lmap params [list $ring {w 2 columns 2} {w 7 columns 2 rows 2}] {
        drc_errors [arlo::mimcap $params]
    }
} -result {0 0 0}

test mimcap-pins-1 {TOP is port 1 on metal4 and BOT port 2 on metal3} -body {
    clean
    set text [mag_text [arlo::mimcap $ring]]
    set pins {}
    foreach {line layer name port} [regexp -all -inline {flabel (\S+) [^\n]* (\S+)\nport (\d+)} $text] {
        lappend pins $name $layer $port
    }
    set pins
} -result {TOP metal4 1 BOT metal3 2}

# abutment: cells placed at their abutment boxes, the second one moved left by a number
# of internal units
proc abut {top cells {shift 0}} {
    units internal
    cellname create $top
    load $top
    set x 0
    set index 0
    foreach cell $cells {
        set place [expr {$index ? $x - $shift : $x}]
        box values $place 0 $place 0
        getcell $cell
        set fixed [cellname property $cell FIXED_BBOX]
        incr x [expr {[lindex $fixed 2] - [lindex $fixed 0]}]
        incr index
    }
    return $top
}

# a neighbour whose metal3 lies at the library's least margin, 0.135 um inside its box
proc m3_neighbour {height} {
    units internal
    cellname create m3_neighbour
    load m3_neighbour
    box values 27 27 227 [expr {$height - 27}]
    paint metal3
    property FIXED_BBOX [list 0 0 254 $height]
    return m3_neighbour
}

test mimcap-abut-1 {two arrays and an array beside an nfet cell abut with no error} -body {
    clean
    set array [arlo::mimcap $ring]
    set small [arlo::mimcap {w 2}]
    set nfet [arlo::device {device nfet_01v8_lvt w 1 l 0.5}]
    list [drc_errors [abut abut_arrays [list $array $small]]] \
        [drc_errors [abut abut_nfet [list $nfet $array $nfet]]]
} -result {0 0}

test mimcap-abut-2 {metal3 at the least margin of a neighbour clears capm.11, and 5 nm closer does not} -body {
    clean
    set array [arlo::mimcap {w 2}]
    set height [lindex [cellname property $array FIXED_BBOX] 3]
    set neighbour [m3_neighbour $height]
    list [drc_errors [abut abut_m3 [list $array $neighbour]]] \
        [expr {[drc_errors [abut abut_m3_close [list $array $neighbour] 1]] > 0}]
} -result {0 1}

# extraction: {model w l terminal terminal} of each device in nm, counted
proc extracted_devices {name} {
    set directory [file join $::work ext]
    file mkdir $directory
    load $name
    extract path $directory
    extract all
    set channel [open [file join $directory $name.ext]]
    set counts {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^device csubckt (\S+) .* w=(\d+) l=(\d+) "[^"]*" "([^"]+)" \S+ \S+ "([^"]+)"} \
                $line -> model w l a b]} {
            dict incr counts [list $model [expr {$w * 5}] [expr {$l * 5}] $a $b]
        }
    }
    close $channel
    return [lsort -stride 2 $counts]
}

test mimcap-extract-1 {the ring array extracts as 9 units from TOP to BOT and 16 dummies on BOT} -body {
    clean
    extracted_devices [arlo::mimcap $ring]
} -result {{sky130_fd_pr__cap_mim_m3_1 4000 4000 BOT BOT} 16 {sky130_fd_pr__cap_mim_m3_1 4000 4000 TOP BOT} 9}

# capacitance in fF between the ports of Magic's extraction without its wiring, from an
# ac current at 1 MHz in ngspice at tt
proc simulated_ff {name} {
    set directory [file join $::work sim $name]
    file mkdir $directory
    load $name
    extract path $directory
    extract all
    ext2spice lvs
    ext2spice cthresh infinite
    set here [pwd]
    cd $directory
    ext2spice -o $name.spice
    set deck [list "* $name between its ports" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include $name.spice" \
        "Vtop top 0 dc 0 ac 1" "Vbot bot 0 0" "X1 top bot $name" \
        ".control" "set num_threads=1" "ac lin 1 1e6 1e6" \
        "let c_ff = 1e15 * imag(i(vbot)) / (2 * pi * 1e6)" "print c_ff" ".endc" ".end"]
    set channel [open run.sp w]
    puts $channel [join $deck \n]
    close $channel
    set failed [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    if {$failed || ![regexp -line {^c_ff = (\S+)$} $output -> value]} {
        error "no capacitance from ngspice: $output"
    }
    return $value
}

# hand values are the active units times 2 fF/um2 times (w + 0.15 um)^2, the kit's ca and
# dw, so 9 x 2 x 4.15 x 4.15 = 310.0 fF and 2 x 2 x 2.15 x 2.15 = 18.49 fF
test mimcap-value-1 {the extracted ring array holds 310.0 fF between its ports, within 2 %} -body {
    clean
    set value [simulated_ff [arlo::mimcap $ring]]
    expr {abs($value / 310.0 - 1) < 0.02 ? "within" : "$value fF"}
} -result within

test mimcap-value-2 {two extracted units of 2 um hold 18.49 fF between their ports, within 2 %} -body {
    clean
    set value [simulated_ff [arlo::mimcap {w 2 columns 2}]]
    expr {abs($value / 18.49 - 1) < 0.02 ? "within" : "$value fF"}
} -result within

# the library bench on stand-in netlists, as {failed figures output}
proc run_bench {name netlist} {
    global root work
    set folder [file join $work bench $name]
    file mkdir $folder
    set channel [open [file join $root cells benches mimcap_value.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set deck [linsert $lines 1 ".include $netlist"]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck \n]
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(mimcap_error_\w+) = (\S+)$} [string trim $line] -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [list $failed $figures $output]
}

proc figures_within {run expected} {
    lassign $run failed figures output
    if {$failed} {
        return "ngspice failed: $output"
    }
    set result {}
    foreach {figure value} $expected {
        if {![dict exists $figures $figure]} {
            lappend result "no $figure"
        } elseif {abs([dict get $figures $figure] - $value) > 0.05} {
            lappend result "$figure [dict get $figures $figure]"
        } else {
            lappend result ok
        }
    }
    return $result
}

test mimcap-bench-1 {stand-ins at their drawn values read 0 %, whatever they hold to ground} -body {
    figures_within [run_bench exact [file join $cases exact.spice]] {
        mimcap_error_w7_pct 0 mimcap_error_w7x20_pct 0 mimcap_error_w4x9d_pct 0 mimcap_error_w2x2_pct 0
    }
} -result {ok ok ok ok}

test mimcap-bench-2 {stand-ins of 0.9 units, 19 of 20, a dummy on TOP and one of two units read -10, -5, +11.11 and -50 %} -body {
    figures_within [run_bench off [file join $cases off.spice]] {
        mimcap_error_w7_pct -10 mimcap_error_w7x20_pct -5 mimcap_error_w4x9d_pct 11.11 mimcap_error_w2x2_pct -50
    }
} -result {ok ok ok ok}

test mimcap-bench-3 {a missing cell gives no figure, and ngspice names it} -body {
    lassign [run_bench missing [file join $cases missing.spice]] failed figures output
    list [dict size $figures] [string match "*unknown subckt*mimcap_w2_2x1_2a834e*" $output]
} -result {0 1}

test mimcap-bench-4 {a capacitor line without a value gives no figure} -body {
    lassign [run_bench garbled [file join $cases garbled.spice]] failed figures output
    dict size $figures
} -result 0

test mimcap-bench-5 {a netlist file that does not exist gives no figure, and ngspice names it} -body {
    lassign [run_bench absent [file join $cases no_such_file.spice]] failed figures output
    list [dict size $figures] [string match "*no_such_file.spice*" $output]
} -result {0 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed ? 1 : 0}]
