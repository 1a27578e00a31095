# tclsh tools/crosscheck.tcl RUN_LOG WAVEFORM ?TAG?
# compares the frequency and duty that the temperature bench's meas lines printed at one
# temperature (freq_mhz_TAG, duty_pct_TAG; TAG 27 unless given) with the crossing count of
# tools/crossings.py on the output waveform that the same run wrote; the threshold is half
# the supply that the run printed. Agreement: frequency within 0.5 %, duty within 0.5 points.
# Exit 0 when both agree, 1 when either differs or an input is missing or garbled.

namespace eval crosscheck {
    variable here [file dirname [file normalize [info script]]]
    variable frequency_tolerance 0.005
    variable duty_tolerance 0.5
}

# the reader of printed figures of tools/reduce.tcl: a name printed again must repeat its value
# (the bench prints the supply once for each temperature), and a missing name is an error
source [file join $crosscheck::here reduce.tcl]

proc crosscheck::fail {message} {
    return -code error -errorcode CROSSCHECK $message
}

proc crosscheck::positive {value what} {
    if {$value <= 0} {
        fail "$what is $value, not positive"
    }
    return $value
}

proc crosscheck::run {log wave tag} {
    variable here
    variable frequency_tolerance
    variable duty_tolerance
    set meas [reduce::read_log $log [list supply freq_mhz_$tag duty_pct_$tag]]
    set supply [positive [dict get $meas supply] "supply in $log"]
    set freq [positive [dict get $meas freq_mhz_$tag] "freq_mhz_$tag in $log"]
    set duty [positive [dict get $meas duty_pct_$tag] "duty_pct_$tag in $log"]

    if {![file exists $wave]} {
        fail "$wave does not exist"
    }
    set threshold [expr {$supply / 2}]
    if {[catch {exec python3 [file join $here crossings.py] $wave --signal v(clk) \
            --threshold $threshold 2>@1} output]} {
        fail "crossings.py failed on $wave: $output"
    }
    set counted [reduce::printed [split $output \n] {freq_mhz duty_pct} "crossings.py on $wave"]
    set count_freq [positive [dict get $counted freq_mhz] "the crossing count's frequency"]
    set count_duty [positive [dict get $counted duty_pct] "the crossing count's duty"]

    set freq_error [expr {abs($count_freq - $freq) / $freq}]
    set duty_error [expr {abs($count_duty - $duty)}]
    set report [format "frequency %.5g MHz by meas and %.5g MHz by crossings (%.3f %%), duty %.4g and %.4g %% (%.3f points)" \
        $freq $count_freq [expr {100 * $freq_error}] $duty $count_duty $duty_error]
    if {$freq_error > $frequency_tolerance || $duty_error > $duty_tolerance} {
        fail "crosscheck: they differ: $report; at most [expr {100 * $frequency_tolerance}] % and $duty_tolerance points"
    }
    return "crosscheck: they agree: $report"
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] ni {2 3}} {
        puts stderr "usage: tclsh tools/crosscheck.tcl RUN_LOG WAVEFORM ?TAG?"
        exit 1
    }
    lassign $::argv log wave tag
    if {$tag eq ""} {
        set tag 27
    }
    if {[catch {crosscheck::run $log $wave $tag} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
