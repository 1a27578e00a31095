package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases restore_rtc]
set tool [file join $root tools restore_rtc.tcl]
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_resistors.spice]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp arlo-restore-rtc-[pid]]
file delete -force $work
file mkdir $work

# the tool on a netlist; returns its exit status and what it printed
proc restore {arguments} {
    global tool
    set status [catch {exec tclsh $tool {*}$arguments 2>@1} output]
    return [list $status $output]
}

# a rewritten copy of a case netlist under the test's folder, or an error
proc rewritten {name netlist args} {
    global work cases
    set out [file join $work $name.spice]
    lassign [restore [concat $args [list [file join $cases $netlist] $out]]] status output
    if {$status} {
        error "restore_rtc failed: $output"
    }
    return $out
}

# whether a figure lies within a fraction of its expected value; anything but positive
# numbers is an error, never a pass
proc agrees {value expected limit} {
    foreach number [list $value $expected $limit] {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $number] || $number <= 0} {
            error "'$number' is not a positive number"
        }
    }
    expr {abs($value / $expected - 1) <= $limit}
}

# ngspice on one thread at tt and the given temperature, on a netlist; returns the
# 'name = number' figures that the lines print
proc simulate {name temp netlist lines} {
    global work env
    set folder [file join $work sim $name]
    file mkdir $folder
    set deck [list "* restore_rtc test $name" \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp $temp" ".include $netlist" {*}$lines .end]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice failed in $name: [string range $output end-600 end]"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

proc note {text} {
    puts "restore_rtc: $text"
}

# 100 nA into P of each cell with M and VSS at ground; total_X is the cell's value, and
# for an instance XR1 in cell X of a rewritten netlist also head1_X, body_X and head2_X
# (the kit's r0 is M, so the current runs from the second head through the body)
proc value_lines {cells probes} {
    set lines [list "Vss vss 0 0"]
    foreach {tag cell} $cells {
        lappend lines "I$tag vss p$tag 100n" "X$tag p$tag vss vss $cell"
    }
    lappend lines .control op
    foreach {tag cell} $cells {
        lappend lines "let total_$tag = v(p$tag) / 100n" "print total_$tag"
        if {$probes} {
            set t1 v(x$tag.xr1_t1)
            set t2 v(x$tag.xr1_t2)
            lappend lines "let head1_$tag = $t1 / 100n" "let body_$tag = ($t2 - $t1) / 100n" \
                "let head2_$tag = (v(p$tag) - $t2) / 100n" "print head1_$tag body_$tag head2_$tag"
        }
    }
    lappend lines .endc
    return $lines
}

# hand ratios R(t)/R(25) of a resistor with tc1 and tc2 at tnom 25:
#   body, combined library, tc1 -1.47e-3 - 5e-7 * 2000 = -2.47e-3, tc2 2.7e-6
#     -25 C  1 + 0.1235 + 0.00675 = 1.13025      100 C  1 - 0.18525 + 0.0151875 = 0.82994
#   body, libs.ref card, tc1 -1.47e-3, tc2 2.7e-6
#     -25 C  1 + 0.0735 + 0.00675 = 1.08025      100 C  1 - 0.11025 + 0.0151875 = 0.90494
#   heads, both files, tc1 -4.3e-4, tc2 -1.3e-5
#     -25 C  1 + 0.0215 - 0.0325 = 0.98900       100 C  1 - 0.03225 - 0.073125 = 0.89463
set schematic_cells {a resistor_w1p41_l20_c04048 b resistor_w0p69_l4_m2}
set extracted_cells {a resistor_w1p41_l20_c04048 b resistor_w0p35_l10_s4_4ce3a7}

# the comparison

test compare-1 {a ratio 0.19 % either side of its hand value agrees within 0.2 %} -body {
    list [agrees [expr {1.130 * 1.0019}] 1.130 0.002] [agrees [expr {1.130 * 0.9981}] 1.130 0.002] \
        [agrees [expr {0.830 * 1.0019}] 0.830 0.002] [agrees [expr {0.830 * 0.9981}] 0.830 0.002]
} -result {1 1 1 1}

test compare-2 {a ratio 0.21 % either side of its hand value does not agree} -body {
    list [agrees [expr {1.130 * 1.0021}] 1.130 0.002] [agrees [expr {1.130 * 0.9979}] 1.130 0.002] \
        [agrees [expr {0.830 * 1.0021}] 0.830 0.002] [agrees [expr {0.830 * 0.9979}] 0.830 0.002]
} -result {0 0 0 0}

test compare-3 {the two cards' ratios do not agree, in either order} -body {
    list [agrees 1.083 1.130 0.002] [agrees 1.130 1.083 0.002] \
        [agrees 0.908 0.830 0.002] [agrees 0.830 0.908 0.002]
} -result {0 0 0 0}

test compare-4 {a missing or garbled figure is an error} -body {
    list [catch {agrees "" 1.130 0.002}] [catch {agrees abc 1.130 0.002}] [catch {agrees 1.13 0 0.002}] \
        [catch {agrees 1.13 1.130 -0.002}] [catch {agrees nan 1.130 0.002}] [catch {agrees 1.13 inf 0.002}]
} -result {1 1 1 1 1 1}

# temperature ratios

# body and head ratios of cell a at -25 and 100 C against 25 C, each card simulated once
proc ratios {card} {
    global schematic_cells ratio_runs
    if {[info exists ratio_runs($card)]} {
        return $ratio_runs($card)
    }
    set netlist [rewritten $card schematic.spice -card $card]
    set lines [value_lines [lrange $schematic_cells 0 1] 1]
    set result {}
    foreach temp {-25 25 100} {
        dict set result $temp [simulate ${card}_$temp $temp $netlist $lines]
    }
    set ratios {}
    foreach part {body head1 head2} {
        set warm [figure [dict get $result 25] ${part}_a]
        dict set ratios $part [list [expr {[figure [dict get $result -25] ${part}_a] / $warm}] \
            [expr {[figure [dict get $result 100] ${part}_a] / $warm}]]
    }
    set ratio_runs($card) $ratios
    return $ratios
}

test ratio-1 {the body with the combined library's coefficients gives 1.130 and 0.830 within 0.2 %} -body {
    lassign [dict get [ratios combined] body] cold hot
    note "combined body R(-25)/R(25) = [format %.5f $cold], R(100)/R(25) = [format %.5f $hot]"
    list [agrees $cold 1.130 0.002] [agrees $hot 0.830 0.002]
} -result {1 1}

test ratio-2 {both heads carry the kit's head coefficients, 0.989 and 0.8946 within 0.2 %} -body {
    lassign [dict get [ratios combined] head1] cold hot
    note "combined head R(-25)/R(25) = [format %.5f $cold], R(100)/R(25) = [format %.5f $hot]"
    lassign [dict get [ratios combined] head2] cold2 hot2
    list [agrees $cold 0.989 0.002] [agrees $hot 0.89463 0.002] \
        [agrees $cold2 0.989 0.002] [agrees $hot2 0.89463 0.002]
} -result {1 1 1 1}

test ratio-3 {the body with the libs.ref card's coefficients fails the comparison with 1.130 and 0.830} -body {
    lassign [dict get [ratios libsref] body] cold hot
    note "libs.ref body R(-25)/R(25) = [format %.5f $cold], R(100)/R(25) = [format %.5f $hot]"
    list [agrees $cold 1.130 0.002] [agrees $hot 0.830 0.002] \
        [agrees $cold 1.08025 0.002] [agrees $hot 0.90494 0.002]
} -result {0 0 1 1}

# the kit's own body keeps its value over temperature in ngspice, so the kit's cell moves
# only by its heads: (0.989 - 1) * 136.2 = -1.50 ohm at -25 C, (0.89463 - 1) * 136.2 =
# -14.35 ohm at 100 C for w 1.41, 20 um
test ratio-4 {the kit's own resistor moves over temperature only by its heads' hand share} -body {
    set lines [value_lines [lrange $schematic_cells 0 1] 0]
    set netlist [file join $cases schematic.spice]
    foreach temp {-25 25 100} {
        set kit_ohms($temp) [figure [simulate kit_$temp $temp $netlist $lines] total_a]
    }
    note "kit's own w 1.41, 20 um: [format %.2f $kit_ohms(-25)], [format %.2f $kit_ohms(25)],\
        [format %.2f $kit_ohms(100)] ohm at -25, 25 and 100 C"
    list [expr {abs($kit_ohms(-25) - $kit_ohms(25) + 1.50) < 0.15}] \
        [expr {abs($kit_ohms(100) - $kit_ohms(25) + 14.35) < 0.15}]
} -result {1 1}

# values against the kit's own resistor

# each cell's value rewritten over the kit's own, at a temperature
proc value_ratios {netlist cells name temp args} {
    global cases
    set lines [value_lines $cells 0]
    set own [simulate kit_${name}_$temp $temp [file join $cases $netlist] $lines]
    set new [simulate rtc_${name}_$temp $temp [rewritten ${name}_$temp $netlist {*}$args] $lines]
    set ratios {}
    foreach {tag cell} $cells {
        set ratio [expr {[figure $new total_$tag] / [figure $own total_$tag]}]
        note "$name $cell at $temp C: [format %.2f [figure $new total_$tag]] ohm rewritten,\
            [format %.2f [figure $own total_$tag]] ohm the kit's, ratio [format %.5f $ratio]"
        lappend ratios $ratio
    }
    return $ratios
}

test value-1 {schematic form at 25 C, the coefficients' own tnom: each cell within 0.1 % of the kit's} -body {
    lmap ratio [value_ratios schematic.spice $schematic_cells schematic 25] {agrees $ratio 1 0.001}
} -result {1 1}

test value-2 {extracted form at 25 C: each cell within 0.1 % of the kit's} -body {
    lmap ratio [value_ratios extracted.spice $extracted_cells extracted 25] {agrees $ratio 1 0.001}
} -result {1 1}

# at 27 C the rewritten body has moved by its own coefficient over 2 C from tnom,
# 1 - 2 * 2.47e-3 + 4 * 2.7e-6 = 0.995071, and the heads move alike in both; the heads'
# share (0.5 % of the cell or less) shifts the expected ratio by under 0.003 %
test value-3 {schematic form at 27 C: each cell within 0.1 % of the kit's times 0.995071} -body {
    lmap ratio [value_ratios schematic.spice $schematic_cells schematic 27] {agrees $ratio 0.995071 0.001}
} -result {1 1}

test value-4 {extracted form at 27 C: each cell within 0.1 % of the kit's times 0.995071} -body {
    lmap ratio [value_ratios extracted.spice $extracted_cells extracted 27] {agrees $ratio 0.995071 0.001}
} -result {1 1}

# hand value of w 1.41, 20 um at tt: 2000 * 19.9408 / 1.354 + 2 * 188.2 / 2.764 = 29454.6 + 136.2
test value-5 {the rewritten w 1.41, 20 um cell reads its hand value 29591 ohm at 25 C within 0.1 %} -body {
    set figures [simulate hand 25 [rewritten hand schematic.spice] [value_lines [lrange $schematic_cells 0 1] 1]]
    list [agrees [figure $figures total_a] 29591 0.001] [agrees [figure $figures body_a] 29454.6 0.001] \
        [agrees [figure $figures head1_a] 68.09 0.001] [agrees [figure $figures head2_a] 68.09 0.001]
} -result {1 1 1 1}

# the rewritten text

test text-1 {every line but the instances is kept, and each instance becomes three resistors} -body {
    set channel [open [rewritten text schematic.spice]]
    set out [split [read $channel] \n]
    close $channel
    set channel [open [file join $cases schematic.spice]]
    set in [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $out {^(\*XR1|\*\+|RXR1_|\.model rtc_)}]
    set others [lsearch -all -inline -not -regexp $in {^(XR1|\+)}]
    list [expr {$kept eq $others}] [llength [lsearch -all -regexp $out {^RXR1_(rend1|rbody|rend2) }]] \
        [llength [lsearch -all -regexp $out {^\.model rtc_}]]
} -result {1 6 6}

test text-2 {the second cell's instance, continued on a + line, is divided by its m=2} -body {
    set channel [open [rewritten text_m schematic.spice]]
    set text [read $channel]
    close $channel
    set second [string range $text [string first resistor_w0p69_l4_m2 $text] end]
    llength [regexp -all -inline -line {^RXR1_\S+ \S+ \S+ rtc_\S+ r=\{.*\)/2\}$} $second]
} -result 3

test text-3 {an instance outside any subcircuit gets its model lines before the .end} -body {
    set channel [open [rewritten top top_level.spice]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex $lines end] [llength [lsearch -all -regexp [lrange $lines end-3 end-1] {^\.model rtc_}]] \
        [llength [lsearch -all -regexp $lines {^RXR1_}]]
} -result {.end 3 3}

test text-4 {the body's model carries the kit file's own coefficient text} -body {
    set channel [open [rewritten coefficients schematic.spice]]
    set text [read $channel]
    close $channel
    set channel [open [rewritten coefficients_libsref schematic.spice -card libsref]]
    set libsref [read $channel]
    close $channel
    list [regexp -line -inline {^\.model rtc_rbody .*$} $text] [regexp -line -inline {^\.model rtc_rbody .*$} $libsref]
} -result {{{.model rtc_rbody r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25}} {{.model rtc_rbody r tc1=-1.47e-3 tc2=2.7e-6 tnom=25.0}}}

# failures

# the tool's status, whether it wrote OUT, and whether its message matches a pattern
proc refused {name pattern arguments} {
    global work
    set out [file join $work refused_$name.spice]
    set channel [open $out w]
    puts $channel "* an earlier output"
    close $channel
    lassign [restore [concat $arguments [list $out]]] status output
    return [list $status [file exists $out] [string match $pattern $output]]
}

test fail-1 {a missing kit file fails, naming it} -body {
    set netlist [file join $cases schematic.spice]
    list [refused missing "*cannot read kit file */nokit/models_resistors.spice*" \
            [list -models [file join $work nokit models_resistors.spice] $netlist]] \
        [refused missing_libsref "*cannot read kit file */nokit/sky130_fd_pr__res_xhigh_po.model.spice*" \
            [list -card libsref -libsref [file join $work nokit sky130_fd_pr__res_xhigh_po.model.spice] $netlist]]
} -result {{1 0 1} {1 0 1}}

test fail-2 {an unknown card fails, naming it} -body {
    refused card "*unknown card 'nokit'*" [list -card nokit [file join $cases schematic.spice]]
} -result {1 0 1}

# copies of the kit file with one part changed, written under the test's folder
proc kit_copy {name from to} {
    global kit work
    set channel [open $kit]
    set text [read $channel]
    close $channel
    set count [regsub -line -- $from $text $to text]
    if {$count != 1} {
        error "'$from' is not in the kit file once"
    }
    set path [file join $work $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test fail-3 {a kit file whose body model line is damaged fails, naming the line} -body {
    set garbled [kit_copy garbled_models {^(\.model resbody r tc1 = \{[^\}]*)\}} {\1}]
    set channel [open $kit]
    set line [expr {[lsearch -regexp [split [read $channel] \n] {^\.model resbody r tc1 = }] + 1}]
    close $channel
    refused garbled "*garbled_models.spice line $line: unbalanced brackets*" \
        [list -models $garbled [file join $cases schematic.spice]]
} -result {1 0 1}

test fail-4 {a kit file without the body's tc1, formula, subcircuit or a mismatch factor of 1 + x fails with its reason} -body {
    set netlist [file join $cases schematic.spice]
    set no_tc1 [kit_copy no_tc1 {^\.model resbody r tc1 = \{[^\}]*\} } {.model resbody r }]
    set no_formula [kit_copy no_formula {^\+ rbody0 = } {+ rbody1 = }]
    set no_subckt [kit_copy no_subckt {^\.subckt  sky130_fd_pr__res_xhigh_po } {.subckt  sky130_fd_pr__res_xhigh_po_old }]
    set odd_mismatch [kit_copy odd_mismatch {^(\+ rbody = \{rbody0\*\()1\+} {\12+}]
    list [refused no_tc1 "*no tc1 for rbody*" [list -models $no_tc1 $netlist]] \
        [refused no_formula "*the value of rbody uses 'rbody0', which the kit file does not define*" \
            [list -models $no_formula $netlist]] \
        [refused no_subckt "*has no subcircuit sky130_fd_pr__res_xhigh_po*" [list -models $no_subckt $netlist]] \
        [refused odd_mismatch "*cannot leave out the mismatch term of rbody*" [list -models $odd_mismatch $netlist]]
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1}}

test fail-5 {a res_xhigh_po line that cannot be read fails, naming the line and the reason} -body {
    list [refused node "*missing_node.spice: line 3: cannot read*4 names and nodes where an instance has five*" \
            [list [file join $cases missing_node.spice]]] \
        [refused unit "*unit_suffix.spice: line 3: cannot read*'l=20u' is not a positive number*" \
            [list [file join $cases unit_suffix.spice]]] \
        [refused bin "*unknown_bin.spice: line 3: cannot read*unknown model 'sky130_fd_pr__res_xhigh_po_1p00'*" \
            [list [file join $cases unknown_bin.spice]]] \
        [refused length "*no_length.spice: line 3: cannot read*no L*" [list [file join $cases no_length.spice]]] \
        [refused expression "*expression.spice: line 4: cannot read*'l=\{lseg\}' is not a positive number*" \
            [list [file join $cases expression.spice]]]
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1}}

test fail-6 {a netlist without res_xhigh_po fails} -body {
    refused none "*no_resistor.spice: no res_xhigh_po instance*" [list [file join $cases no_resistor.spice]]
} -result {1 0 1}

test fail-7 {a missing netlist, and a kit root that does not exist, fail} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $work nokit]
    set rootless [refused rootless "*cannot read kit file*nokit*" [list [file join $cases schematic.spice]]]
    set env(PDK_ROOT) $saved
    list [refused absent "*cannot read *no_such_netlist.spice*" [list [file join $cases no_such_netlist.spice]]] \
        $rootless
} -result {{1 0 1} {1 0 1}}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed ? 1 : 0}]
