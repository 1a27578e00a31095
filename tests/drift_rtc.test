package require tcltest
namespace import tcltest::*

# tools/drift_rtc.sh: the refusals before any simulation; the drift judge itself is tested in
# reduce.test, and make drift-rtc runs the whole script in CI

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases drift_rtc]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] arlo-drift-rtc-[pid]]
file delete -force $work
file mkdir [file join $work build netlist]
file copy [file join $cases plain.spice] [file join $work build netlist plain.spice]

# exit status and last line of the script run in the work folder
proc drift_rtc {args} {
    global root work env
    set here [pwd]
    cd $work
    set status [catch {exec env PDK_ROOT=$env(PDK_ROOT) sh [file join $root tools drift_rtc.sh] {*}$args 2>@1} output]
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

file delete -force $work
cleanupTests
