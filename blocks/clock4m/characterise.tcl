# tclsh blocks/clock4m/characterise.tcl ?-work DIR? ?-out FILE?
# runs ngspice on single kit devices, the resistor and the ring at every corner and temperature
# and writes the device table that blocks/clock4m/sizing.tcl reads

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval characterise {
    variable sweep {0 1.2 0.01}
    variable drains {0.05 0.3 0.5 0.7}
    variable raised 0.3
    variable resistor_bias 0.01
    variable ring_currents {2.6e-6 3.6e-6 5.0e-6}
    variable parallel 4
    variable window {2e-2 100.0}

    # kit card of res_xhigh_po (libs.tech/combined/continuous/models_resistors.spice and
    # parameters_res_nom.spice), and the body tc1 of the libs.ref card
    variable card {
        rs 2000.0 body_dl 0.0592 body_dw 0.056 head 188.2 head_w 1.41
        tc1_body -1.47e-3 tc1_rs -5e-7 tc2_body 2.7e-6 tc1_head -4.3e-4 tc2_head -1.3e-5 tnom 25
        tc1_libsref -1.47e-3
    }
}

proc characterise::kit {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        sizing::fail "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        sizing::fail "$path does not exist"
    }
    return $path
}

proc characterise::model {type} {
    return sky130_fd_pr__${type}_01v8_lvt
}

# running ngspice

proc characterise::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# runs decks, at most $parallel at a time, each in a folder of its own on one thread;
# returns for each job its folder and what ngspice printed, and stops on a failed run
proc characterise::run_all {jobs} {
    variable parallel
    variable pending $jobs
    variable running 0
    variable outputs [dict create]
    variable failures {}
    if {[auto_execok ngspice] eq ""} {
        sizing::fail "ngspice is not installed"
    }
    while {[llength $pending] || $running} {
        while {$running < $parallel && [llength $pending]} {
            set pending [lassign $pending job]
            lassign $job folder deck
            file mkdir $folder
            write [file join $folder run.sp] $deck
            write [file join $folder .spiceinit] "set num_threads=1\n"
            set channel [open |[list sh -c "cd '$folder' && exec ngspice -b run.sp 2>&1"] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list characterise::collect $channel $folder]
            dict set outputs $folder ""
            incr running
        }
        vwait characterise::running
    }
    if {[llength $failures]} {
        sizing::fail "ngspice failed in [join $failures {, }]"
    }
    return $outputs
}

proc characterise::collect {channel folder} {
    variable running
    variable outputs
    variable failures
    dict append outputs $folder [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel}] || ![regexp {\n\s*done\s*\n} [dict get $outputs $folder]]} {
        lappend failures $folder
    }
    incr running -1
}

# columns of an ngspice wrdata file with vector names
proc characterise::columns {path} {
    if {![file isfile $path]} {
        sizing::fail "ngspice wrote no $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    set columns [dict create]
    foreach line [lrange $lines 1 end] {
        set values $line
        if {[llength $values] != [llength $names]} {
            sizing::fail "$path has a row of [llength $values] values for [llength $names] vectors"
        }
        foreach name $names value $values {
            dict lappend columns $name [sizing::number $value "$path $name"]
        }
    }
    return $columns
}

# decks

# every geometry at every drain voltage, swept in gate voltage at two source voltages; a pfet
# is drawn with its voltages negated, so its columns read like an nfet's
proc characterise::device_deck {sizes corner temp folder} {
    variable sweep
    variable drains
    variable raised
    variable resistor_bias
    set lines [list "* single kit devices at $corner, $temp C" ".lib [kit] $corner" ".temp $temp" \
        "Vg g 0 0" "Vsb s 0 0" "Egp gp 0 g 0 -1" "Esp sp 0 s 0 -1"]
    set vectors {}
    set k 0
    foreach key [sizing::geometries $sizes] {
        lassign $key type w l
        incr k
        set j 0
        foreach vds $drains {
            incr j
            if {$type eq "nfet"} {
                lappend lines "Vd${k}_$j d${k}_$j s $vds" \
                    "X${k}_$j d${k}_$j g s 0 [model $type] W=$w L=$l nf=1 mult=1 m=1"
            } else {
                lappend lines "Vd${k}_$j sp d${k}_$j $vds" \
                    "X${k}_$j d${k}_$j gp sp 0 [model $type] W=$w L=$l nf=1 mult=1 m=1"
            }
            lappend vectors "c${k}_$j = -i(vd${k}_$j)"
        }
    }
    set w [dict get $sizes resistor w]
    set l [dict get $sizes resistor l]
    lappend lines "Vr r 0 $resistor_bias" "XR r 0 0 sky130_fd_pr__res_xhigh_po W=$w L=$l mult=1 m=1"
    lappend vectors "resistance = -$resistor_bias / i(vr)"
    lappend lines .control "dc vg [join $sweep { }] vsb 0 $raised $raised"
    set names {}
    foreach vector $vectors {
        lappend lines "let $vector"
        lappend names [lindex $vector 0]
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" \
        "wrdata [file join $folder sweep.txt] [join $names { }]" "echo done" .endc .end
    return [join $lines \n]\n
}

# the ring's inverters and node loads on a rail, its nodes named PREFIX0 ...; returns the lines
# and the initial conditions that hold the nodes apart, odd nodes at high and even ones at 0
proc characterise::ring_lines {sizes rail prefix high} {
    set stages [expr {int([dict get $sizes ring stages])}]
    set node [dict get $sizes ring node]
    lassign [sizing::geometry $sizes Mrn] - wn ln
    lassign [sizing::geometry $sizes Mrp] - wp lp
    set lines {}
    set initial {}
    for {set k 0} {$k < $stages} {incr k} {
        set in $prefix$k
        set out $prefix[expr {($k + 1) % $stages}]
        lappend lines "XP$k $out $in $rail $rail [model pfet] W=$wp L=$lp nf=1 mult=1 m=1" \
            "XN$k $out $in 0 0 [model nfet] W=$wn L=$ln nf=1 mult=1 m=1" "C$k $out 0 $node"
        lappend initial "v($prefix$k)=[expr {$k % 2 ? $high : 0}]"
    }
    return [list $lines $initial]
}

proc characterise::ring_deck {sizes corner temp current} {
    set stages [expr {int([dict get $sizes ring stages])}]
    set rail [dict get $sizes ring rail]
    set lines [list "* ring of $stages stages fed $current A at $corner, $temp C" ".lib [kit] $corner" \
        ".temp $temp" "Vdd vdd 0 1.2" "Ir vdd vr $current" "Cvr vr 0 $rail"]
    lassign [ring_lines $sizes vr n 0.7] ring initial
    lappend lines {*}$ring

    # f from ten periods after the rail has settled
    lappend lines ".ic [join $initial { }]" .control "tran 1n 6u" \
        "meas tran first when v(n0)=0.3 rise=20" "meas tran last when v(n0)=0.3 rise=30" \
        "meas tran vr avg v(vr) from=3u to=6u" "let f = 10 / (last - first)" "print f vr" \
        "echo done" .endc .end
    return [join $lines \n]\n
}

# reference

# nets of every device of the reference: drain, gate, source and body
proc characterise::nets {} {
    return {
        Mpcn {pc n1 0 0} Mpc {pc pc vdd vdd} Mncp {ncs pg vdd vdd} Mncc {nc pc ncs vdd} Mnc {nc nc 0 0}
        M1 {n1 n1 0 0} M2 {d2 n1 rs 0} M2c {pg nc d2 0} M3 {s3 pg vdd vdd} M3c {n1 pc s3 vdd}
        M4 {s4 pg vdd vdd} M4c {pg pc s4 vdd} M5 {s5 pg vdd vdd} M5c {tg pc s5 vdd}
        Md {tg tg 0 0} Mt {t tg 0 0}
        Mg0 {ga pg vdd vdd} Mg1 {ga ga gm 0} Mg2 {gm gm 0 0} MAt {a ga 0 0} MAu {sum ga a 0}
        Mh0 {gb n1 0 0} Mh1 {gb gb vdd vdd} MBt {b gb vdd vdd} MBu {sum gb b vdd}
        Msuma {sa n1 0 0} Msumac {sum nc sa 0} Ms {sum sum vdd vdd} Mo {out sum vdd vdd}
    }
}

# the reference as the probe netlist draws it, with the resistor in the given view and its body
# scaled by rscale; the restored views write the resistor as its two heads and its body
proc characterise::reference_lines {sizes rscale view} {
    variable card
    set lines {}
    dict for {name nodes} [nets] {
        set device [dict get $sizes devices $name]
        dict with device {}
        lappend lines "X$name [join $nodes { }] [model $type] W=$w L=$l nf=1 mult=$m m=$m"
    }
    set w [dict get $sizes resistor w]
    set l [dict get $sizes resistor l]
    dict with card {}
    if {$view eq "kit"} {
        set length [expr {($l - $body_dl) * $rscale + $body_dl}]
        lappend lines "XR rs t 0 sky130_fd_pr__res_xhigh_po W=$w L=$length mult=1 m=1"
        return $lines
    }
    set body [expr {$rs * $rscale * ($l - $body_dl) / ($w - $body_dw)}]
    set heads [expr {$head / ($w - $body_dw + $head_w)}]
    set tc1 [expr {$view eq "restored" ? $tc1_body + $tc1_rs * $rs * $rscale : $tc1_libsref}]
    lappend lines "Rhead1 rs r1 $heads rhead" "Rbody r1 r2 $body rbody" "Rhead2 r2 t $heads rhead" \
        ".model rhead r tc1=$tc1_head tc2=$tc2_head tnom=$tnom" ".model rbody r tc1=$tc1 tc2=$tc2_body tnom=$tnom"
    return $lines
}

proc characterise::nodeset {vdd} {
    return ".nodeset v(pg)=[expr {$vdd - 0.55}] v(n1)=0.45 v(pc)=[expr {$vdd - 0.95}] v(nc)=0.7 v(tg)=0.65"
}

# operating points with the output held at vout, at each temperature
proc characterise::reference_op {sizes corner temps vdd rscale view vout} {
    set lines [list "* clock4m reference at $corner, $vdd V, R x $rscale, $view view" ".lib [kit] $corner" \
        {*}[reference_lines $sizes $rscale $view] "Vdd vdd 0 $vdd" "Vout out 0 $vout" [nodeset $vdd] .control]
    foreach temp $temps {
        set tag [string map {- m} $temp]
        lappend lines "option temp=$temp" op \
            "let iref_$tag = i(vout)" "let idd_$tag = -i(vdd)" \
            "let ic1_$tag = @m.xm1.m[model nfet]\[id\]" "let ia_$tag = @m.xmat.m[model nfet]\[id\]" \
            "let ib_$tag = @m.xmbt.m[model pfet]\[id\]" \
            "print iref_$tag idd_$tag ic1_$tag ia_$tag ib_$tag"
    }
    lappend lines "echo done" .endc .end
    return [join $lines \n]\n
}

# the reference feeding the ring, started from the reference's operating point with the ring
# nodes held apart, so the core begins in its running state
proc characterise::reference_ring {sizes corner temp vdd rscale view} {
    set rail [dict get $sizes ring rail]
    set lines [list "* clock4m reference and ring at $corner, $temp C, $vdd V, R x $rscale, $view view" \
        ".lib [kit] $corner" ".temp $temp" {*}[reference_lines $sizes $rscale $view] \
        "Vdd vdd 0 $vdd" "Cvr out 0 $rail"]
    lassign [ring_lines $sizes out ring 0.6] ring initial
    lappend lines {*}$ring
    lappend lines [nodeset $vdd] ".ic [join $initial { }]" .control "tran 1n 8u" \
        "meas tran first when v(ring0)=0.3 rise=30" "meas tran last when v(ring0)=0.3 rise=50" \
        "meas tran vr avg v(out) from=4u to=8u" "meas tran idd avg i(vdd) from=4u to=8u" \
        "let f = 20 / (last - first)" "print f vr idd" \
        "echo done" .endc .end
    return [join $lines \n]\n
}

# fits

# solution of a linear system by Gaussian elimination, or the empty string when it is singular
proc characterise::solve {matrix vector} {
    set size [llength $vector]
    set m {}
    foreach row $matrix value $vector {
        lappend m [concat $row $value]
    }
    for {set i 0} {$i < $size} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $m $r $i]) > abs([lindex $m $pivot $i])} {
                set pivot $r
            }
        }
        set swap [lindex $m $i]
        lset m $i [lindex $m $pivot]
        lset m $pivot $swap
        set d [lindex $m $i $i]
        if {$d == 0} {
            return ""
        }
        for {set r 0} {$r < $size} {incr r} {
            if {$r == $i} continue
            set factor [expr {[lindex $m $r $i] / $d}]
            for {set c $i} {$c <= $size} {incr c} {
                lset m $r $c [expr {[lindex $m $r $c] - $factor * [lindex $m $i $c]}]
            }
        }
    }
    set out {}
    for {set i 0} {$i < $size} {incr i} {
        lappend out [expr {[lindex $m $i $size] / [lindex $m $i $i]}]
    }
    return $out
}

proc characterise::residuals {fit ut dibl points} {
    lassign $fit vt0 gamma logis m theta
    set p [list vt0 $vt0 gamma $gamma is [expr {exp($logis)}] m $m theta $theta dibl $dibl ut $ut]
    set out {}
    foreach point $points {
        lassign $point vg vs vd measured
        set model [sizing::current $p $vg $vs $vd]
        if {$model <= 0} {
            set model 1e-30
        }
        lappend out [expr {log($model / $measured)}]
    }
    return $out
}

proc characterise::cost {residuals} {
    set sum 0.0
    foreach r $residuals {
        set sum [expr {$sum + $r * $r}]
    }
    return $sum
}

# Levenberg-Marquardt on the log of the current
proc characterise::fit {start ut dibl points} {
    set fit $start
    set r [residuals $fit $ut $dibl $points]
    set cost [cost $r]
    set lambda 1e-3
    set size [llength $fit]
    set indices [lsearch -all $fit *]
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set jacobian {}
        foreach k $indices {
            set trial $fit
            lset trial $k [expr {[lindex $fit $k] + 1e-4}]
            lappend jacobian [lmap a [residuals $trial $ut $dibl $points] b $r {expr {($a - $b) / 1e-4}}]
        }
        set a {}
        set g {}
        foreach i $indices {
            set row {}
            foreach j $indices {
                set sum 0.0
                foreach x [lindex $jacobian $i] y [lindex $jacobian $j] {
                    set sum [expr {$sum + $x * $y}]
                }
                lappend row $sum
            }
            lappend a $row
            set sum 0.0
            foreach x [lindex $jacobian $i] y $r {
                set sum [expr {$sum - $x * $y}]
            }
            lappend g $sum
        }
        set improved 0
        while {$lambda < 1e8} {
            set damped $a
            foreach i $indices {
                lset damped $i $i [expr {[lindex $a $i $i] * (1.0 + $lambda)}]
            }
            set delta [solve $damped $g]
            if {$delta eq ""} break
            set trial [lmap x $fit d $delta {expr {$x + $d}}]
            if {[lindex $trial 1] < 0} {
                lset trial 1 0.0
            }
            if {[lindex $trial 3] < 0.5} {
                lset trial 3 0.5
            }
            if {[lindex $trial 4] < -0.04} {
                lset trial 4 -0.04
            }
            set tr [residuals $trial $ut $dibl $points]
            set tcost [cost $tr]
            if {$tcost < $cost} {
                set change [expr {$cost - $tcost}]
                set fit $trial
                set r $tr
                set cost $tcost
                set lambda [expr {$lambda / 3.0}]
                set improved 1
                break
            }
            set lambda [expr {$lambda * 4.0}]
        }
        if {!$improved || $change < 1e-10 * $cost} break
    }
    return [list $fit [expr {sqrt($cost / [llength $points])}]]
}

# EKV figures of one geometry: a first guess from gm/ID at the grounded source, then a fit on
# the saturated points between the window's bounds times the specific current at both source
# voltages, and a second fit on the triode points at the same gate voltages for devices that
# work in triode
proc characterise::extract {vg currents ut} {
    variable drains
    variable raised
    variable window
    set count [expr {[llength $vg] / 2}]
    set gates [lrange $vg 0 $count-1]
    set saturated [lsearch -exact $drains 0.5]
    set linear [lsearch -exact $drains 0.05]
    set grounded [lrange [lindex $currents $saturated] 0 $count-1]

    # first guess
    set slopes {}
    for {set k 1} {$k < $count - 1} {incr k} {
        set low [lindex $grounded $k-1]
        set high [lindex $grounded $k+1]
        if {$low <= 0 || $high <= 0} {
            lappend slopes 0
            continue
        }
        lappend slopes [expr {log($high / $low) / ([lindex $gates $k+1] - [lindex $gates $k-1])}]
    }
    set peak [tcl::mathfunc::max {*}$slopes]
    set n [expr {1.0 / ($peak * $ut)}]
    set top [lsearch -exact $slopes $peak]
    for {set k $top} {$k < [llength $slopes]} {incr k} {
        if {[lindex $slopes $k] < $peak / 2.0} break
    }
    set is [expr {[lindex $grounded $k+1] / 2.0}]
    set vt0 [expr {[lindex $gates $k+1] - 2.0 * $n * $ut}]
    set start [list $vt0 [expr {2.0 * ($n - 1.0) * sqrt($sizing::psi0)}] [expr {log($is)}] 1.0 0.0]

    # saturation
    set fit $start
    foreach round {1 2 3} {
        lassign [fit $fit $ut 0.0 [points $vg $currents $saturated $fit]] fit rms
    }
    set is [expr {exp([lindex $fit 2])}]
    set figures(saturation) [concat [named $fit] [list rms [format %.4f $rms]]]

    # barrier lowering from the drain step, which moves ln ID by dibl times gm/ID
    set low [lsearch -exact $drains 0.3]
    set high [lsearch -exact $drains 0.7]
    set step [expr {[lindex $drains $high] - [lindex $drains $low]}]
    set sum 0.0
    set norm 0.0
    for {set k 1} {$k < $count - 1} {incr k} {
        set current [lindex $grounded $k]
        if {$current / $is < 0.01 || $current / $is > 10.0} continue
        set gm [expr {log([lindex $grounded $k+1] / [lindex $grounded $k-1]) / ([lindex $gates $k+1] - [lindex $gates $k-1])}]
        set moved [expr {log([lindex $currents $high $k] / [lindex $currents $low $k]) / $step}]
        set sum [expr {$sum + $moved * $gm}]
        set norm [expr {$norm + $gm * $gm}]
    }
    if {$norm == 0} {
        sizing::fail "no points for the barrier lowering"
    }
    set dibl [expr {$sum / $norm}]

    # triode
    set triode $fit
    foreach round {1 2} {
        lassign [fit $triode $ut $dibl [points $vg $currents $linear $fit]] triode rms
    }
    set figures(triode) [concat [named $triode] [list rms [format %.4f $rms]]]
    foreach region {saturation triode} {
        lappend figures($region) dibl [format %.5f $dibl]
    }
    return [list saturation $figures(saturation) triode $figures(triode)]
}

# points of one drain column at both source voltages where the saturated current of the same
# gate voltage lies in the window
proc characterise::points {vg currents column fit} {
    variable drains
    variable raised
    variable window
    set is [expr {exp([lindex $fit 2])}]
    set count [expr {[llength $vg] / 2}]
    set saturated [lindex $currents [lsearch -exact $drains 0.5]]
    set vds [lindex $drains $column]
    set points {}
    for {set k 0} {$k < [llength $vg]} {incr k} {
        set ratio [expr {[lindex $saturated $k] / $is}]
        if {$ratio < [lindex $window 0] || $ratio > [lindex $window 1]} continue
        set vs [expr {$k < $count ? 0.0 : $raised}]
        lappend points [list [lindex $vg $k] $vs [expr {$vs + $vds}] [lindex $currents $column $k]]
    }
    return $points
}

proc characterise::named {fit} {
    lassign $fit vt0 gamma logis m theta
    return [list vt0 [format %.5f $vt0] gamma [format %.4f $gamma] is [format %.5g [expr {exp($logis)}]] \
        m [format %.4f $m] theta [format %.5f $theta]]
}

# table

proc characterise::devices {sizes work} {
    variable drains
    variable ring_currents
    set jobs {}
    foreach corner $sizing::corners {
        foreach temp $sizing::temps {
            set folder [file join $work devices_${corner}_$temp]
            lappend jobs [list $folder [device_deck $sizes $corner $temp $folder]]
            foreach current $ring_currents {
                set folder [file join $work ring_${corner}_${temp}_$current]
                lappend jobs [list $folder [ring_deck $sizes $corner $temp $current]]
            }
        }
    }
    set outputs [run_all $jobs]

    set lines {}
    set geometries [sizing::geometries $sizes]
    set w [dict get $sizes resistor w]
    set l [dict get $sizes resistor l]
    foreach corner $sizing::corners {
        foreach temp $sizing::temps {
            set ut [sizing::thermal $temp]
            set columns [columns [file join $work devices_${corner}_$temp sweep.txt]]
            set vg [dict get $columns v-sweep]
            set k 0
            foreach key $geometries {
                incr k
                set currents [lmap j [lsearch -all $drains *] {dict get $columns c${k}_[incr j]}]
                dict for {region figures} [extract $vg $currents $ut] {
                    lappend lines [list mos sweep {*}$key $corner $temp $region $figures]
                }
            }
            set resistance [lindex [dict get $columns resistance] 0]
            set hand [card_resistance $w $l $temp]
            if {abs($resistance / $hand - 1.0) > 1e-3} {
                sizing::fail "the resistor reads $resistance ohm at $corner, $temp C, against $hand ohm from the card"
            }
            lappend lines [list resistor bias $w $l $corner $temp [list r [format %.6g $resistance]]]
            foreach current $ring_currents {
                set output [dict get $outputs [file join $work ring_${corner}_${temp}_$current]]
                foreach name {f vr} {
                    if {![regexp -line "^$name = (\\S+)\$" $output -> $name]} {
                        sizing::fail "the ring run at $corner, $temp C, $current A printed no $name"
                    }
                }
                lappend lines [list ring transient $corner $temp \
                    [list current $current vr [format %.5f $vr] f [format %.6g $f]]]
            }
        }
    }
    return $lines
}

# total of the two heads and the body at zero volts, with the heads' coefficients
proc characterise::card_resistance {w l temp} {
    variable card
    dict with card {}
    set body [expr {$rs * ($l - $body_dl) / ($w - $body_dw)}]
    set dt [expr {$temp - $tnom}]
    set heads [expr {2.0 * $head / ($w - $body_dw + $head_w) * (1.0 + $tc1_head * $dt + $tc2_head * $dt * $dt)}]
    expr {$body + $heads}
}

proc characterise::table {sizes lines} {
    variable card
    variable drains
    variable raised
    variable sweep
    variable resistor_bias
    variable window
    set text "# generated by tclsh blocks/clock4m/characterise.tcl from ngspice runs of the sky130A kit (combined\n"
    append text "# library) on the sizes of blocks/clock4m/sizes.tcl; mos figures are the EKV fit of sizing.tcl in each\n"
    append text "# region, vt0 and gamma in V, is in A, dibl in V/V, rms the fit's rms error of ln ID; the card is the\n"
    append text "# res_xhigh_po card of the combined library and, for tc1_libsref, the libs.ref model card\n\n"
    append text [list run sweep "dc sweep of one device of each geometry, VG [lindex $sweep 0] to [lindex $sweep 1] V in\
        [expr {[lindex $sweep 2] * 1000}] mV steps with the body at 0 and the source at 0 and $raised V, VDS\
        [join $drains {, }] V; saturation figures fitted at VDS 0.5 V and triode figures at VDS 0.05 V, on\
        the points whose saturated current lies between [lindex $window 0] and [lindex $window 1] times is;\
        dibl from the drain step from 0.3 to 0.7 V"]\n
    append text [list run bias "operating point of one res_xhigh_po with $resistor_bias V across it, within 0.1 % of\
        the card's value with the heads' coefficients"]\n
    append text [list run transient "transient of the ring fed an ideal current into its rail, f from rises\
        20 to 30 of one node at 0.3 V, vr averaged over 3 to 6 us"]\n\n
    dict for {name value} $card {
        append text [list card $name $value]\n
    }
    append text \n
    foreach line $lines {
        append text $line\n
    }
    return $text
}

proc characterise::main {arguments} {
    set work [file join $sizing::root build clock4m_characterise]
    set out [file join $sizing::here devices.tcl]
    foreach {option value} $arguments {
        switch -- $option {
            -work {set work [file normalize $value]}
            -out {set out [file normalize $value]}
            default {sizing::fail "unknown option '$option'"}
        }
    }
    set sizes [sizing::load_sizes [file join $sizing::here sizes.tcl]]
    set lines [devices $sizes $work]
    write $out [table $sizes $lines]
    puts "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
