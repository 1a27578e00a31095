namespace eval sizing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable corners {tt ss ff sf fs}
    variable temps {-25 27 100}
    variable supplies {1.08 1.2 1.32}
    variable rscales {1.0 0.85 1.15}
    variable views {kit restored libsref}

    # the pinch-off voltage keeps one surface potential for every device, so only vt0, gamma
    # and the specific current are fitted; the fits are taken at a drain-source voltage of vref
    variable psi0 0.8
    variable vref 0.5

    # threshold matching of the kit card (models_global.spice) in mV um, and of the ring alone in per cent
    variable matching {nfet 5.456 pfet 10.89 ring 0.40}

    variable budgets {sigma 1.6 resistor 0.2}
}

# input files

proc sizing::fail {message} {
    return -code error -errorcode SIZING $message
}

# a data file read as Tcl in an interpreter whose only commands are the given procedures,
# so that any other word, a missing brace or a wrong argument count stops the read
proc sizing::read_records {path commands} {
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    foreach command [$reader eval {info commands}] {
        $reader hide $command
    }
    variable records {}
    foreach command $commands {
        $reader alias $command sizing::record $command
    }
    set number 0
    set start 1
    set command ""
    foreach line [split $text \n] {
        incr number
        append command $line \n
        if {![info complete $command]} continue
        if {[catch {$reader invokehidden eval $command} message]} {
            interp delete $reader
            fail "$path line $start: $message"
        }
        set command ""
        set start [expr {$number + 1}]
    }
    interp delete $reader
    if {[string trim $command] ne ""} {
        fail "$path line $start: the record is not closed"
    }
    if {![llength $records]} {
        fail "$path holds no records"
    }
    return $records
}

proc sizing::record {command args} {
    variable records
    lappend records [list $command {*}$args]
    return
}

proc sizing::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail "$what is '$value', not a number"
    }
    return $value
}

proc sizing::positive {value what} {
    if {[number $value $what] <= 0} {
        fail "$what is $value, not a positive number"
    }
    return $value
}

proc sizing::load_sizes {path} {
    set sizes [dict create devices {} resistor {} ring {} output {}]
    foreach record [read_records $path {device resistor ring output}] {
        set arguments [lassign $record kind]
        switch $kind {
            device {
                if {[llength $arguments] ni {4 5}} {
                    fail "$path: device needs NAME TYPE W L ?COPIES?, got '$arguments'"
                }
                lassign $arguments name type w l copies
                if {$copies eq ""} {
                    set copies 1
                }
                if {$type ni {nfet pfet}} {
                    fail "$path: device $name has type '$type', not nfet or pfet"
                }
                if {![string is integer -strict $copies] || $copies < 1} {
                    fail "$path: device $name has $copies copies"
                }
                if {[dict exists $sizes devices $name]} {
                    fail "$path: device $name is given twice"
                }
                dict set sizes devices $name [list type $type w [positive $w "$name W"] \
                    l [positive $l "$name L"] m $copies]
            }
            resistor {
                if {[llength $arguments] != 3} {
                    fail "$path: resistor needs NAME W L, got '$arguments'"
                }
                lassign $arguments name w l
                dict set sizes resistor [list name $name w [positive $w "$name W"] l [positive $l "$name L"]]
            }
            ring - output {
                if {[llength $arguments] % 2} {
                    fail "$path: $kind needs key value pairs, got '$arguments'"
                }
                foreach {key value} $arguments {
                    dict set sizes $kind $key [positive $value "$kind $key"]
                }
            }
        }
    }
    foreach name [concat [model_devices] Mrn Mrp] {
        if {![dict exists $sizes devices $name]} {
            fail "$path gives no size for device $name"
        }
    }
    foreach {kind keys} {ring {stages node rail} output {divide load} resistor {w l}} {
        foreach key $keys {
            if {![dict exists $sizes $kind $key]} {
                fail "$path gives no $kind $key"
            }
        }
    }
    return $sizes
}

proc sizing::model_devices {} {
    return {Mpcn Mpc Mncp Mncc Mnc M1 M2 M2c M3 M3c M4 M4c M5 M5c Md Mt Mg0 Mg1 Mg2
        MAt MAu Mh0 Mh1 MBt MBu Msuma Msumac Ms Mo}
}

proc sizing::triode_devices {} {
    return {Mt MAt MBt}
}

# geometry key of a device: type, W and L
proc sizing::geometry {sizes name} {
    set device [dict get $sizes devices $name]
    return [list [dict get $device type] [dict get $device w] [dict get $device l]]
}

proc sizing::geometries {sizes} {
    set keys {}
    foreach name [model_devices] {
        lappend keys [geometry $sizes $name]
    }
    return [lsort -unique $keys]
}

proc sizing::load_devices {path sizes} {
    variable corners
    variable temps
    set table [dict create runs {} mos {} resistor {} ring {} card {}]
    set records [read_records $path {run mos resistor ring card}]
    foreach record $records {
        set arguments [lassign $record kind]
        switch $kind {
            run {
                if {[llength $arguments] != 2} {
                    fail "$path: run needs NAME TEXT, got '$arguments'"
                }
                dict set table runs {*}$arguments
            }
            mos {
                if {[llength $arguments] != 8} {
                    fail "$path: mos needs RUN TYPE W L CORNER TEMP REGION FIGURES, got '$arguments'"
                }
                lassign $arguments run type w l corner temp region figures
                set where "mos $type $w $l $corner $temp $region"
                if {$region ni {saturation triode}} {
                    fail "$path: $where names no region of saturation or triode"
                }
                set values [figures $figures {vt0 gamma is m theta dibl rms} $where]
                foreach key {is m} {
                    positive [dict get $values $key] "$where $key"
                }
                dict set table mos [list $type $w $l] $corner $temp $region [dict merge $values [list run $run]]
            }
            resistor {
                if {[llength $arguments] != 6} {
                    fail "$path: resistor needs RUN W L CORNER TEMP FIGURES, got '$arguments'"
                }
                lassign $arguments run w l corner temp figures
                set values [figures $figures {r} "resistor $corner $temp"]
                positive [dict get $values r] "resistor $corner $temp r"
                dict set table resistor [list $w $l] $corner $temp [dict merge $values [list run $run]]
            }
            ring {
                if {[llength $arguments] != 4} {
                    fail "$path: ring needs RUN CORNER TEMP FIGURES, got '$arguments'"
                }
                lassign $arguments run corner temp figures
                set values [figures $figures {current vr f} "ring $corner $temp"]
                foreach key {current vr f} {
                    positive [dict get $values $key] "ring $corner $temp $key"
                }
                set key [list $corner $temp]
                set points [expr {[dict exists $table ring $key] ? [dict get $table ring $key] : {}}]
                dict set table ring $key [linsert $points end [dict merge $values [list run $run]]]
            }
            card {
                if {[llength $arguments] != 2} {
                    fail "$path: card needs NAME VALUE, got '$arguments'"
                }
                lassign $arguments name value
                dict set table card $name [number $value "card $name"]
            }
        }
    }

    # completeness
    foreach record $records {
        if {[lindex $record 0] in {mos resistor ring} && ![dict exists $table runs [lindex $record 1]]} {
            fail "$path: '[lrange $record 0 end-1]' names run '[lindex $record 1]', which is not described"
        }
    }
    set resistor [list [dict get $sizes resistor w] [dict get $sizes resistor l]]
    foreach corner $corners {
        foreach temp $temps {
            foreach key [geometries $sizes] {
                foreach region {saturation triode} {
                    if {![dict exists $table mos $key $corner $temp $region]} {
                        fail "$path has no $region figures of [join $key { }] at $corner, $temp C"
                    }
                }
            }
            if {![dict exists $table resistor $resistor $corner $temp]} {
                fail "$path has no figures of the resistor at $corner, $temp C"
            }
            if {![dict exists $table ring [list $corner $temp]] || \
                    [llength [dict get $table ring [list $corner $temp]]] < 2} {
                fail "$path has fewer than two ring points at $corner, $temp C"
            }
            set points [lsort -real -index 1 [lmap point [dict get $table ring [list $corner $temp]] {
                list $point [dict get $point current]
            }]]
            dict set table ring [list $corner $temp] [lmap pair $points {lindex $pair 0}]
        }
    }
    foreach name {rs body_dl body_dw head head_w tc1_body tc1_rs tc2_body tc1_head tc2_head tnom tc1_libsref} {
        if {![dict exists $table card $name]} {
            fail "$path has no card value $name"
        }
    }
    return $table
}

proc sizing::figures {figures keys where} {
    if {[catch {dict size $figures}] || [llength $figures] % 2} {
        fail "$where: figures '$figures' are not key value pairs"
    }
    set values {}
    foreach key $keys {
        if {![dict exists $figures $key]} {
            fail "$where has no $key"
        }
        dict set values $key [number [dict get $figures $key] "$where $key"]
    }
    return $values
}

# the rows of the specification that the hand figures are judged on
# the bounds of spec rows of a limits file as a dict row -> key -> number; wanted pairs each
# row name with the keys it must have, and a row or key missing is an error
proc sizing::load_limits {path {wanted {frequency {min max} drift {max} supply {max} current {max}}}} {
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set row {}
    set index 0
    foreach line [concat $lines {{[[end]]}}] {
        incr index
        set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {$line eq ""} continue
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} {
            if {[dict exists $row name]} {
                dict set rows [dict get $row name] $row
            }
            set row [expr {$table eq "spec" ? {kind spec} : {}}]
            continue
        }
        if {![dict exists $row kind]} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path line $index is not a key = value line: $line"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        }
        dict set row $key $value
    }
    set limits {}
    foreach {name keys} $wanted {
        if {![dict exists $rows $name]} {
            fail "$path has no spec row $name"
        }
        foreach key $keys {
            if {![dict exists $rows $name $key]} {
                fail "$path: spec row $name has no $key"
            }
            dict set limits $name $key [number [dict get $rows $name $key] "$path: $name $key"]
        }
    }
    return $limits
}

# device model

proc sizing::thermal {temp} {
    expr {8.617333262e-5 * ($temp + 273.15)}
}

# inversion charge q of the normalised voltage v = 2 q + m ln q, where m is the ratio of the
# weak-inversion slope factor to that of strong inversion
proc sizing::charge {v m} {
    set x [expr {$v > 1.0 ? log($v / 2.0) : $v / $m}]
    for {set k 0} {$k < 60} {incr k} {
        set q [expr {exp($x)}]
        set step [expr {(2.0 * $q + $m * $x - $v) / (2.0 * $q + $m)}]
        set x [expr {$x - $step}]
        if {abs($step) < 1e-12} break
    }
    return [expr {exp($x)}]
}

proc sizing::inversion {v m} {
    set q [charge $v $m]
    expr {$q * $q + $q}
}

# normalised voltage of a normalised current
proc sizing::voltage {i m} {
    set q [expr {2.0 * $i / (sqrt(1.0 + 4.0 * $i) + 1.0)}]
    expr {2.0 * $q + $m * log($q)}
}

proc sizing::pinch {p vg} {
    variable psi0
    set c [expr {sqrt($psi0) + [dict get $p gamma] / 2.0}]
    set a [expr {$vg - [dict get $p vt0] + $c * $c}]
    if {$a <= 0} {
        return [expr {-$psi0}]
    }
    expr {$vg - [dict get $p vt0] - [dict get $p gamma] * (sqrt($a) - $c)}
}

proc sizing::gate {p vp} {
    variable psi0
    if {$vp < -$psi0} {
        set vp [expr {-$psi0}]
    }
    expr {[dict get $p vt0] + $vp + [dict get $p gamma] * (sqrt($vp + $psi0) - sqrt($psi0))}
}

# a device's figures with its threshold moved by drain-induced barrier lowering from the
# drain-source voltage of the fits to the one given
proc sizing::at_drain {p vds} {
    variable vref
    dict set p vt0 [expr {[dict get $p vt0] - [dict get $p dibl] * ($vds - $vref)}]
}

# drain current of a device whose voltages are taken from its body, so a pfet is given
# its voltages below the supply; theta is the mobility reduction by the inversion charge
proc sizing::current {p vg vs vd} {
    set p [at_drain $p [expr {$vd - $vs}]]
    set ut [dict get $p ut]
    set m [dict get $p m]
    set vp [pinch $p $vg]
    set qf [charge [expr {($vp - $vs) / $ut}] $m]
    set qr [charge [expr {($vp - $vd) / $ut}] $m]
    expr {[dict get $p is] * ($qf * $qf + $qf - $qr * $qr - $qr) / (1.0 + [dict get $p theta] * ($qf + $qr))}
}

# gate voltage that carries a current, for a diode when no drain is given
proc sizing::gate_for {p current vs {vd {}}} {
    set ut [dict get $p ut]
    set m [dict get $p m]
    set theta [dict get $p theta]
    set i [expr {$current / [dict get $p is]}]
    set vg [gate $p [expr {$vs + $ut * [voltage $i $m]}]]
    for {set k 0} {$k < 50} {incr k} {
        set drain [expr {$vd eq "" ? $vg : $vd}]
        set shifted [at_drain $p [expr {$drain - $vs}]]
        set vp [pinch $shifted $vg]
        set qf [charge [expr {($vp - $vs) / $ut}] $m]
        set qr [charge [expr {($vp - $drain) / $ut}] $m]
        set forward [expr {$i * (1.0 + $theta * ($qf + $qr)) + $qr * $qr + $qr}]
        set previous $vg
        set vg [gate $shifted [expr {$vs + $ut * [voltage $forward $m]}]]
        if {abs($vg - $previous) < 1e-9} break
    }
    settled gate_for $vg $previous
    return $vg
}

# a fixed-point solver whose last step moved its voltage more than 1 uV has not converged (each
# stops at a step under 1 nV, or after 50 steps)
proc sizing::settled {solver value previous} {
    if {abs($value - $previous) > 1e-6} {
        fail "no convergence of $solver: its last step moved [format %.3g [expr {$value - $previous}]] V"
    }
}

# source voltage of a saturated device that carries a current
proc sizing::source_for {p current vg vd} {
    set ut [dict get $p ut]
    set m [dict get $p m]
    set theta [dict get $p theta]
    set i [expr {$current / [dict get $p is]}]
    set vs 0.0
    set qf 0.0
    for {set k 0} {$k < 50} {incr k} {
        set vp [pinch [at_drain $p [expr {$vd - $vs}]] $vg]
        set qr [charge [expr {($vp - $vd) / $ut}] $m]
        set forward [expr {$i * (1.0 + $theta * ($qf + $qr)) + $qr * $qr + $qr}]
        set previous $vs
        set vs [expr {$vp - $ut * [voltage $forward $m]}]
        set qf [charge [expr {($vp - $vs) / $ut}] $m]
        if {abs($vs - $previous) < 1e-9} break
    }
    settled source_for $vs $previous
    return $vs
}

# drain voltage of a device in triode that carries a current, or the empty string when
# the current is more than the device carries in saturation
proc sizing::drain_for {p current vg vs} {
    set ut [dict get $p ut]
    set m [dict get $p m]
    set theta [dict get $p theta]
    set i [expr {$current / [dict get $p is]}]
    set vd $vs
    set qr 0.0
    for {set k 0} {$k < 50} {incr k} {
        set vp [pinch [at_drain $p [expr {$vd - $vs}]] $vg]
        set qf [charge [expr {($vp - $vs) / $ut}] $m]
        set reverse [expr {$qf * $qf + $qf - $i * (1.0 + $theta * ($qf + $qr))}]
        if {$reverse <= 0} {
            return ""
        }
        set previous $vd
        set vd [expr {$vp - $ut * [voltage $reverse $m]}]
        set qr [charge [expr {($vp - $vd) / $ut}] $m]
        if {abs($vd - $previous) < 1e-9} break
    }
    settled drain_for $vd $previous
    return $vd
}

# a root of a command between two bounds by the Illinois method
proc sizing::root {command low high {tolerance 1e-9}} {
    set a $low
    set b $high
    set fa [{*}$command $a]
    set fb [{*}$command $b]
    if {$fa * $fb > 0} {
        fail "no root of [lindex $command 0] between $low and $high"
    }
    for {set k 0} {$k < 200} {incr k} {
        if {$fb == 0 || abs($b - $a) < $tolerance} {
            return $b
        }
        set c [expr {($a * $fb - $b * $fa) / ($fb - $fa)}]
        set fc [{*}$command $c]
        if {$fc * $fb < 0} {
            set a $b
            set fa $fb
        } else {
            set fa [expr {$fa / 2.0}]
        }
        set b $c
        set fb $fc
    }
    fail "no convergence of [lindex $command 0] between $low and $high"
}

# circuit

# figures of every device at a corner and temperature, a device's specific current scaled by its
# copies and its threshold moved by its offset
proc sizing::devices_at {model corner temp offsets} {
    set sizes [dict get $model sizes]
    set table [dict get $model table]
    set ut [thermal $temp]
    set devices {}
    foreach name [model_devices] {
        set device [dict get $sizes devices $name]
        set region [expr {$name in [triode_devices] ? "triode" : "saturation"}]
        set p [dict get $table mos [geometry $sizes $name] $corner $temp $region]
        dict set p ut $ut
        dict set p is [expr {[dict get $p is] * [dict get $device m]}]
        if {[dict exists $offsets $name]} {
            dict set p vt0 [expr {[dict get $p vt0] + [dict get $offsets $name]}]
        }
        dict set devices $name $p
    }
    return $devices
}

# the resistor in one of three views: the kit's models as ngspice runs them, whose body is flat
# in temperature, the combined library's body coefficients restored, and the libs.ref card's
proc sizing::resistance {model corner temp rscale view} {
    set sizes [dict get $model sizes]
    set table [dict get $model table]
    dict with table card {}
    set w [dict get $sizes resistor w]
    set l [dict get $sizes resistor l]
    set dt [expr {$temp - $tnom}]
    set heads [expr {2.0 * $head / ($w - $body_dw + $head_w) * (1.0 + $tc1_head * $dt + $tc2_head * $dt * $dt)}]
    set body [expr {([dict get $table resistor [list $w $l] $corner $temp r] - $heads) * $rscale}]
    switch $view {
        kit {set tc1 0.0; set tc2 0.0}
        restored {set tc1 [expr {$tc1_body + $tc1_rs * $rs * $rscale}]; set tc2 $tc2_body}
        libsref {set tc1 $tc1_libsref; set tc2 $tc2_body}
        default {fail "unknown resistor view '$view'"}
    }
    expr {$body * (1.0 + $tc1 * $dt + $tc2 * $dt * $dt) + $heads}
}

# ring rail voltage and effective node capacitance at a current, from the ring points at the
# corner and temperature, log-linear between neighbouring points and beyond the end ones
proc sizing::ring_at {model corner temp current} {
    set sizes [dict get $model sizes]
    set points [dict get $model table ring [list $corner $temp]]
    set stages [dict get $sizes ring stages]
    set k 1
    while {$k < [llength $points] - 1 && [dict get [lindex $points $k] current] < $current} {
        incr k
    }
    set figures {}
    foreach point [list [lindex $points $k-1] [lindex $points $k]] {
        set i [dict get $point current]
        set vr [dict get $point vr]
        lappend figures [list [expr {log($i)}] [expr {log($vr)}] \
            [expr {log($i / ($stages * [dict get $point f] * $vr))}]]
    }
    lassign $figures first second
    set share [expr {(log($current) - [lindex $first 0]) / ([lindex $second 0] - [lindex $first 0])}]
    set vr [expr {exp([lindex $first 1] + $share * ([lindex $second 1] - [lindex $first 1]))}]
    set capacitance [expr {exp([lindex $first 2] + $share * ([lindex $second 2] - [lindex $first 2]))}]
    return [list $vr $capacitance]
}

# node voltages of the core and its copies at a current through M2; pfet voltages are taken
# below the supply, marked with a trailing p
proc sizing::core {d vdd r current} {
    set n1 0.45
    set pcp 0.9
    set pc [expr {$vdd - $pcp}]
    set pgp 0.55
    set s3p 0.2
    set s4p 0.2
    set s5p 0.2
    set snp 0.2
    set i3 $current
    set i5 $current
    set incp $current
    set nc 0.7
    set tg 0.6
    for {set pass 0} {$pass < 3} {incr pass} {
        set pc [root [list sizing::cascode_bias $d $vdd $n1] 0.0 $vdd 1e-7]
        set pcp [expr {$vdd - $pc}]
        set ipcn [current [dict get $d Mpcn] $n1 0.0 $pc]
        set s4p [source_for [dict get $d M4c] $current $pcp $pgp]
        set pgp [gate_for [dict get $d M4] $current 0.0 $s4p]
        set s3p [source_for [dict get $d M3c] $i3 $pcp [expr {$vdd - $n1}]]
        set i3 [current [dict get $d M3] $pgp 0.0 $s3p]
        set n1 [gate_for [dict get $d M1] $i3 0.0]
        set s5p [source_for [dict get $d M5c] $i5 $pcp [expr {$vdd - $tg}]]
        set i5 [current [dict get $d M5] $pgp 0.0 $s5p]
        set tg [gate_for [dict get $d Md] $i5 0.0]
        set snp [source_for [dict get $d Mncc] $incp $pcp [expr {$vdd - $nc}]]
        set incp [current [dict get $d Mncp] $pgp 0.0 $snp]
        set nc [gate_for [dict get $d Mnc] $incp 0.0]
    }
    set d2 [source_for [dict get $d M2c] $current $nc [expr {$vdd - $pgp}]]
    set rs [source_for [dict get $d M2] $current $n1 $d2]
    set t [drain_for [dict get $d Mt] $current $tg 0.0]
    set nodes [dict create n1 $n1 pc $pc pg [expr {$vdd - $pgp}] nc $nc tg $tg \
        d2 $d2 rs $rs i3 $i3 i4 $current i5 $i5 incp $incp ipcn $ipcn]
    if {$t eq ""} {
        dict set nodes balance -1.0
    } else {
        dict set nodes t $t
        dict set nodes balance [expr {$rs - $t - $current * $r}]
    }
    return $nodes
}

# a current that the copies cannot carry at this supply counts as too much current, and the
# solved point is taken again outside the catch
proc sizing::cascode_bias {d vdd n1 pc} {
    set pcp [expr {$vdd - $pc}]
    expr {[current [dict get $d Mpcn] $n1 0.0 $pc] - [current [dict get $d Mpc] $pcp 0.0 $pcp]}
}

proc sizing::core_balance {d vdd r logcurrent} {
    if {[catch {core $d $vdd $r [expr {exp($logcurrent)}]} nodes]} {
        return -1.0
    }
    dict get $nodes balance
}

# the pfet copy Mg0 into the stacked diodes Mg1 and Mg2, and the nfet copy Mh0 into the pfet
# diode Mh1, each as the copy's current less the current asked for, falling in the current
proc sizing::stack_balance {d vdd pgp logcurrent} {
    set current [expr {exp($logcurrent)}]
    set gm [gate_for [dict get $d Mg2] $current 0.0]
    set ga [gate_for [dict get $d Mg1] $current $gm]
    expr {[current [dict get $d Mg0] $pgp 0.0 [expr {$vdd - $ga}]] / $current - 1.0}
}

proc sizing::diode_balance {d vdd n1 logcurrent} {
    set current [expr {exp($logcurrent)}]
    set gb [expr {$vdd - [gate_for [dict get $d Mh1] $current 0.0]}]
    expr {[current [dict get $d Mh0] $n1 0.0 $gb] / $current - 1.0}
}

proc sizing::branch_a {d ga sum va} {
    expr {[current [dict get $d MAt] $ga 0.0 $va] - [current [dict get $d MAu] $ga $va $sum]}
}

proc sizing::branch_b {d gbp sump vbp} {
    expr {[current [dict get $d MBt] $gbp 0.0 $vbp] - [current [dict get $d MBu] $gbp $vbp $sump]}
}

# operating point of the reference and ring: the conditions name corner, temp, vdd, rscale and
# view, and may give offsets (a device's threshold shift in V) and vout, an output held fixed
proc sizing::operate {model conditions} {
    set offsets {}
    set vout ""
    dict with conditions {}
    set d [devices_at $model $corner $temp $offsets]
    set r [resistance $model $corner $temp $rscale $view]

    # core
    set low 1e-9
    while {[core_balance $d $vdd $r [expr {log($low)}]] <= 0} {
        set low [expr {2.0 * $low}]
        if {$low > 1e-6} {
            fail "the core has no running state at $corner, $temp C, $vdd V"
        }
    }
    set logcurrent [root [list sizing::core_balance $d $vdd $r] [expr {log($low)}] [expr {log(2e-5)}] 1e-10]
    set op [core $d $vdd $r [expr {exp($logcurrent)}]]
    dict with op {}
    set pgp [expr {$vdd - $pg}]

    # triode gates
    set ig [expr {exp([root [list sizing::stack_balance $d $vdd $pgp] [expr {log(1e-12)}] [expr {log(1e-4)}] 1e-9])}]
    set gm [gate_for [dict get $d Mg2] $ig 0.0]
    set ga [gate_for [dict get $d Mg1] $ig $gm]
    set ih [expr {exp([root [list sizing::diode_balance $d $vdd $n1] [expr {log(1e-12)}] [expr {log(1e-4)}] 1e-9])}]
    set gbp [gate_for [dict get $d Mh1] $ih 0.0]
    set gb [expr {$vdd - $gbp}]

    # branches and summing node
    set sum [expr {$vdd - 0.55}]
    set isa [expr {8 * $i3}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set a [root [list sizing::branch_a $d $ga $sum] 0.0 $ga 1e-9]
        set ia [current [dict get $d MAt] $ga 0.0 $a]
        set sump [expr {$vdd - $sum}]
        set bp [root [list sizing::branch_b $d $gbp $sump] 0.0 $gbp 1e-9]
        set ib [current [dict get $d MBt] $gbp 0.0 $bp]
        set sa [source_for [dict get $d Msumac] $isa $nc $sum]
        set isa [current [dict get $d Msuma] $n1 0.0 $sa]
        set isd [expr {$isa + $ia - $ib}]
        if {$isd <= 0} {
            fail "the summing diode carries no current at $corner, $temp C, $vdd V"
        }
        set sum [expr {$vdd - [gate_for [dict get $d Ms] $isd 0.0]}]
    }
    set sump [expr {$vdd - $sum}]

    # output and ring
    set sizes [dict get $model sizes]
    set stages [dict get $sizes ring stages]
    if {$vout ne ""} {
        set vr $vout
        set iref [current [dict get $d Mo] $sump 0.0 [expr {$vdd - $vr}]]
        lassign [ring_at $model $corner $temp $iref] - capacitance
    } else {
        set iref [expr {1.25 * $isd}]
        for {set pass 0} {$pass < 8} {incr pass} {
            lassign [ring_at $model $corner $temp $iref] vr capacitance
            set iref [current [dict get $d Mo] $sump 0.0 [expr {$vdd - $vr}]]
        }
    }
    set ring [expr {$iref / ($stages * $capacitance * $vr)}]
    set fout [expr {$ring / [dict get $sizes output divide]}]
    set load [expr {[dict get $sizes output load] * $vdd * $fout}]
    set idd [expr {$i3 + $i4 + $i5 + $incp + $ipcn + $ig + $ih + $ib + $isd + $iref + $load}]
    return [dict create ic1 $i3 ia $ia ib $ib ic2 [expr {$ia - $ib}] isum $isd iref $iref vr $vr \
        capacitance $capacitance ring $ring fout $fout idd $idd r $r \
        n1 $n1 pg $pg pc $pc nc $nc tg $tg t $t rs $rs ga $ga gm $gm gb $gb a $a b [expr {$vdd - $bp}] sum $sum]
}

# figures

# the model: sizes, device table and the limits of the rows that the hand figures are judged on
proc sizing::load {sizes_path devices_path limits_path} {
    set sizes [load_sizes $sizes_path]
    return [dict create sizes $sizes table [load_devices $devices_path $sizes] limits [load_limits $limits_path]]
}

# a copy of the model with one device's W scaled, the way a fault patch would draw it; the
# table holds figures of the drawn geometry only, so the wider device is taken as more copies
proc sizing::scaled {model name factor} {
    set copies [dict get $model sizes devices $name m]
    dict set model sizes devices $name m [expr {$copies * $factor}]
    return $model
}

# box method over the given values, in ppm/C of the middle value, and the signed slope
# between the end temperatures
proc sizing::box {values reference span} {
    if {$reference <= 0} {
        return 1e6
    }
    set sorted [lsort -real $values]
    expr {([lindex $sorted end] - [lindex $sorted 0]) / ($reference * $span) * 1e6}
}

proc sizing::slope {low high reference span} {
    if {$reference <= 0} {
        return 0.0
    }
    expr {($high - $low) / ($reference * $span) * 1e6}
}

proc sizing::worst {values} {
    lindex [lsort -real $values] end
}

# rows that a set of figures misses, judged against the limits
proc sizing::misses {limits figures} {
    set out {}
    if {[dict exists $figures frequency]} {
        set f [dict get $figures frequency]
        if {$f < [dict get $limits frequency min] || $f > [dict get $limits frequency max]} {
            lappend out frequency
        }
    }
    foreach {row key} {drift drift supply supply current current} {
        if {[dict exists $figures $key] && [dict get $figures $key] > [dict get $limits $row max]} {
            lappend out $row
        }
    }
    return $out
}

# the figures of one corner, resistor scale and view over temperature and supply; frequency
# in MHz, currents in uA, drift in ppm/C, supply in %/V
proc sizing::corner_figures {model corner rscale view} {
    variable temps
    variable supplies
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    set points {}
    foreach vdd $supplies {
        foreach temp $temps {
            dict set points $vdd $temp [operate $model [list corner $corner temp $temp vdd $vdd rscale $rscale view $view]]
        }
    }
    set nominal [dict get $points 1.2 27]
    set f27 [dict get $nominal fout]
    set fs [lmap temp $temps {dict get $points 1.2 $temp fout}]
    set irefs [lmap temp $temps {dict get $points 1.2 $temp iref}]
    set ic2s [lmap temp $temps {dict get $points 1.2 $temp ic2}]
    set ic1s [lmap temp $temps {dict get $points 1.2 $temp ic1}]
    set supply {}
    foreach temp $temps {
        set values [lmap vdd $supplies {dict get $points $vdd $temp fout}]
        lappend supply [expr {[box $values [dict get $points 1.2 $temp fout] 1.0] / 1e6 / \
            ([lindex $supplies end] - [lindex $supplies 0]) * 100.0}]
    }
    set idd {}
    dict for {vdd byTemp} $points {
        dict for {temp op} $byTemp {
            lappend idd [dict get $op idd]
        }
    }
    return [dict create points $points \
        frequency [expr {$f27 / 1e6}] drift [box $fs $f27 $span] \
        slope [slope [lindex $fs 0] [lindex $fs end] $f27 $span] \
        supply [worst $supply] current [expr {[worst $idd] * 1e6}] \
        ic1 [expr {[dict get $nominal ic1] * 1e6}] ic2 [expr {[dict get $nominal ic2] * 1e6}] \
        iref [expr {[dict get $nominal iref] * 1e6}] vr [dict get $nominal vr] \
        iref_tc [slope [lindex $irefs 0] [lindex $irefs end] [dict get $nominal iref] $span] \
        ic1_tc [slope [lindex $ic1s 0] [lindex $ic1s end] [dict get $nominal ic1] $span] \
        ic2_tc [slope [lindex $ic2s 0] [lindex $ic2s end] [dict get $nominal ic2] $span]]
}

# what the ring needs of its current at a corner: the slope of I_REF that holds the frequency,
# from the ring points at a constant current equal to the nominal I_REF
proc sizing::ring_need {model corner current} {
    variable temps
    set sizes [dict get $model sizes]
    set stages [dict get $sizes ring stages]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    set fs {}
    foreach temp $temps {
        lassign [ring_at $model $corner $temp $current] vr capacitance
        lappend fs [expr {$current / ($stages * $capacitance * $vr)}]
    }
    set slope [slope [lindex $fs 0] [lindex $fs end] [lindex $fs 1] $span]
    set step 1.1
    set ratios {}
    foreach factor [list $step [expr {1.0 / $step}]] {
        lassign [ring_at $model $corner 27 [expr {$current * $factor}]] vr capacitance
        lappend ratios [expr {$current * $factor / ($stages * $capacitance * $vr)}]
    }
    set exponent [expr {log([lindex $ratios 0] / [lindex $ratios 1]) / log($step * $step)}]
    return [list $slope $exponent [expr {-$slope / $exponent}]]
}

# s = -d ln I_REF / d ln R, every res_xhigh_po scaled by 0.83 and 1.13 at tt, 27 C
proc sizing::sensitivity {model view} {
    set currents {}
    foreach rscale {0.83 1.13} {
        lappend currents [dict get [operate $model [list corner tt temp 27 vdd 1.2 rscale $rscale view $view]] iref]
    }
    expr {-log([lindex $currents 1] / [lindex $currents 0]) / log(1.13 / 0.83)}
}

# sigma of frequency from mismatch at tt, 27 C, term by term: each device's threshold moved by
# its own sigma (the card's coefficient over the square root of W L copies), the resistor by
# its own, and the ring's own figure added in quadrature
proc sizing::mismatch {model} {
    variable matching
    set sizes [dict get $model sizes]
    set conditions [list corner tt temp 27 vdd 1.2 rscale 1.0 view kit]
    set f0 [dict get [operate $model $conditions] fout]
    set terms {}
    foreach name [model_devices] {
        set device [dict get $sizes devices $name]
        dict with device {}
        set sigma [expr {[dict get $matching $type] * 1e-3 / sqrt($w * $l * $m)}]
        set f1 [dict get [operate $model [dict merge $conditions [list offsets [list $name $sigma]]]] fout]
        dict set terms $name [expr {abs($f1 / $f0 - 1.0) * 100.0}]
    }
    set w [dict get $sizes resistor w]
    set l [dict get $sizes resistor l]
    set sigma [expr {4.6e-2 / sqrt($w * $l)}]
    set f1 [dict get [operate $model [dict merge $conditions [list rscale [expr {1.0 + $sigma}]]]] fout]
    dict set terms R [expr {abs($f1 / $f0 - 1.0) * 100.0}]
    dict set terms ring [dict get $matching ring]
    set total 0.0
    dict for {name term} $terms {
        set total [expr {$total + $term * $term}]
    }
    return [list [expr {sqrt($total)}] $terms]
}

# the feeding pfet's margin at 1.08 V, -25 C: VDD - VR - VDsat, with VDsat = UT (2 sqrt(IC + 0.25) + 3)
proc sizing::headroom {model corner} {
    set op [operate $model [list corner $corner temp -25 vdd 1.08 rscale 1.0 view kit]]
    set d [devices_at $model $corner -25 {}]
    set p [dict get $d Mo]
    set ut [dict get $p ut]
    set vdsat [expr {$ut * (2.0 * sqrt([dict get $op iref] / [dict get $p is] + 0.25) + 3.0)}]
    return [list [expr {1.08 - [dict get $op vr]}] $vdsat [expr {1.08 - [dict get $op vr] - $vdsat}] $ut]
}

# the headroom budget: every source saturated with about 4 UT to spare
proc sizing::short {margin ut} {
    expr {$margin < 4.0 * $ut}
}

proc sizing::area {model} {
    set sizes [dict get $model sizes]
    set gate 0.0
    dict for {name device} [dict get $sizes devices] {
        dict with device {}
        set gate [expr {$gate + $w * $l * $m}]
    }
    set stages [dict get $sizes ring stages]
    set mim [expr {($stages * [dict get $sizes ring node] + [dict get $sizes ring rail]) / 2e-15}]
    set resistor [expr {[dict get $sizes resistor w] * [dict get $sizes resistor l]}]
    return [list $gate $mim $resistor]
}

# report

proc sizing::report {model} {
    variable corners
    variable rscales
    variable views
    variable temps
    variable supplies
    set limits [dict get $model limits]
    set out {}
    set sizes [dict get $model sizes]
    lappend out "weights: I_REF = 1.25 (8 I_C1 + I_A - I_B), so a = 10 and b = 1.25 of I_C2 = I_A - I_B"

    # every point
    set summary {}
    lappend out "" "points (view corner R vdd temp: I_C1 I_A I_B I_C2 I_REF uA, VR V, f MHz, IDD uA)"
    foreach view $views {
        foreach corner $corners {
            foreach rscale $rscales {
                set figures [corner_figures $model $corner $rscale $view]
                dict set summary $view $corner $rscale $figures
                foreach vdd $supplies {
                    foreach temp $temps {
                        set op [dict get $figures points $vdd $temp]
                        lappend out [format "%-8s %-2s %4.2f %4.2f %4d: %6.3f %6.3f %6.3f %6.3f %6.3f  %5.3f  %6.3f %6.2f" \
                            $view $corner $rscale $vdd $temp \
                            {*}[lmap key {ic1 ia ib ic2 iref} {expr {[dict get $op $key] * 1e6}}] \
                            [dict get $op vr] [expr {[dict get $op fout] / 1e6}] [expr {[dict get $op idd] * 1e6}]]
                    }
                }
            }
        }
    }

    # rows
    lappend out "" "rows (view corner R: f27 MHz, drift box and slope ppm/C, supply %/V, IDD max uA, I_C1 I_C2 I_REF uA at 27 C, tc of I_C1 I_C2 I_REF ppm/C, rows missed)"
    foreach view $views {
        foreach corner $corners {
            foreach rscale $rscales {
                set figures [dict get $summary $view $corner $rscale]
                set judged $figures
                if {$corner ne "tt" || $rscale != 1.0} {
                    dict unset judged frequency
                }
                if {$view eq "libsref"} {
                    dict unset judged drift
                }
                set missed [misses $limits $judged]
                lappend out [format "%-8s %-2s %4.2f: %6.3f %7.0f %7.0f %6.1f %6.2f  %6.3f %6.3f %6.3f  %6.0f %6.0f %6.0f  %s" \
                    $view $corner $rscale {*}[lmap key {frequency drift slope supply current ic1 ic2 iref ic1_tc ic2_tc iref_tc} \
                    {dict get $figures $key}] [expr {[llength $missed] ? "MISSES [join $missed { }]" : "meets"}]]
            }
        }
    }

    # what the ring needs
    lappend out "" "ring need at the nominal I_REF (corner: ring slope ppm/C at constant current, S = d ln f / d ln I, I_REF slope that holds f, I_REF slope in the kit and restored views)"
    foreach corner $corners {
        set nominal [dict get $summary kit $corner 1.0]
        lassign [ring_need $model $corner [expr {[dict get $nominal iref] * 1e-6}]] ring exponent need
        lappend out [format "%-2s: %6.0f %5.3f %6.0f %6.0f %6.0f" $corner $ring $exponent $need \
            [dict get $nominal iref_tc] [dict get $summary restored $corner 1.0 iref_tc]]
    }

    # resistor sensitivity
    lappend out ""
    set nominal [dict get $summary kit tt 1.0]
    set sa [expr {8.0 * [dict get $nominal ic1]}]
    set x [expr {$sa / ($sa + [dict get $nominal ic2])}]
    lappend out [format "PTDC share x = 8 I_C1 / (8 I_C1 + I_C2) = %.3f at tt, 27 C" $x]
    foreach view {kit restored} {
        lappend out [format "s = -d ln I_REF / d ln R = %.3f (%s view, R x 0.83 and x 1.13 at tt, 27 C)" [sensitivity $model $view] $view]
    }

    # mismatch
    lassign [mismatch $model] total terms
    lappend out "" [format "sigma of frequency from mismatch at tt, 27 C: %.2f %%, from" $total]
    foreach {name term} [lsort -stride 2 -index 1 -real -decreasing $terms] {
        lappend out [format "  %-7s %5.2f %%" $name $term]
    }

    # the untrimmed spread and the nominal drift share the drift row, because a trimmed sample
    # keeps most of the drift that its offset gives (about 17 ppm/C per % at three sigma)
    set drift [worst [concat {*}[lmap view {kit restored} {
        concat {*}[lmap corner $corners {lmap rscale $rscales {dict get $summary $view $corner $rscale drift}}]
    }]]]
    set budget [expr {$drift + 50.0 * $total}]
    lappend out [format "D + 50 s_f = %.0f + 50 x %.2f = %.0f ppm/C against the drift limit of %s: %s" \
        $drift $total $budget [dict get $limits drift max] \
        [expr {$budget > [dict get $limits drift max] ? "MISSES drift on mismatch samples" : "meets"}]]

    # faults
    lappend out "" "faults (worst box drift over the corners at R x 1, ppm/C, kit and restored views, and f27 at tt)"
    foreach {fault name} {triode_width_doubled Mt ntdc_triode_width_doubled MAt} {
        set faulted [scaled $model $name 2.0]
        set worst {}
        foreach view {kit restored} {
            lappend worst [worst [lmap corner $corners {dict get [corner_figures $faulted $corner 1.0 $view] drift}]]
        }
        set f [expr {[dict get [operate $faulted {corner tt temp 27 vdd 1.2 rscale 1.0 view kit}] fout] / 1e6}]
        lappend out [format "%-26s %s W x 2: %7.0f %7.0f, %6.3f MHz" $fault $name {*}$worst $f]
    }

    # headroom and area
    lappend out "" "headroom of the feeding pfet at 1.08 V, -25 C (corner: VDD - VR, VDsat, margin in V and in UT)"
    foreach corner $corners {
        lassign [headroom $model $corner] vds vdsat margin ut
        lappend out [format "%-2s: %5.3f %5.3f %6.3f %5.1f  %s" $corner $vds $vdsat $margin [expr {$margin / $ut}] \
            [expr {[short $margin $ut] ? "MISSES the budget of 4 UT" : "meets"}]]
    }
    lassign [area $model] gate mim resistor
    lappend out "" [format "area: gate %.0f um2, MIM plates %.0f um2, resistor body %.1f um2" $gate $mim $resistor]
    return [join $out \n]
}

proc sizing::main {arguments} {
    variable here
    variable root
    set paths [dict create -sizes [file join $here sizes.tcl] -devices [file join $here devices.tcl] \
        -limits [file join $root signoff clock4m.limits.toml]]
    if {[llength $arguments] % 2} {
        fail "usage: tclsh blocks/clock4m/sizing.tcl ?-sizes FILE? ?-devices FILE? ?-limits FILE?"
    }
    foreach {option value} $arguments {
        if {![dict exists $paths $option]} {
            fail "unknown option '$option'"
        }
        dict set paths $option $value
    }
    set model [load [dict get $paths -sizes] [dict get $paths -devices] [dict get $paths -limits]]
    puts [report $model]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
