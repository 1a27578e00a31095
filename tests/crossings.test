package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases crossings]
set tool [file join $root tools crossings.py]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp arlo-crossings-[pid]]
file delete -force $work
file mkdir $work

# the tool on its arguments; returns its exit status and what it printed
proc crossings {arguments} {
    global tool
    set status [catch {exec python3 $tool {*}$arguments 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# the three figures of a run as a dict; a failed run or any other output is an error
proc figures {arguments} {
    lassign [crossings $arguments] status output
    set pattern {^crossings = (\d+)\nfreq_mhz = (\S+)\nduty_pct = (\S+)$}
    if {$status || ![regexp $pattern $output -> count frequency duty]} {
        error "crossings.py gave exit $status and '$output'"
    }
    foreach value [list $frequency $duty] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    return [dict create crossings $count freq_mhz $frequency duty_pct $duty]
}

# a refused run: its exit status, whether the output matches the reason, whether it
# printed a figure
proc refused {pattern arguments} {
    lassign [crossings $arguments] status output
    return [list $status [string match $pattern $output] [string match *freq_mhz* $output]]
}

# whether a positive figure lies within a fraction of its expected value
proc agrees {value expected limit} {
    foreach number [list $value $expected $limit] {
        if {![string is double -strict $number] || $number <= 0 || $number != $number} {
            error "'$number' is not a positive number"
        }
    }
    expr {abs($value / $expected - 1) <= $limit}
}

# whether a figure lies within some points of its expected value
proc near {value expected points} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    expr {abs($value - $expected) <= $points}
}

# trapezoid of 0 to 1.2 V whose rise and fall take 5 % and 8 % of the period, high for the
# given share of the period at 0.6 V
proc level {time period duty} {
    set phase [expr {fmod($time, $period)}]
    set rise [expr {0.05 * $period}]
    set fall [expr {0.08 * $period}]
    set falling [expr {$rise / 2 + $duty * $period - $fall / 2}]
    if {$phase < $rise} {
        return [expr {1.2 * $phase / $rise}]
    }
    if {$phase < $falling} {
        return 1.2
    }
    if {$phase < $falling + $fall} {
        return [expr {1.2 * (1 - ($phase - $falling) / $fall)}]
    }
    return 0.0
}

# a wrdata file of v(clk) and its inverse v(clkb) over the given number of periods, starting
# 37 % into one; steps between 0.2 % and 1 % of the period from a fixed pseudo-random sequence
proc wave {name frequency duty periods} {
    global work
    set period [expr {1.0 / $frequency}]
    set time [expr {0.37 * $period}]
    set stop [expr {$time + $periods * $period}]
    set seed 12345
    set rows [list "time v(clk) v(clkb)"]
    while {$time <= $stop} {
        set value [level $time $period $duty]
        lappend rows [format "%.12e %.9f %.9f" $time $value [expr {1.2 - $value}]]
        set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
        set time [expr {$time + $period * (0.002 + 0.008 * $seed / 2147483648.0)}]
    }
    set path [file join $work $name.txt]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    return $path
}

# a wrdata file of one value over a microsecond
proc flat {name value} {
    global work
    set rows [list "time v(clk)"]
    for {set k 0} {$k <= 1000} {incr k} {
        lappend rows [format "%.12e %g" [expr {$k * 1e-9}] $value]
    }
    set path [file join $work $name.txt]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    return $path
}

set wave4 [wave wave4 4e6 0.4 12]
set wave8 [wave wave8 8e6 0.4 12]

# the figures

test freq-1 {a 4 MHz wave reads 4 MHz within 0.1 % and 40 % duty within 0.2 points} -body {
    set read [figures [list $wave4]]
    list [agrees [dict get $read freq_mhz] 4 0.001] [near [dict get $read duty_pct] 40 0.2]
} -result {1 1}

test freq-2 {the same wave at 8 MHz reads 8 MHz, twice the 4 MHz figure} -body {
    set slow [dict get [figures [list $wave4]] freq_mhz]
    set fast [figures [list $wave8]]
    list [agrees [dict get $fast freq_mhz] 8 0.001] [agrees [expr {[dict get $fast freq_mhz] / $slow}] 2 0.001] \
        [near [dict get $fast duty_pct] 40 0.2]
} -result {1 1 1}

test freq-3 {both waves give the count of their rising edges} -body {
    list [dict get [figures [list $wave4]] crossings] [dict get [figures [list $wave8]] crossings]
} -result {12 12}

test interpolate-1 {crossings lie between coarse samples by linear interpolation, not at a sample or midway} -body {
    set read [figures [list [file join $cases coarse.txt] --cycles 3]]
    list [dict get $read crossings] [agrees [dict get $read freq_mhz] 100 0.001] \
        [near [dict get $read duty_pct] 47.5 0.2]
} -result {4 1 1}

test comment-1 {lines that start with '#', before the header or among the rows, are skipped} -body {
    set channel [open [file join $cases coarse.txt]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set bare [file join $work coarse_bare.txt]
    set channel [open $bare w]
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    set noted [file join $work coarse_noted.txt]
    set channel [open $noted w]
    puts $channel [join [linsert $lines 5 "# a note among the rows"] \n]
    close $channel
    list [string match #* [lindex $lines 0]] \
        [expr {[figures [list $bare --cycles 3]] eq [figures [list [file join $cases coarse.txt] --cycles 3]]}] \
        [expr {[figures [list $noted --cycles 3]] eq [figures [list $bare --cycles 3]]}]
} -result {1 1 1}

test edge-1 {on falling edges the 4 MHz wave reads the same frequency and still 40 % duty} -body {
    set read [figures [list $wave4 --edge fall]]
    list [agrees [dict get $read freq_mhz] 4 0.001] [near [dict get $read duty_pct] 40 0.2]
} -result {1 1}

test edge-2 {on falling edges the 8 MHz wave reads 8 MHz and 40 % duty} -body {
    set read [figures [list $wave8 --edge fall]]
    list [agrees [dict get $read freq_mhz] 8 0.001] [near [dict get $read duty_pct] 40 0.2]
} -result {1 1}

test signal-1 {the second column is read by default, and the inverse reads 60 % duty} -body {
    set default [figures [list $wave4]]
    set named [figures [list $wave4 --signal v(clk)]]
    set inverse [figures [list $wave4 --signal v(clkb)]]
    list [expr {$default eq $named}] [agrees [dict get $inverse freq_mhz] 4 0.001] \
        [near [dict get $inverse duty_pct] 60 0.2]
} -result {1 1 1}

test threshold-1 {at 0.3 V the trapezoid is high 3.25 points longer} -body {
    set read [figures [list $wave4 --threshold 0.3]]
    list [agrees [dict get $read freq_mhz] 4 0.001] [near [dict get $read duty_pct] 43.25 0.2]
} -result {1 1}

test cycles-1 {two cycles read the same figures} -body {
    set read [figures [list $wave4 --cycles 2]]
    list [agrees [dict get $read freq_mhz] 4 0.001] [near [dict get $read duty_pct] 40 0.2]
} -result {1 1}

# a stopped signal

test stopped-1 {a flat signal at 0 V, 0.6 V or 1.2 V reads 0 MHz and 0 % duty} -body {
    list [figures [list [flat low 0]]] [figures [list [flat middle 0.6]]] [figures [list [flat high 1.2]]]
} -result {{crossings 0 freq_mhz 0 duty_pct 0} {crossings 0 freq_mhz 0 duty_pct 0} {crossings 0 freq_mhz 0 duty_pct 0}}

test stopped-2 {nine rising edges read 4 MHz over eight cycles} -body {
    set read [figures [list [wave nine 4e6 0.4 9]]]
    list [dict get $read crossings] [agrees [dict get $read freq_mhz] 4 0.001]
} -result {9 1}

test stopped-3 {eight rising edges are too few for eight cycles} -body {
    figures [list [wave eight 4e6 0.4 8]]
} -result {crossings 8 freq_mhz 0 duty_pct 0}

test stopped-4 {a threshold above the swing reads 0 MHz and 0 % duty} -body {
    figures [list $wave4 --threshold 1.3]
} -result {crossings 0 freq_mhz 0 duty_pct 0}

test stopped-5 {a single row reads 0 MHz and 0 % duty} -body {
    set path [file join $work single.txt]
    set channel [open $path w]
    puts $channel "time v(clk)\n0 0.7"
    close $channel
    figures [list $path]
} -result {crossings 0 freq_mhz 0 duty_pct 0}

# refusals

test fail-1 {a missing file fails, naming it} -body {
    refused "crossings: cannot read */no_such_wave.txt*" [list [file join $work no_such_wave.txt]]
} -result {1 1 0}

test fail-2 {a garbled number fails, naming the line and the value} -body {
    refused "crossings: *garbled.txt: line 4: '1.2.5' is not a number" [list [file join $cases garbled.txt]]
} -result {1 1 0}

test fail-3 {a row of the wrong length fails, naming the line} -body {
    refused "crossings: *columns.txt: line 3: 2 values for 3 columns" [list [file join $cases columns.txt]]
} -result {1 1 0}

test fail-4 {a repeated or falling time fails, naming the line} -body {
    list [refused "crossings: *repeated_time.txt: line 5: time 2.0e-09 does not increase" \
            [list [file join $cases repeated_time.txt]]] \
        [refused "crossings: *backwards_time.txt: line 5: time 1.5e-09 does not increase" \
            [list [file join $cases backwards_time.txt]]]
} -result {{1 1 0} {1 1 0}}

test fail-5 {an unknown signal name fails, listing the names there are} -body {
    list [refused "crossings: *wave4.txt: no signal v(n0) among v(clk) v(clkb)" [list $wave4 --signal v(n0)]] \
        [refused "crossings: *wave4.txt: no signal time among v(clk) v(clkb)" [list $wave4 --signal time]]
} -result {{1 1 0} {1 1 0}}

test fail-6 {a file without a header line or without rows fails} -body {
    list [refused "crossings: *no_header.txt: no header line*" [list [file join $cases no_header.txt]]] \
        [refused "crossings: *header_only.txt: no data rows" [list [file join $cases header_only.txt]]]
} -result {{1 1 0} {1 1 0}}

test fail-7 {zero or negative cycles fail} -body {
    list [refused "crossings: --cycles: 0 is not positive" [list $wave4 --cycles 0]] \
        [refused "crossings: --cycles: -1 is not positive" [list $wave4 --cycles -1]]
} -result {{1 1 0} {1 1 0}}

test fail-8 {a garbled threshold or cycle count fails} -body {
    list [refused "crossings: --threshold: 'high' is not a number" [list $wave4 --threshold high]] \
        [refused "crossings: --threshold: 'nan' is not a finite number" [list $wave4 --threshold nan]] \
        [refused "crossings: --cycles: '2.5' is not a whole number" [list $wave4 --cycles 2.5]]
} -result {{1 1 0} {1 1 0} {1 1 0}}

# against ngspice

# the ring deck run once on one thread; returns the figures it prints and the wrdata file
proc ring {} {
    global cases work env ring_run
    if {[info exists ring_run]} {
        return $ring_run
    }
    set folder [file join $work ring]
    file mkdir $folder
    set channel [open [file join $cases ring.spice]]
    set deck [string map [list {$PDK_ROOT} $env(PDK_ROOT)] [read $channel]]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    set start [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp 2>@1} output]
    cd $start
    if {$failed || ![regexp {\n\s*done\s*\n} $output]} {
        error "ngspice failed on the ring: [string range $output end-600 end]"
    }
    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set printed $name $value
        }
    }
    foreach name {rises freq_mhz duty_pct} {
        if {![dict exists $printed $name]} {
            error "ngspice printed no $name"
        }
    }
    set ring_run [list $printed [file join $folder ring.txt]]
    return $ring_run
}

test ring-1 {the ring's frequency agrees with ngspice's meas within 0.2 %} -body {
    lassign [ring] printed path
    agrees [dict get [figures [list $path --signal v(n0)]] freq_mhz] [dict get $printed freq_mhz] 0.002
} -result 1

test ring-2 {the ring's duty agrees with ngspice's meas within 0.5 points} -body {
    lassign [ring] printed path
    near [dict get [figures [list $path --signal v(n0)]] duty_pct] [dict get $printed duty_pct] 0.5
} -result 1

test ring-3 {the count of rising edges equals ngspice's} -body {
    lassign [ring] printed path
    expr {[dict get [figures [list $path --signal v(n0)]] crossings] == [dict get $printed rises]}
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed ? 1 : 0}]
