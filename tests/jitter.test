package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases jitter]
set tool [file join $root tools jitter.py]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp arlo-jitter-[pid]]
file delete -force $work
file mkdir $work

# the tool on its arguments; returns its exit status and what it printed
proc jitter {arguments} {
    global tool
    set status [catch {exec env PYTHONDONTWRITEBYTECODE=1 python3 $tool {*}$arguments 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# the three figures of a run as a dict; a failed run or any other output is an error
proc figures {arguments} {
    lassign [jitter $arguments] status output
    set pattern {^(\w*)period_jitter_ps = (\S+)\n\1period_ns = (\S+)\n\1periods = (\d+)$}
    if {$status || ![regexp $pattern $output -> prefix spread period count]} {
        error "jitter.py gave exit $status and '$output'"
    }
    foreach value [list $spread $period] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    return [dict create prefix $prefix jitter $spread period $period periods $count]
}

# a case file read from 50 ns on, at half of 1.2 V
proc read_case {name args} {
    global cases
    figures [list [file join $cases $name] --start 50e-9 --supply 1.2 {*}$args]
}

# a refused run: its exit status, whether the output matches the reason, whether it
# printed a figure
proc refused {pattern arguments} {
    lassign [jitter $arguments] status output
    return [list $status [string match $pattern $output] [string match *period_jitter_ps* $output]]
}

# whether a figure lies within some amount of its expected value
proc near {value expected amount} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    expr {abs($value - $expected) <= $amount}
}

# edges of known timing at 4 MHz. Each rising ramp is sampled at times that vary from edge to edge,
# so only interpolated crossings are periodic

test periodic-1 {exactly periodic edges read 0 ps within 0.01 ps, 250 ns and 40 periods} -body {
    set read [read_case periodic.txt]
    list [near [dict get $read jitter] 0 0.01] [near [dict get $read period] 250 1e-6] [dict get $read periods]
} -result {1 1 40}

test alternate-1 {periods of 250 ns plus and minus 50 ps in turn read 50 ps} -body {
    set read [read_case alternate_50ps.txt]
    list [near [dict get $read jitter] 50 0.05] [near [dict get $read period] 250 1e-6]
} -result {1 1}

test alternate-2 {plus and minus 100 ps read 100 ps, twice the 50 ps figure, not its peak to peak} -body {
    set small [dict get [read_case alternate_50ps.txt] jitter]
    set large [dict get [read_case alternate_100ps.txt] jitter]
    list [near $large 100 0.1] [near [expr {$large / $small}] 2 0.002]
} -result {1 1}

# 20 periods of plus and minus 20 ps and 20 of plus and minus 80 ps: sqrt((20^2 + 80^2) / 2) ps
test order-1 {calm then rough periods read 58.31 ps} -body {
    near [dict get [read_case calm_then_rough.txt] jitter] 58.3095 0.05
} -result 1

test order-2 {rough then calm periods read the same 58.31 ps} -body {
    near [dict get [read_case rough_then_calm.txt] jitter] 58.3095 0.05
} -result 1

test start-1 {from 5 us on only the second half is read, in either order} -body {
    set rough [read_case calm_then_rough.txt --start 5e-6]
    set calm [read_case rough_then_calm.txt --start 5e-6]
    list [near [dict get $rough jitter] 80 0.08] [dict get $rough periods] \
        [near [dict get $calm jitter] 20 0.02] [dict get $calm periods]
} -result {1 20 1 20}

test prefix-1 {a prefix names the three figures} -body {
    set read [read_case alternate_50ps.txt --prefix floor_]
    list [dict get $read prefix] [near [dict get $read jitter] 50 0.05] [dict get $read periods]
} -result {floor_ 1 40}

# a stopped output

test stopped-1 {ten periods are read} -body {
    set read [read_case ten_periods.txt]
    list [near [dict get $read jitter] 0 0.01] [dict get $read periods]
} -result {1 10}

test stopped-2 {nine periods are a stopped output and read 1e6 ps} -body {
    read_case nine_periods.txt
} -result {prefix {} jitter 1000000 period 0 periods 9}

test stopped-3 {five periods and then a flat output read 1e6 ps} -body {
    read_case stopped.txt
} -result {prefix {} jitter 1000000 period 0 periods 5}

test stopped-4 {a start after the last edge reads 1e6 ps} -body {
    read_case periodic.txt --start 20e-6
} -result {prefix {} jitter 1000000 period 0 periods 0}

test stopped-5 {at a supply of 2.6 V the threshold of 1.3 V is above the swing and reads 1e6 ps} -body {
    figures [list [file join $cases periodic.txt] --start 50e-9 --supply 2.6]
} -result {prefix {} jitter 1000000 period 0 periods 0}

# refusals

test fail-1 {a missing file fails, naming it} -body {
    refused "jitter: cannot read */no_such_wave.txt*" \
        [list [file join $work no_such_wave.txt] --start 0 --supply 1.2]
} -result {1 1 0}

test fail-2 {a garbled number fails, naming the line and the value} -body {
    refused "jitter: *garbled.txt: line 4: '1.2.5' is not a number" \
        [list [file join $cases garbled.txt] --start 0 --supply 1.2]
} -result {1 1 0}

test fail-3 {a file without a header line, or whose header names no signal, fails} -body {
    list [refused "jitter: *no_header.txt: no header line*" \
            [list [file join $cases no_header.txt] --start 0 --supply 1.2]] \
        [refused "jitter: *time_only.txt: the header names no signal after time" \
            [list [file join $cases time_only.txt] --start 0 --supply 1.2]]
} -result {{1 1 0} {1 1 0}}

test fail-4 {a header without the named signal fails} -body {
    refused "jitter: *periodic.txt: no signal v(out) among v(clk)" \
        [list [file join $cases periodic.txt] --start 0 --supply 1.2 --signal v(out)]
} -result {1 1 0}

test fail-5 {too few arguments fail, naming what is missing} -body {
    set wave [file join $cases periodic.txt]
    list [refused "jitter: the following arguments are required: file, --start, --supply" {}] \
        [refused "jitter: the following arguments are required: --start" [list $wave --supply 1.2]] \
        [refused "jitter: the following arguments are required: --supply" [list $wave --start 0]]
} -result {{1 1 0} {1 1 0} {1 1 0}}

test sized-1 {a run whose log prints both noise currents once, positive, is read} -body {
    dict get [read_case periodic.txt --sized-by [file join $cases sized_run.txt]] periods
} -result 40

test sized-2 {a log without the ring noise, with a zero feed noise, with the feed noise twice, or garbled, fails} -body {
    set wave [file join $cases periodic.txt]
    list [refused "jitter: *unsized_run.txt prints ring_noise_na 0 times, not once: the noise was not sized" \
            [list $wave --start 0 --supply 1.2 --sized-by [file join $cases unsized_run.txt]]] \
        [refused "jitter: *zero_run.txt: feed_noise_na is 0, not positive: the noise was not sized" \
            [list $wave --start 0 --supply 1.2 --sized-by [file join $cases zero_run.txt]]] \
        [refused "jitter: *twice_run.txt prints feed_noise_na 2 times, not once*" \
            [list $wave --start 0 --supply 1.2 --sized-by [file join $cases twice_run.txt]]] \
        [refused "jitter: *garbled_run.txt: ring_noise_na: '3.758.36' is not a number" \
            [list $wave --start 0 --supply 1.2 --sized-by [file join $cases garbled_run.txt]]] \
        [refused "jitter: cannot read */no_such_run.txt*" \
            [list $wave --start 0 --supply 1.2 --sized-by [file join $work no_such_run.txt]]]
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test fail-6 {a garbled start or supply, or a supply of 0 V, fails} -body {
    set wave [file join $cases periodic.txt]
    list [refused "jitter: --start: '0.8u' is not a number" [list $wave --start 0.8u --supply 1.2]] \
        [refused "jitter: --supply: 'nan' is not a finite number" [list $wave --start 0 --supply nan]] \
        [refused "jitter: --supply: 0 is not positive" [list $wave --start 0 --supply 0]]
} -result {{1 1 0} {1 1 0} {1 1 0}}

# against ngspice

# the buffer deck run once on one thread; returns the figures it prints and the wrdata file
proc buffers {} {
    global cases work env buffers_run
    if {[info exists buffers_run]} {
        return $buffers_run
    }
    set folder [file join $work buffers]
    file mkdir $folder
    set channel [open [file join $cases modulated.spice]]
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
        error "ngspice failed on the buffers: [string range $output end-600 end]"
    }
    if {![regexp {(?n)^meas_period_ns = (\S+)$} $output -> period] || ![string is double -strict $period]} {
        error "ngspice printed no meas_period_ns"
    }
    set buffers_run [list $period [file join $folder buffers.txt]]
    return $buffers_run
}

test ngspice-1 {edges 100.2 ns and 99.8 ns apart in turn read 200 ps within 1 ps} -body {
    lassign [buffers] period path
    set read [figures [list $path --start 0 --supply 1.2 --signal v(modulated)]]
    list [near [dict get $read jitter] 200 1] [dict get $read periods]
} -result {1 40}

test ngspice-2 {the mean period agrees with ngspice's meas within 0.1 ps} -body {
    lassign [buffers] period path
    set read [figures [list $path --start 0 --supply 1.2 --signal v(modulated)]]
    list [near [dict get $read period] $period 1e-4] [near [dict get $read period] 100 1e-4]
} -result {1 1}

test ngspice-3 {the buffer on a pulse of 100 ns period reads below 0.1 ps} -body {
    lassign [buffers] period path
    set read [figures [list $path --start 0 --supply 1.2 --signal v(steady)]]
    list [near [dict get $read jitter] 0 0.1] [near [dict get $read period] 100 1e-4] [dict get $read periods]
} -result {1 1 40}

set failed $tcltest::numTests(Failed)
# the noise file of the jitter bench

# writes a noise file into the work folder and returns its rows of numbers
proc samples {name args} {
    global root work
    set path [file join $work $name]
    exec env PYTHONDONTWRITEBYTECODE=1 python3 [file join $root blocks clock4m benches noise_samples.py] $path {*}$args
    set channel [open $path]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    return $rows
}

test samples-1 {one seed gives the same file twice and another seed a different one} -body {
    set first [samples seed_a.txt --seed 17 --stop 1e-6]
    list [expr {$first eq [samples seed_b.txt --seed 17 --stop 1e-6]}] \
        [expr {$first eq [samples seed_c.txt --seed 18 --stop 1e-6]}]
} -result {1 0}

test samples-2 {rows at each step to the stop time, a time and six columns each} -body {
    set rows [samples shape.txt --step 1e-9 --stop 2e-6]
    list [llength $rows] [llength [lindex $rows 0]] [lindex $rows end 0]
} -result {2001 7 2.000000000e-06}

test samples-3 {each column has unit variance within 2 % over 20000 samples} -body {
    set rows [samples variance.txt --stop 20e-6]
    set spread {}
    foreach column {1 2 3 4 5 6} {
        set squares 0.0
        foreach row $rows {
            set squares [expr {$squares + [lindex $row $column] ** 2}]
        }
        lappend spread [expr {abs($squares / [llength $rows] - 1.0) < 0.02}]
    }
    set spread
} -result {1 1 1 1 1 1}

# the standard error of a variance over 20000 samples is 1 %, so 5 % is five of them
test samples-5 {each column has unit variance within 5 % over 20000 samples} -body {
    set rows [samples variance.txt --stop 20e-6]
    set spread {}
    foreach column {1 2 3 4 5 6} {
        set squares 0.0
        foreach row $rows {
            set squares [expr {$squares + [lindex $row $column] ** 2}]
        }
        lappend spread [expr {abs($squares / [llength $rows] - 1.0) < 0.05}]
    }
    set spread
} -result {1 1 1 1 1 1}

test samples-4 {a step past the stop time is refused} -body {
    list [catch {samples refused.txt --step 1e-6 --stop 1e-6} message] [string match {*0 < step < stop*} $message]
} -result {1 1}

cleanupTests
file delete -force $work
exit [expr {$failed ? 1 : 0}]
