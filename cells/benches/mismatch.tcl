# mismatch of a gallery mirror from many copies in one ngspice run: each copy's devices
# draw their own threshold offsets, so one operating point gives one sample per copy

namespace eval mismatch {
    # threshold matching coefficients of the kit card (models_global.spice), in mV um
    variable coefficient {n 5.456 p 10.89}
    variable iref 2e-6
}

# a deck of copies of one mirror: each diode fed iref, each output held at its diode's voltage;
# it prints ratio_error_K_dN for copy K and output DN, in per cent (ngspice prints lower case)
proc mismatch::mirror_deck {title params netlist copies vdd corner} {
    variable iref
    lassign [arlo::netlist_of mirror $params] cell ports
    set normal [arlo::mirror_defaults $params]
    set type [arlo::type_letter [dict get $normal device]]
    set rail [expr {$type eq "n" ? "0" : "vdd"}]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* $title" ".lib $kit $corner" ".include $netlist" ".temp 27" "Vdd vdd 0 $vdd"]
    set outputs [outputs $normal]
    for {set k 1} {$k <= $copies} {incr k} {
        if {$type eq "n"} {
            lappend lines "I$k vdd g$k $iref"
        } else {
            lappend lines "I$k g$k 0 $iref"
        }
        lappend lines "E$k h$k 0 g$k 0 1"
        set pins {}
        foreach port $ports {
            if {$port eq "G"} {
                lappend pins g$k
            } elseif {[dict exists $outputs $port]} {
                lappend pins d${k}_$port
                if {$type eq "n"} {
                    lappend lines "V${k}_$port h$k d${k}_$port 0"
                } else {
                    lappend lines "V${k}_$port d${k}_$port h$k 0"
                }
            } else {
                lappend pins $rail
            }
        }
        lappend lines "X$k [join $pins] $cell"
    }
    lappend lines .control "set num_threads=1" op
    for {set k 1} {$k <= $copies} {incr k} {
        dict for {port ratio} $outputs {
            set name ratio_error_${k}_[string tolower $port]
            lappend lines "let $name = 100 * (i(v${k}_$port) / ($ratio * $iref) - 1)" "print $name"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# each output drain of a mirror and its ratio to the diode entry
proc mismatch::outputs {normal} {
    set ratio [dict get $normal ratio]
    set diode [dict get $normal diode]
    set outputs [dict create]
    set entry 0
    foreach r $ratio {
        incr entry
        if {$entry == $diode} continue
        dict set outputs D$entry [expr {double($r) / [lindex $ratio $diode-1]}]
    }
    return $outputs
}

# run a deck in its own folder on one thread with a fixed seed, in the HSPICE-compatible mode
# that signoff runs the kit in; returns whether ngspice failed and what it printed. The seed
# goes into the deck as '.option seed', the second line: ngspice 45 draws the kit's agauss
# offsets while it reads the deck, and 'set rndseed' in .spiceinit does not reach those
# draws (two runs of one deck gave different offsets), while '.option seed' does
proc mismatch::ngspice {folder deck seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "the seed must be a positive integer, not '$seed'"
    }
    file mkdir $folder
    set lines [split $deck \n]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [join [linsert $lines 1 ".option seed=$seed"] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    return [list $failed $output]
}

# the same, where a failed run is an error
proc mismatch::run {folder deck seed} {
    lassign [ngspice $folder $deck $seed] failed output
    if {$failed} {
        error "ngspice failed in $folder: [string range $output end-600 end]"
    }
    return $output
}

# values of the figures named name_1_port ... name_count_port; a figure missing, printed
# twice or not a number is an error
proc mismatch::samples {output name count port} {
    set port [string tolower $port]
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp "^${name}_(\\d+)_$port = (\\S+)$" [string trim $line] -> k value]} {
            if {[dict exists $found $k]} {
                error "$name $k $port is printed twice"
            }
            if {![string is double -strict $value]} {
                error "$name $k $port is '$value', not a number"
            }
            dict set found $k $value
        }
    }
    set values {}
    for {set k 1} {$k <= $count} {incr k} {
        if {![dict exists $found $k]} {
            error "$name $k $port is missing ([dict size $found] of $count samples found)"
        }
        lappend values [dict get $found $k]
    }
    return $values
}

# sample standard deviation
proc mismatch::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two samples or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# hand sigma of a ratio error in per cent: the threshold offsets of the diode entry and the
# output entry, each the card's coefficient over the root of its gate area, times gm/ID
proc mismatch::hand_sigma {type w l units_in units_out gm_id} {
    variable coefficient
    set unit [expr {[dict get $coefficient $type] / sqrt($w * $l)}]
    set offset [expr {$unit * sqrt(1.0 / $units_in + 1.0 / $units_out)}]
    return [expr {100 * $gm_id * $offset / 1000}]
}

# true when measured lies within a fraction of reference
proc mismatch::within {measured reference fraction} {
    if {$reference <= 0} {
        error "the reference sigma $reference is not positive"
    }
    expr {abs($measured / $reference - 1) <= $fraction}
}

# a deck of one copy at the nominal corner that prints gm and id of the diode entry's device
proc mismatch::gm_id_deck {params netlist vdd} {
    set deck [mirror_deck "gm/ID of the diode entry" $params $netlist 1 $vdd tt]
    set normal [arlo::mirror_defaults $params]
    set device "@m.x1.xm[dict get $normal diode].msky130_fd_pr__[dict get $normal device]"
    set print "print $device\[gm\] $device\[id\]\n.endc"
    return [string map [list "\n.endc" "\n$print"] $deck]
}

proc mismatch::gm_id {output} {
    if {![regexp {\[gm\] = (\S+)} $output -> gm] || ![regexp {\[id\] = (\S+)} $output -> id]} {
        error "no gm and id in the operating point"
    }
    if {![string is double -strict $gm] || ![string is double -strict $id] || $id == 0} {
        error "gm '$gm' and id '$id' give no gm/ID"
    }
    return [expr {abs($gm / $id)}]
}
