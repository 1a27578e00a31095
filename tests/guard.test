package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set check [file join $root checks guard.tcl]
set cases [file join $here cases guard]

# exit status and output of one run of the check
proc run_check {args} {
    set pipe [open |[list [info nameofexecutable] $::check {*}$args 2>@1] r]
    set output [string trimright [read $pipe] \n]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $message]
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc case {name} {
    return [file join $::cases $name.mag]
}

# exit status and the line for the first cell
proc verdict {args} {
    lassign [run_check {*}$args] status output
    return [list $status [lindex [split $output \n] 0]]
}

# ring presence and closure

test guard-closed-1 {p ring whose sides meet exactly passes} -body {
    verdict [case p_closed]
} -result {0 {guard p_closed: pass (1 rings)}}

test guard-closed-2 {one unit gap in the tap opens the ring} -body {
    verdict [case p_tap_gap]
} -match glob -result {1 {guard p_tap_gap: fail: ring open around nfet at 0.5,0.25 um*}}

test guard-closed-3 {tap sides touching only at a corner leave the ring open} -body {
    verdict [case p_corner]
} -match glob -result {1 {guard p_corner: fail: ring open around nfet*}}

test guard-closed-4 {gap in the li ring fails} -body {
    verdict [case p_li_gap]
} -match glob -result {1 {guard p_li_gap: fail: li ring open on the p ring at -0.41,-0.41 um}}

test guard-closed-5 {gap in the metal1 ring fails} -body {
    verdict [case p_metal1_gap]
} -match glob -result {1 {guard p_metal1_gap: fail: metal1 ring open on the p ring*}}

test guard-present-1 {device without a ring fails} -body {
    verdict [case no_ring]
} -match glob -result {1 {guard no_ring: fail: no ring around nfet at 0.5,0.25 um*}}

test guard-present-2 {ring without a device passes} -body {
    verdict [case ring_only]
} -result {0 {guard ring_only: pass (1 rings)}}

test guard-present-3 {open ring without a device fails} -body {
    verdict [case ring_open]
} -match glob -result {1 {guard ring_open: fail: ring open: the p tap at -0.41,-0.41 um encloses nothing}}

test guard-present-4 {cell with neither device nor ring fails} -body {
    verdict [case empty]
} -result {1 {guard empty: fail: no device and no guard ring}}

test guard-present-6 {a MIM capacitor with neither MOS device nor ring passes} -body {
    verdict [case mim_only]
} -result {0 {guard mim_only: pass (0 rings)}}

test guard-present-5 {pfet without an nwell fails} -body {
    verdict [case n_no_nwell]
} -match glob -result {1 {guard n_no_nwell: fail: pfet at 0.5,0.25 um is not inside an nwell*}}

# contacts along the ring

test guard-contact-1 {tap contacts 1.005 um apart fail} -body {
    verdict [case p_contact_over]
} -result {1 {guard p_contact_over: fail: no tap contact for 1.005 um along the bottom side of the p ring at -0.41,-0.41 um}}

test guard-contact-2 {tap contacts 0.995 um apart pass} -body {
    verdict [case p_contact_under]
} -result {0 {guard p_contact_under: pass (1 rings)}}

test guard-contact-3 {tap contacts exactly 1 um apart pass} -body {
    verdict [case p_contact_limit]
} -result {0 {guard p_contact_limit: pass (1 rings)}}

test guard-contact-4 {mcon cuts 1.005 um apart on a vertical side fail} -body {
    verdict [case p_mcon_over]
} -result {1 {guard p_mcon_over: fail: no mcon for 1.005 um along the left side of the p ring at -0.41,-0.41 um}}

test guard-contact-5 {side without tap contacts fails} -body {
    verdict [case p_side_bare]
} -result {1 {guard p_side_bare: fail: no tap contact on the right side of the p ring at -0.41,-0.41 um}}

test guard-contact-6 {without magscale a unit is 10 nm, so the same cell spreads its contacts too far} -body {
    verdict [case p_contact_unscaled]
} -match glob -result {1 {guard p_contact_unscaled: fail: no tap contact for 1.99 um along the bottom side*}}

# supply labels

test guard-label-1 {label on a metal1 island off the ring fails} -body {
    verdict [case p_label_island]
} -match glob -result {1 {guard p_label_island: fail: no label on the metal1 of the p ring*}}

test guard-label-2 {p ring labelled VDD fails} -body {
    verdict [case p_label_vdd]
} -result {1 {guard p_label_vdd: fail: ring label 'VDD' is not VSS}}

test guard-label-3 {n ring labelled VR passes} -body {
    verdict [case n_vr]
} -result {0 {guard n_vr: pass (1 rings)}}

test guard-label-4 {n ring labelled VDDX fails} -body {
    verdict [case n_vddx]
} -result {1 {guard n_vddx: fail: ring label 'VDDX' is not VDD or VR}}

test guard-label-5 {-nwell-nets without VR refuses a VR ring} -body {
    verdict -nwell-nets VDD [case n_vr]
} -result {1 {guard n_vr: fail: ring label 'VR' is not VDD}}

test guard-label-6 {-nwell-nets can allow another net} -body {
    verdict -nwell-nets {VDD VR VDDX} [case n_vddx]
} -result {0 {guard n_vddx: pass (1 rings)}}

# contacts at the ends of a side

test guard-contact-7 {a first tap contact 1.005 um from the start of a side fails} -body {
    verdict [case p_gap_start_over]
} -result {1 {guard p_gap_start_over: fail: no tap contact for 1.005 um along the bottom side of the p ring at -0.41,-0.41 um}}

test guard-contact-8 {a first tap contact exactly 1 um from the start of a side passes} -body {
    verdict [case p_gap_start_limit]
} -result {0 {guard p_gap_start_limit: pass (1 rings)}}

test guard-contact-9 {a last mcon 1.005 um before the end of a side fails} -body {
    verdict [case p_mcon_end_over]
} -result {1 {guard p_mcon_end_over: fail: no mcon for 1.005 um along the bottom side of the p ring at -0.41,-0.41 um}}

# wells and nets of n rings

test guard-well-1 {an n ring that leaves its nwell fails} -body {
    verdict [case n_out_of_well]
} -result {1 {guard n_out_of_well: fail: the n ring at -0.41,-0.41 um is not inside an nwell}}

test guard-label-7 {a ring that carries the labels of two nets fails} -body {
    verdict [case n_two_nets]
} -result {1 {guard n_two_nets: fail: the n ring at -0.41,-0.41 um carries two nets, VDD and VR}}

# blocks of subcells

test guard-block-1 {a block of two ringed subcells passes} -body {
    verdict [case block_two]
} -result {0 {guard block_two: pass (2 rings)}}

test guard-block-2 {the same block with one subcell's ring opened by one contact pitch fails} -body {
    verdict [case block_open]
} -result {1 {guard block_open: fail: ring open around nfet at 5.5,0.25 um}}

test guard-block-3 {a subcell turned by 90 degrees is placed by its transform} -body {
    verdict [case block_rotated]
} -result {1 {guard block_rotated: fail: ring open around nfet at 4.25,0.5 um}}

test guard-block-4 {a block within a block is read to its leaves} -body {
    verdict [case block_nested]
} -result {0 {guard block_nested: pass (3 rings)}}

test guard-block-5 {a subcell whose file cannot be found fails} -body {
    verdict [case block_missing]
} -match glob -result {1 {guard block_missing: fail: *no_such_cell*cannot be found*}}

# inputs the check cannot use

test guard-input-1 {no files fails} -body {
    verdict
} -result {1 {guard: fail: no cell files given}}

test guard-input-2 {missing file fails} -body {
    verdict [case absent]
} -match glob -result {1 {guard absent: fail: cannot read *absent.mag*}}

test guard-input-3 {file not starting with magic fails} -body {
    verdict [case garbled_header]
} -result {1 {guard garbled_header: fail: not a Magic cell: the first line is not 'magic'}}

test guard-input-4 {rect with three numbers fails} -body {
    verdict [case garbled_rect_short]
} -result {1 {guard garbled_rect_short: fail: line 6: rect needs 4 fields, has 3}}

test guard-input-5 {rect with a non-integer fails} -body {
    verdict [case garbled_rect_number]
} -result {1 {guard garbled_rect_number: fail: line 6: rect has '0.5', not an integer}}

test guard-input-6 {rect outside a layer section fails} -body {
    verdict [case garbled_rect_outside]
} -result {1 {guard garbled_rect_outside: fail: line 5: rect outside a layer section}}

test guard-input-7 {unknown line fails} -body {
    verdict [case garbled_line]
} -result {1 {guard garbled_line: fail: line 7: unknown line 'paint psubdiff'}}

test guard-input-8 {file cut short fails} -body {
    verdict [case garbled_truncated]
} -result {1 {guard garbled_truncated: fail: file ends without '<< end >>'}}

test guard-input-9 {a cell holding one ringed subcell is checked through it} -body {
    verdict [case subcell]
} -result {0 {guard subcell: pass (1 rings)}}

test guard-input-10 {unknown option fails} -body {
    verdict -rings [case p_closed]
} -result {1 {guard: fail: unknown option '-rings'}}

test guard-input-11 {-nwell-nets without a list fails} -body {
    verdict -nwell-nets
} -result {1 {guard: fail: -nwell-nets needs a list of nets}}

test guard-summary-1 {one failing cell among passing ones fails the run} -body {
    lassign [run_check [case p_closed] [case p_tap_gap] [case n_vr]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {guard: 3 cells, 2 pass, 1 fail}}

# generated cells

test guard-generated-1 {nfet and pfet device cells built by Magic pass} -setup {
    set start [pwd]
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base guard-test-[pid]]
    file mkdir $dir
    cd $dir
    set script [open build.tcl w]
    puts $script [list lappend auto_path [file join $root generators]]
    puts $script {package require arlo}
    puts $script {arlo::device {device nfet_01v8_lvt w 1 l 0.35 fingers 4 dummies 1}}
    puts $script {arlo::device {device pfet_01v8_lvt w 2 l 1 fingers 3 dummies 1}}
    puts $script {quit -noprompt}
    close $script
} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic cannot load sky130A"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc build.tcl << "" 2>@1
    set cells [lsort [glob -directory [file join build mag] *.mag]]
    lassign [run_check {*}$cells] status output
    list [llength $cells] $status $output
} -cleanup {
    cd $start
    file delete -force $dir
} -match glob -result [list 2 0 [join {
    {guard device_n_*: pass (1 rings)}
    {guard device_p_*: pass (1 rings)}
    {guard: 2 cells, 2 pass, 0 fail}
} \n]]

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed ? 1 : 0}]
