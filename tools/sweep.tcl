# tclsh tools/sweep.tcl SEED COUNT
# draws COUNT valid parameter sets for each generator from SEED, builds them under
# build/sweep/, runs signoff's drawn checks (drc, lvs, pex) on them and reports the share
# of cells that pass all three; a score for the generators, not a gate

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require arlo

namespace eval sweep {
    variable attempts 200
    variable checks {drc lvs pex}
}

# a length in um on the 5 nm grid, drawn evenly from low to high
proc sweep::length {low high} {
    set steps [expr {int(round(($high - $low) / 0.005))}]
    return [arlo::um [expr {int(round($low * 1000)) + 5 * int(rand() * ($steps + 1))}]]
}

proc sweep::whole {low high} {
    return [expr {$low + int(rand() * ($high - $low + 1))}]
}

proc sweep::pick {choices} {
    return [lindex $choices [expr {int(rand() * [llength $choices])}]]
}

proc sweep::mos {} {
    return [pick {nfet_01v8_lvt pfet_01v8_lvt}]
}

# one parameter dict of a generator, drawn within ranges that a block would use;
# the generator's own checks decide whether it is valid
proc sweep::draw {generator} {
    switch -- $generator {
        device {
            set device [mos]
            set params [list device $device w [length 0.42 6] l [length 0.35 8] \
                fingers [whole 1 8] dummies [whole 0 1]]
            if {$device eq "pfet_01v8_lvt" && rand() < 0.3} {
                lappend params bulk VR
            }
            return $params
        }
        guard {
            # LVS cannot judge a cell without a device, so a ring is drawn with its capacitor
            return [list kind [pick {p n}] box [list 0 0 [length 2 10] [length 3 10]] \
                width [length 0.41 1.2] cap 1]
        }
        mirror {
            set entries [whole 2 5]
            set ratio {}
            for {set e 0} {$e < $entries} {incr e} {
                lappend ratio [whole 1 4]
            }
            set params [list device [mos] w [length 0.42 4] l [length 0.35 8] ratio $ratio \
                units [whole 1 3] diode [whole 1 $entries] dummies [whole 0 1]]
            if {rand() < 0.5} {
                set sources {}
                for {set e 1} {$e <= $entries} {incr e} {
                    lappend sources S$e
                }
                lappend params sources $sources
            }
            return $params
        }
        pair {
            return [list device [mos] w [length 0.42 6] l [length 0.35 6] units [whole 1 6] \
                pattern [pick {abba abab}] sources [pick {common split}] dummies [whole 0 1]]
        }
        triode {
            return [list device [mos] w [length 0.42 4] l [length 0.35 16] \
                series [whole 1 6] parallel [whole 1 4] dummies [whole 0 1]]
        }
        resistor {
            return [list w [pick {0.35 0.69 1.41 2.85 5.73}] length [length 1 30] segments [whole 1 6]]
        }
        mimcap {
            return [list w [length 2 20] columns [whole 1 6] rows [whole 1 6] dummies [whole 0 1]]
        }
        default {
            error "no draw for generator '$generator'"
        }
    }
}

# count valid entries of every generator; a draw that the generator refuses is drawn again
proc sweep::entries {seed count {generators ""}} {
    variable attempts
    if {$generators eq ""} {
        set generators $arlo::generators
    }
    expr {srand($seed)}
    set entries {}
    set names [dict create]
    foreach generator $generators {
        set found 0
        for {set attempt 0} {$found < $count} {incr attempt} {
            if {$attempt >= $attempts} {
                error "$generator: only $found valid sets in $attempts draws"
            }
            set params [draw $generator]
            if {[catch {arlo::identify $generator $params} identity options]} {
                if {[lrange [dict get $options -errorcode] 0 1] ne {ARLO PARAM}} {
                    return -options $options $identity
                }
                continue
            }
            set name [lindex $identity 0]
            if {[dict exists $names $name]} continue
            dict set names $name 1
            lappend entries [list $generator $params sweep $name]
            incr found
        }
    }
    return $entries
}

# per cell, the checks that did not pass, from signoff's report; a cell or check that the
# report lacks is an error, so that nothing unread counts as clean
proc sweep::failures {report cells} {
    variable checks
    package require json
    if {[catch {open $report} channel]} {
        error "cannot read $report: $channel"
    }
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} data]} {
        error "$report is not JSON: $data"
    }
    set failures [dict create]
    foreach cell $cells {
        dict set failures $cell {}
    }
    foreach check $checks {
        if {![dict exists $data checks $check items]} {
            error "$report has no $check items"
        }
        set seen {}
        foreach item [dict get $data checks $check items] {
            if {![dict exists $item name] || ![dict exists $item status]} {
                error "$report has a $check item without a name or status"
            }
            set cell [dict get $item name]
            if {$cell ni $cells} continue
            lappend seen $cell
            if {[dict get $item status] ne "pass"} {
                set text [expr {[dict exists $item text] ? [dict get $item text] : ""}]
                dict lappend failures $cell "$check: $text"
            }
        }
        foreach cell $cells {
            if {$cell ni $seen} {
                error "$report gives no $check result for $cell"
            }
        }
    }
    return $failures
}

proc sweep::main {argv} {
    global root env
    lassign $argv seed count
    if {![string is integer -strict $seed] || ![string is integer -strict $count] || $count < 1} {
        error "usage: tclsh tools/sweep.tcl SEED COUNT"
    }
    set folder [file join build sweep]
    cd $root
    file delete -force $folder
    file mkdir $folder
    set entries [entries $seed $count]

    # cell list, layouts, views and netlists under build/sweep
    set list [file join $folder cells.tcl]
    set channel [open $list w]
    puts $channel "# drawn by tools/sweep.tcl with seed $seed, $count sets a generator"
    puts $channel "set cells {"
    foreach entry $entries {
        puts $channel "    [list [lrange $entry 0 2]]"
    }
    puts $channel "}"
    close $channel
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env(ARLO_CELLS) $list
    set env(ARLO_BUILD) $folder
    exec magic -dnull -noconsole -rcfile $rcfile [file join tools build_layouts.tcl] \
        < /dev/null > [file join $folder layouts.log] 2>@1
    exec tclsh [file join tools build_views.tcl] [file join $folder xschem] $list > /dev/null
    exec [file join tools netlist.sh] [file join $folder xschem] [file join $folder netlist] 2>@1

    # signoff's drawn checks on a configuration of the drawn cells
    set cells [lmap entry $entries {lindex $entry 3}]
    set config [file join $folder sweep.toml]
    set channel [open $config w]
    puts $channel "kind = \"analog\"\nkit = \"sky130\"\n"
    puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"
    puts $channel "\[\[corner\]\]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 1.2\ntemp = 27\n"
    puts $channel "\[\[corner\]\]\nname = \"ff\"\nprocess = \"ff\"\nvdd = 1.2\ntemp = 27\n"
    puts $channel "\[library\]\ncells = \[[join [lmap cell $cells {format {"%s"} $cell}] {, }]\]"
    puts $channel "layout = \"$folder/mag/{cell}.mag\"\nschematic = \"$folder/netlist/{cell}.spice\""
    close $channel
    catch {exec signoff run $config --only [join $::sweep::checks ,] > [file join $folder signoff.log] 2>@1}
    set failures [failures [file join build signoff sweep report.json] $cells]

    set clean 0
    foreach entry $entries {
        lassign $entry generator params use name
        set problems [dict get $failures $name]
        if {[llength $problems]} {
            puts "fail $generator [list $params]: [join $problems {; }]"
        } else {
            incr clean
        }
    }
    set total [llength $entries]
    puts [format "sweep seed %d, %d sets a generator: %d of %d cells clean (%.0f %%)" \
        $seed $count $clean $total [expr {100.0 * $clean / $total}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
