package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases mismatch]
lappend auto_path [file join $root generators]
package require arlo
source [file join $root cells benches mismatch.tcl]

set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] arlo-mismatch-[pid]]
file delete -force $work
file mkdir $work

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# the reducers

test sigma-1 {the sample sigma of 1 2 3 4 is 1.291, in either order} {
    list [format %.4f [mismatch::sigma {1 2 3 4}]] [format %.4f [mismatch::sigma {4 3 2 1}]]
} {1.2910 1.2910}

test sigma-2 {a sigma of one sample is an error} {
    list [catch {mismatch::sigma {3.5}} message] $message
} {1 {a sigma needs two samples or more, not 1}}

test samples-1 {the samples are read in copy order} {
    mismatch::samples "ratio_error_2_d2 = 2.5\nratio_error_1_d2 = -1.5\nratio_error_1_d3 = 9" ratio_error 2 D2
} {-1.5 2.5}

test samples-2 {a missing sample is an error} {
    list [catch {mismatch::samples [read_case missing_samples.txt] ratio_error 3 D2} message] $message
} {1 {ratio_error 2 d2 is missing (2 of 3 samples found)}}

test samples-3 {a garbled sample is an error} {
    list [catch {mismatch::samples [read_case garbled_samples.txt] ratio_error 3 D2} message] $message
} {1 {ratio_error 2 d2 is '2.5x', not a number}}

test samples-4 {a sample printed twice is an error} {
    list [catch {mismatch::samples [read_case twice_samples.txt] ratio_error 3 D2} message] $message
} {1 {ratio_error 2 d2 is printed twice}}

test within-1 {a sigma 25 % off passes a 25 % comparison and one just past fails, either side} {
    list [mismatch::within 1.25 1.0 0.25] [mismatch::within 1.2505 1.0 0.25] \
        [mismatch::within 0.75 1.0 0.25] [mismatch::within 0.7495 1.0 0.25]
} {1 0 1 0}

test within-2 {a reference that is not positive is an error} {
    catch {mismatch::within 1.0 0 0.25}
} 1

# hand figure: 5.456 mV um over the root of 2 um2, with two units in each entry,
# is 2.728 mV per entry and 3.858 mV for the pair; at 20 /V that is 7.716 %
test hand-1 {the hand sigma of a 1:1 nfet mirror of W 2, L 1, two units per entry, at 20 /V} {
    format %.3f [mismatch::hand_sigma n 2 1 2 2 20]
} 7.716

test hand-2 {the pfet takes its own coefficient, twice the nfet's within 0.2 %} {
    expr {abs([mismatch::hand_sigma p 2 4 2 8 10] / [mismatch::hand_sigma n 2 4 2 8 10] / (10.89 / 5.456) - 1) < 0.002}
} 1

# the copies deck, in both senses, on stand-ins whose outputs hold 11 copies against 10

test deck-1 {an nfet stand-in with 11 output copies against 10 reads +10 % in each copy} {
    set params {device nfet_01v8_lvt w 2 l 1 ratio {1 1} units 2}
    set deck [mismatch::mirror_deck "stand-in" $params [file join $cases nfet_11of10.spice] 2 1.08 tt]
    set values [mismatch::samples [mismatch::run [file join $work deck_n] $deck 1] ratio_error 2 D2]
    lmap value $values {expr {abs($value - 10) < 0.3}}
} {1 1}

test deck-2 {a pfet stand-in with 11 output copies against 10 reads +10 % in each copy} {
    set params {device pfet_01v8_lvt w 2 l 4 ratio {1 1} units 2 sources {VDD VDD}}
    set deck [mismatch::mirror_deck "stand-in" $params [file join $cases pfet_11of10.spice] 2 1.08 tt]
    set values [mismatch::samples [mismatch::run [file join $work deck_p] $deck 1] ratio_error 2 D2]
    lmap value $values {expr {abs($value - 10) < 0.3}}
} {1 1}

# the 1:1 mirror's sigma at 1.08 V from its schematic netlist, from its layout extracted by
# Magic (devices only), and from the schematic netlist with m alone; 200 samples of each,
# the extracted ones in four runs of 50 copies, because one run of 200 takes minutes
set params {device nfet_01v8_lvt w 2 l 1 ratio {1 1} units 2}
set cell [lindex [arlo::identify mirror $params] 0]
set here [pwd]
cd $work
exec tclsh [file join $root tools build_views.tcl] xschem [file join $cases one_mirror.tcl]
exec [file join $root tools netlist.sh] xschem netlist 2>@1
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set env(ARLO_CELLS) [file join $cases one_mirror.tcl]
exec magic -dnull -noconsole -rcfile $rcfile [file join $root tools build_layouts.tcl] << "" 2>@1
set channel [open extract.tcl w]
puts $channel "load [file join build mag $cell]\nextract path build\nextract no all\nextract all"
puts $channel "ext2spice lvs\next2spice -p build -o [file join $work $cell.extracted.spice]\nquit -noprompt"
close $channel
exec magic -dnull -noconsole -rcfile $rcfile extract.tcl << "" 2>@1
cd $here

set schematic [file join $work netlist $cell.spice]
set extracted [file join $work $cell.extracted.spice]
set channel [open $schematic]
regsub -all { mult=\d+} [read $channel] {} alone_text
close $channel
set alone [file join $work $cell.alone.spice]
set channel [open $alone w]
puts -nonewline $channel $alone_text
close $channel

proc sigma_of {netlist copies seeds} {
    global params work
    set values {}
    foreach seed $seeds {
        set deck [mismatch::mirror_deck "1:1 mirror copies" $params $netlist $copies 1.08 tt_mm]
        set output [mismatch::run [file join $work [file rootname [file tail $netlist]]_$seed] $deck $seed]
        lappend values {*}[mismatch::samples $output ratio_error $copies D2]
    }
    return [mismatch::sigma $values]
}

# the seed: ten copies drawn twice with one seed must give the same offsets, and with
# another seed other offsets
proc draws {seed folder} {
    global params work schematic
    set deck [mismatch::mirror_deck "seed $seed" $params $schematic 10 1.08 tt_mm]
    mismatch::samples [mismatch::run [file join $work $folder] $deck $seed] ratio_error 10 D2
}
set first [draws 11 seed_first]
set again [draws 11 seed_again]
set other [draws 12 seed_other]

test seed-1 {one seed gives the same offsets in two runs} {
    expr {$first eq $again}
} 1

test seed-2 {two seeds give different offsets} {
    expr {$first ne $other}
} 1

test seed-3 {a seed that is not a positive integer is an error} {
    list [catch {mismatch::ngspice [file join $work seed_x] "* title\n.end\n" x} message] $message \
        [catch {mismatch::ngspice [file join $work seed_0] "* title\n.end\n" 0}]
} {1 {the seed must be a positive integer, not 'x'} 1}

set gm_id [mismatch::gm_id [mismatch::run [file join $work gm_id] [mismatch::gm_id_deck $params $schematic 1.08] 1]]
set hand [mismatch::hand_sigma n 2 1 2 2 $gm_id]
set from_schematic [sigma_of $schematic 200 11]
set from_layout [sigma_of $extracted 50 {11 12 13 14}]
set with_m_alone [sigma_of $alone 200 11]
puts [format "1:1 mirror at 1.08 V: gm/ID %.2f /V, hand %.2f %%, schematic %.2f %%, extracted %.2f %%, m alone %.2f %%" \
    $gm_id $hand $from_schematic $from_layout $with_m_alone]

test netlist-1 {the schematic netlist carries mult equal to m on every kit device} {
    set channel [open $schematic]
    set text [read $channel]
    close $channel
    set devices [regexp -all -inline {mult=(\d+) m=(\d+)} $text]
    set equal [lmap {all mult m} $devices {expr {$mult == $m}}]
    list [llength $equal] [lsort -unique $equal]
} {3 1}

test schematic-1 {the schematic's sigma lies within 25 % of the extracted layout's} {
    mismatch::within $from_schematic $from_layout 0.25
} 1

test hand-3 {the schematic's and the layout's sigma lie within 30 % of the hand figure} {
    list [mismatch::within $from_schematic $hand 0.30] [mismatch::within $from_layout $hand 0.30]
} {1 1}

test alone-1 {with m alone every copy of an entry shares one draw, so the same checks fail} {
    list [mismatch::within $with_m_alone $from_layout 0.25] [mismatch::within $with_m_alone $hand 0.30]
} {0 0}

file delete -force $work
cleanupTests
