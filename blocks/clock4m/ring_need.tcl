# tclsh blocks/clock4m/ring_need.tcl ?CURRENT_UA?
# the temperature slope that the reference must have at each corner: the current-fed ring
# (five inverters, nfet W 1 and pfet W 2 at L = 1 um, the pfets' well on VR, 100 fF on each
# node and 2 pF on VR) fed by an ideal current, its frequency at -25, 27 and 100 C and at 5 %
# more current; a probe with ideal feed and capacitors, not a view of the block

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root cells benches mismatch.tcl]

set current [expr {[llength $argv] ? [lindex $argv 0] * 1e-6 : 3.8e-6}]
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder [file join $root build ring_need]

proc ring_deck {kit corner current} {
    set lines [list "* ring at a constant current" ".lib $kit $corner" \
        "Vdd vdd 0 1.2" "Ir vdd vr $current" "Cvr vr 0 2p"]
    for {set k 0} {$k < 5} {incr k} {
        set in n$k
        set out n[expr {($k + 1) % 5}]
        lappend lines "XP$k $out $in vr vr sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=1 m=1" \
            "XN$k $out $in 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1" "C$k $out 0 100f"
    }
    lappend lines ".ic v(n0)=0 v(n1)=0.7 v(n2)=0 v(n3)=0.7 v(n4)=0" .control
    set index 0
    foreach temp {-25 27 100} {
        lappend lines "option temp=$temp" "tran 1n 6u" \
            "meas tran t1 when v(n0)=0.3 rise=20" "meas tran t2 when v(n0)=0.3 rise=30" \
            "meas tran vr_avg avg v(vr) from=3u to=6u" "let f$index = 10 / (t2 - t1)" \
            "let vr$index = vr_avg" "print f$index vr$index"
        incr index
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![string is double -strict $value]} {
        error "the ring printed no $name"
    }
    return $value
}

puts [format "%-4s %9s %7s %9s %7s %9s" corner "f (MHz)" "VR (V)" "ppm/C" S "need"]
foreach corner {tt ss ff sf fs} {
    set base [mismatch::run [file join $folder $corner] [ring_deck $kit $corner $current] 1]
    set more [mismatch::run [file join $folder ${corner}_more] [ring_deck $kit $corner [expr {$current * 1.05}]] 1]
    set f [lmap k {0 1 2} {figure $base f$k}]
    set slope [expr {([lindex $f 2] - [lindex $f 0]) / ([lindex $f 1] * 125) * 1e6}]
    set gain [expr {log([figure $more f1] / [lindex $f 1]) / log(1.05)}]
    puts [format "%-4s %9.3f %7.3f %9.0f %7.3f %9.0f" $corner [expr {[lindex $f 1] / 1e6}] \
        [figure $base vr1] $slope $gain [expr {-$slope / $gain}]]
}
