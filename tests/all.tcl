# tclsh tests/all.tcl ?FOLDER? runs every test file of the folder (tests/ by default) and ends on a
# line 'N passed, N failed, N listed misses';
# files named *.magic.test run inside Magic, the others in tclsh

set here [file dirname [file normalize [info script]]]
set runner $here
if {[llength $argv]} {
    set here [file normalize [lindex $argv 0]]
}
set passed 0
set failed 0
set missed 0
set broken {}

# listed misses: test cases that fail and stay in, each with its reason
set misses {}
if {[catch {open [file join $here misses]} channel]} {
    puts "error: $channel"
    exit 1
}
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> file test reason]} {
        puts "error: [file join $here misses] has a line without a file, a test and a reason: $line"
        exit 1
    }
    dict set misses "$file $test" $reason
}
close $channel
set seen_misses {}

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
        set command [list magic -dnull -noconsole -rcfile $rcfile [file join $runner run_magic.tcl]]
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
    set listed 0
    foreach test [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[string match "====*" $test]} continue
        if {[dict exists $misses "$name $test"]} {
            incr listed
            lappend seen_misses "$name $test"
        }
    }
    # a failure that is not a listed miss shows its tcltest report, even when the file exits 0
    if {$status == 0 && $fail > $listed} {
        puts [string trimright $output]
    }
    puts "$name: $pass passed, [expr {$fail - $listed}] failed, $listed listed misses, $skip skipped"
    incr passed $pass
    incr failed [expr {$fail - $listed}]
    incr missed $listed
    if {$skip > 0} {
        lappend broken "$name: $skip tests skipped"
    }
    if {$status != 0 && $fail == 0} {
        lappend broken "$name: exit status $status"
    }
}

dict for {key reason} $misses {
    if {$key ni $seen_misses} {
        lappend broken "listed miss $key did not fail: remove it from tests/misses"
    }
}
foreach problem $broken {
    puts "error: $problem"
    incr failed
}
puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
