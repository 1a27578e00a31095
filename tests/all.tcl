# tclsh tests/all.tcl runs every test file and ends on a line 'N passed, N failed';
# files named *.magic.test run inside Magic, the others in tclsh

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

proc run {command} {
    set pipe [open |[list {*}$command << "" 2>@1] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    if {[string match *.magic.test $name]} {
        if {![info exists env(PDK_ROOT)]} {
            lappend broken "$name: PDK_ROOT is not set"
            continue
        }
        set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        set env(ARLO_TEST) $file
        set command [list magic -dnull -noconsole -rcfile $rcfile [file join $here run_magic.tcl]]
    } else {
        set command [list [info nameofexecutable] $file]
    }
    lassign [run $command] status output
    set summary [regexp -all -inline -line {^.*Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {$status != 0} {
        puts [string trimright $output]
    }
    if {[llength $summary] != 5} {
        lappend broken "$name: no tcltest summary (exit $status)"
        puts [string range $output end-2000 end]
        continue
    }
    lassign $summary line total pass skip fail
    puts "$name: $pass passed, $fail failed, $skip skipped"
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        lappend broken "$name: $skip tests skipped"
    }
    if {$status != 0 && $fail == 0} {
        lappend broken "$name: exit status $status"
    }
}

foreach problem $broken {
    puts "error: $problem"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
