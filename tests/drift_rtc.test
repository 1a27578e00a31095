package require tcltest
namespace import tcltest::*

# tools/drift_rtc.sh: the refusals before any simulation, and the verdict on the figures of a
# stand-in for signoff (tests/cases/drift_rtc/signoff_stub.sh); the drift judge itself is tested
# in reduce.test, and make drift-rtc runs the whole script with signoff in CI

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases drift_rtc]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] arlo-drift-rtc-[pid]]
file delete -force $work
file mkdir [file join $work build netlist]
file copy [file join $cases plain.spice] [file join $work build netlist plain.spice]
file copy [file join $root tests cases restore_rtc schematic.spice] [file join $work build netlist rc.spice]
file link -symbolic [file join $work tools] [file join $root tools]
file mkdir [file join $work bin]
file copy [file join $cases signoff_stub.sh] [file join $work bin signoff]
file attributes [file join $work bin signoff] -permissions 0755

# exit status and last line of the script run in the work folder, with the environment's
# additions given in the global list extra (NAME=VALUE words)
set extra {}
proc drift_rtc {args} {
    global root work env extra
    set here [pwd]
    cd $work
    set status [catch {exec env PDK_ROOT=$env(PDK_ROOT) {*}$extra sh [file join $root tools drift_rtc.sh] {*}$args 2>@1} output]
    cd $here
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

test refuse-1 {fewer than three arguments fail with the usage line} -body {
    drift_rtc config bench
} -result {1 {usage: tools/drift_rtc.sh [-drift] CONFIG BENCH CELL...}}

test refuse-2 {a missing configuration fails, naming it} -body {
    drift_rtc [file join $cases no_such.toml] temperature clock4m
} -match glob -result {1 {drift_rtc: no configuration *no_such.toml}}

test refuse-3 {a configuration that does not take the built netlists fails} -body {
    drift_rtc [file join $cases wrong_schematic.toml] temperature clock4m
} -match glob -result {1 {drift_rtc: *wrong_schematic.toml does not take its schematics from build/netlist}}

test refuse-4 {a cell without a netlist fails, naming the file} -body {
    drift_rtc [file join $cases built_schematic.toml] temperature clock4m
} -result {1 {drift_rtc: no netlist build/netlist/clock4m.spice (make netlists)}}

test refuse-5 {cells without res_xhigh_po fail} -body {
    drift_rtc [file join $cases built_schematic.toml] temperature plain
} -result {1 {drift_rtc: no res_xhigh_po in plain}}

# the script with the stand-in first on PATH, printing the corners given
proc stubbed {corners drift status} {
    global env work cases extra
    set extra [list PATH=[file join $work bin]:$env(PATH) STUB_CORNERS=$corners STUB_DRIFT=$drift STUB_STATUS=$status]
    set result [drift_rtc -drift [file join $cases two_corners.toml] temperature rc]
    set extra {}
    return $result
}

test verdict-1 {both corners of the configuration within the row pass} -body {
    stubbed {tt ss} 1000 0
} -result {0 {drift at ss: 1000 ppm/C, pass}}

test verdict-2 {a corner that printed nothing fails, naming it, though signoff sim exited 0} -body {
    stubbed tt 500 0
} -match glob -result {1 {reduce: *sim.log has no figures of the temperature bench at ss}}

test verdict-3 {a drift of 1001 ppm/C at both corners fails} -body {
    stubbed {tt ss} 1001 0
} -result {1 {reduce: 2 of 2 drifts are past the drift row}}

test verdict-4 {a failed signoff sim fails the run though every drift passes} -body {
    stubbed {tt ss} 500 1
} -result {1 {drift_rtc: signoff sim reported a missed row or a failed run}}

file delete -force $work
cleanupTests
