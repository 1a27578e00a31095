package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases runner]

# exit status and last line of the test runner on a folder of cases
proc run_all {folder} {
    set status [catch {exec tclsh [file join $::root tests all.tcl] [file join $::cases $folder] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trimright $output \n] \n] end]]
}

test runner-1 {a failing case listed in misses counts as a miss, not a failure} {
    run_all miss
} {0 {1 passed, 0 failed, 1 listed misses}}

test runner-2 {a failing case that is not listed fails the run} {
    run_all unlisted
} {1 {1 passed, 1 failed, 0 listed misses}}

test runner-6 {a failing case that is not listed shows its tcltest report} {
    catch {exec tclsh [file join $::root tests all.tcl] [file join $::cases unlisted] 2>@1} output
    regexp -line {^==== \S+ FAILED$} $output
} 1

test runner-7 {a failing case that is listed keeps its report out of the log} {
    catch {exec tclsh [file join $::root tests all.tcl] [file join $::cases miss] 2>@1} output
    regexp -line {^==== \S+ FAILED$} $output
} 0

test runner-3 {a listed case that passes fails the run, so that the list is kept true} {
    lindex [run_all passing_miss] 0
} 1

test runner-4 {a misses line without a reason fails the run} {
    run_all garbled_list
} [list 1 "error: [file join $cases garbled_list misses] has a line without a file, a test and a reason: one.test"]

test runner-5 {a folder without a misses list fails the run} {
    lindex [run_all absent] 0
} 1

cleanupTests
