package require tcltest
namespace import tcltest::*

# tools/crosscheck.tcl: the temperature bench's meas figures against the crossing count of
# tools/crossings.py, on a trapezoid of known frequency (4 MHz) and duty (40 %)

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases crosscheck]
set wave [file join $cases wave_4mhz_40pct.txt]

# exit status and first line of the output of one comparison
proc compare {log args} {
    global root cases wave
    set status [catch {exec tclsh [file join $root tools crosscheck.tcl] \
        [file join $cases $log] {*}[expr {[llength $args] ? $args : [list $wave]}] 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

proc status {log args} {
    lindex [compare $log {*}$args] 0
}

test agree-1 {figures equal to the waveform's agree} -body {
    compare agree_run.txt
} -match glob -result {0 {crosscheck: they agree: frequency 4 MHz by meas and 4 MHz by crossings (0.000 %)*}}

test frequency-1 {a meas frequency 0.49 % above or 0.48 % below the count agrees} -body {
    list [status freq_inside_high_run.txt] [status freq_inside_low_run.txt]
} -result {0 0}

test frequency-2 {a meas frequency 0.51 % above or 0.50 % below the count differs} -body {
    list [status freq_past_high_run.txt] [status freq_past_low_run.txt]
} -result {1 1}

test frequency-3 {twice the frequency differs} -body {
    compare double_run.txt
} -match glob -result {1 {crosscheck: they differ: frequency 8 MHz by meas and 4 MHz by crossings (50.000 %)*}}

test duty-1 {a meas duty 0.49 points above or below the count agrees} -body {
    list [status duty_inside_high_run.txt] [status duty_inside_low_run.txt]
} -result {0 0}

test duty-2 {a meas duty 0.51 points above or below the count differs} -body {
    list [status duty_past_high_run.txt] [status duty_past_low_run.txt]
} -result {1 1}

test duty-3 {the duty of the other edge (60 % for 40 %) differs} -body {
    compare swapped_edge_run.txt
} -match glob -result {1 {*duty 60 and 40 % (20.000 points)*}}

test tag-1 {another temperature's figures are read under its tag} -body {
    list [status cold_run.txt $wave m25] [status cold_run.txt $wave]
} -result {0 1}

test fail-1 {a missing log or waveform fails, naming it} -body {
    list [compare no_such_run.txt] [compare agree_run.txt [file join $cases no_such_wave.txt]]
} -match glob -result {{1 {*no_such_run.txt does not exist}} {1 {*no_such_wave.txt does not exist}}}

test fail-2 {a log without the duty line fails, naming it} -body {
    compare no_duty_run.txt
} -match glob -result {1 {*no_duty_run.txt has no duty_pct_27}}

test fail-3 {a garbled frequency or a zero supply fails, naming the figure} -body {
    list [compare garbled_run.txt] [compare zero_supply_run.txt]
} -match glob -result {{1 {*garbled_run.txt: freq_mhz_27 is '4.O', not a number}} {1 {supply in *zero_supply_run.txt is 0.0, not positive}}}

test fail-4 {a waveform that crossings.py refuses fails} -body {
    compare agree_run.txt [file join $root tests cases crossings garbled.txt]
} -match glob -result {1 {crossings.py failed on *garbled.txt*}}

test twice-1 {a frequency printed twice with two values fails, naming both} -body {
    compare twice_run.txt
} -match glob -result {1 {*twice_run.txt: freq_mhz_27 is printed twice, as 4.0 and 8.0}}

test twice-2 {the supply printed again with its value is read} -body {
    status supply_again_run.txt
} -result 0

test usage-1 {one argument is refused with the usage line} -body {
    list [catch {exec tclsh [file join $root tools crosscheck.tcl] x 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {usage: tclsh tools/crosscheck.tcl RUN_LOG WAVEFORM ?TAG?}}

cleanupTests
