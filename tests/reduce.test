package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases reduce]
set tool [file join $root tools reduce.tcl]
source $tool

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp arlo-reduce-[pid]]
file delete -force $work
file mkdir $work

proc fails {script pattern} {
    set failed [catch {uplevel 1 $script} message options]
    list $failed [string match $pattern $message] [expr {$failed ? [lindex [dict get $options -errorcode] 0] : ""}]
}

# an ngspice log in the test's folder with the figures printed among its chatter; plain
# decimals are written as ngspice prints them, anything else as given
proc log {name figures} {
    global work
    set lines [list "" "Note: No compatibility mode selected!" "" "Circuit: * clock4m test $name" "" \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "" "No. of Data Rows : 1135"]
    foreach {figure value} $figures {
        if {[regexp {^-?[0-9]+(\.[0-9]*)?$} $value]} {
            set value [format %e $value]
        }
        lappend lines "$figure = $value"
    }
    lappend lines "Note: Simulation executed from .control section "
    set path [file join $work $name.log]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# a temperature sweep at 4 MHz, 50 % and 20 uA everywhere but where the arguments say
proc sweep {name args} {
    set figures {}
    foreach temperature {m25 0 27 50 75 100} {
        dict set figures freq_mhz_$temperature 4.0
        dict set figures duty_pct_$temperature 50.0
        dict set figures idd_ua_$temperature 20.0
    }
    reduce::temperature [log $name [dict merge $figures $args]]
}

# a start-up run that settles at 4 MHz and 12.5 uA of a designed 10 uA, its steady run started at
# 150 ns, but where the arguments say
proc start {name args} {
    set figures {freq_mhz_ramp 4.0 duty_pct_ramp 50.0 icore_ua_ramp 12.5 freq_mhz_steady 4.0
        icore_ua_steady 12.5 icore_nominal_ua 10.0 start_ns_steady 150}
    reduce::startup [log $name [dict merge $figures $args]]
}

proc samples {name frequencies} {
    reduce::yield [log $name [concat {*}[lmap f $frequencies {list freq_mhz $f}]]]
}

# the tool as signoff runs it; returns its exit status, stdout and stderr
proc run {args} {
    global tool work
    set errors [file join $work stderr]
    set pipe [open |[list [info nameofexecutable] $tool {*}$args 2> $errors] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set channel [open $errors]
    set error [read $channel]
    close $channel
    return [list $status [string trimright $output] [string trimright $error]]
}

# temperature

# box: (4.06 - 3.93) / (4.00 x 125) x 1e6 = 0.13 / 500 x 1e6 = 260 ppm/C, from 0 C and 75 C;
# slope: (3.95 - 4.02) / 500 x 1e6 = -140 ppm/C; duty 52.2 is 2.2 from 50, 48.7 only 1.3
test temperature-1 {a sweep gives the hand figures, the box taken from inner temperatures} {
    reduce::temperature [file join $cases temperature_run.txt]
} {freq_mhz 4 drift_ppm 260 drift_slope_ppm -140 duty_worst_pct 52.2 idd_max_ua 24.8}

# (4.25 - 3.75) / (4 x 125) x 1e6 = 1000 and (4.25025 - 3.74975) / 500 x 1e6 = 1001
test temperature-2 {a drift of exactly 1000 ppm/C passes the drift row} {
    set figures [sweep drift_1000 freq_mhz_m25 4.25 freq_mhz_100 3.75]
    list [dict get $figures drift_ppm] [reduce::judge drift [dict get $figures drift_ppm]]
} {1000 pass}

test temperature-3 {a drift of 1001 ppm/C fails the drift row} {
    set figures [sweep drift_1001 freq_mhz_m25 4.25025 freq_mhz_100 3.74975]
    list [dict get $figures drift_ppm] \
        [fails {reduce::judge drift [dict get $figures drift_ppm]} {drift 1001 is above the limit of 1000}]
} {1001 {1 1 REDUCE}}

test temperature-4 {a worst duty of 45.0 % passes the duty row and 44.9 % fails it} {
    set passing [dict get [sweep duty_450 duty_pct_50 45.0 duty_pct_75 54.0] duty_worst_pct]
    set failing [dict get [sweep duty_449 duty_pct_50 44.9 duty_pct_75 54.0] duty_worst_pct]
    list $passing [reduce::judge duty $passing] $failing \
        [fails {reduce::judge duty $failing} {duty 44.9 is below the limit of 45}]
} {45 pass 44.9 {1 1 REDUCE}}

test temperature-5 {the duty farthest from 50 is worst in both orders: 57 is 7 away, 44 only 6} {
    list [dict get [sweep duty_order_1 duty_pct_0 44 duty_pct_75 57] duty_worst_pct] \
        [dict get [sweep duty_order_2 duty_pct_0 57 duty_pct_75 44] duty_worst_pct]
} {57 57}

test temperature-6 {of two duties equally far from 50 the lower is worst in both orders} {
    list [dict get [sweep duty_tie_1 duty_pct_m25 44 duty_pct_100 56] duty_worst_pct] \
        [dict get [sweep duty_tie_2 duty_pct_m25 56 duty_pct_100 44] duty_worst_pct]
} {44 44}

test temperature-7 {the greatest current is taken in both orders} {
    list [dict get [sweep current_order_1 idd_ua_m25 31.5 idd_ua_100 28.0] idd_max_ua] \
        [dict get [sweep current_order_2 idd_ua_m25 28.0 idd_ua_100 31.5] idd_max_ua]
} {31.5 31.5}

test temperature-8 {an all-zero sweep gives definite failing figures} {
    set zeros {}
    foreach temperature {m25 0 27 50 75 100} {
        lappend zeros freq_mhz_$temperature 0 duty_pct_$temperature 0
    }
    set figures [sweep stopped {*}$zeros]
    list {*}[lmap name {freq_mhz drift_ppm drift_slope_ppm duty_worst_pct} {dict get $figures $name}] \
        [fails {reduce::judge drift [dict get $figures drift_ppm]} {drift 1000000 is above the limit of 1000}]
} {0 1000000 1000000 0 {1 1 REDUCE}}

test temperature-9 {only the 27 C frequency at 0 gives a failing frequency and drift} {
    set figures [sweep stopped_27 freq_mhz_27 0 duty_pct_27 0]
    list {*}[lmap name {freq_mhz drift_ppm drift_slope_ppm duty_worst_pct} {dict get $figures $name}] \
        [fails {reduce::judge frequency [dict get $figures freq_mhz]} {frequency 0 is below the limit of 3.8}] \
        [fails {reduce::judge drift [dict get $figures drift_ppm]} {drift 1000000 is above *}]
} {0 1000000 1000000 0 {1 1 REDUCE} {1 1 REDUCE}}

test temperature-10 {a ring stopped at 100 C only gives the failing drift and duty} {
    set figures [sweep stopped_100 freq_mhz_100 0 duty_pct_100 0]
    list {*}[lmap name {freq_mhz drift_ppm drift_slope_ppm duty_worst_pct} {dict get $figures $name}]
} {4 1000000 1000000 0}

test temperature-11 {a missing name fails and names it} {
    fails {reduce::temperature [file join $cases temperature_missing_run.txt]} {*temperature_missing_run.txt has no idd_ua_50}
} {1 1 REDUCE}

test temperature-12 {a garbled number fails and names it} {
    fails {reduce::temperature [file join $cases temperature_garbled_run.txt]} {*: freq_mhz_50 is '3.98x000e+00', not a number}
} {1 1 REDUCE}

test temperature-13 {nan and inf are not numbers} {
    list [fails {reduce::temperature [file join $cases temperature_nan_run.txt]} {*: freq_mhz_50 is 'nan', not a number}] \
        [fails {sweep infinite duty_pct_0 inf} {*: duty_pct_0 is 'inf', not a number}] \
        [fails {sweep overflow idd_ua_0 1e999} {*: idd_ua_0 is '1e999', not a number}]
} {{1 1 REDUCE} {1 1 REDUCE} {1 1 REDUCE}}

test temperature-14 {a name printed twice with different values fails} {
    fails {reduce::temperature [file join $cases temperature_twice_run.txt]} {*: duty_pct_0 is printed twice, as 50.3 and 50.4}
} {1 1 REDUCE}

test temperature-15 {a name printed twice with the same value is read once} {
    dict get [reduce::temperature [file join $cases temperature_repeated_run.txt]] drift_ppm
} 260

test temperature-16 {a negative current, frequency or duty fails} {
    list [fails {reduce::temperature [file join $cases temperature_negative_run.txt]} {*: idd_ua_75 is -24.2, below 0}] \
        [fails {sweep negative_frequency freq_mhz_50 -4.0} {*: freq_mhz_50 is -4.0, below 0}] \
        [fails {sweep negative_duty duty_pct_50 -50.0} {*: duty_pct_50 is -50.0, below 0}]
} {{1 1 REDUCE} {1 1 REDUCE} {1 1 REDUCE}}

test temperature-17 {a missing file fails} {
    fails {reduce::temperature [file join $cases absent_run.txt]} {*absent_run.txt does not exist}
} {1 1 REDUCE}

test temperature-18 {a folder in place of the log fails} {
    fails {reduce::temperature $cases} {cannot read *reduce}
} {1 1 REDUCE}

# supply

# (4.03 - 3.96) / (4.00 x 0.24) x 100 = 0.07 / 0.96 x 100 = 7.2917 %/V
test supply-1 {the supply sweep gives the hand sensitivity} {
    format %.4f [dict get [reduce::supply [file join $cases supply_run.txt]] sensitivity_pct_per_v]
} 7.2917

test supply-2 {a ring stopped at one supply gives 1e6} {
    reduce::supply [log supply_stopped {freq_mhz_v108 0 freq_mhz_v120 4.0 freq_mhz_v132 4.03}]
} {sensitivity_pct_per_v 1000000}

test supply-3 {a missing name fails and names it} {
    fails {reduce::supply [file join $cases supply_missing_run.txt]} {*supply_missing_run.txt has no freq_mhz_v132}
} {1 1 REDUCE}

# startup

# 3.98 / 4.00 = 0.995, 10.2 / 10.1 = 1.0099, duty 49.6 %, 10.2 uA above 5 uA
test startup-1 {a run that settles gives 1 and its ratios} {
    reduce::startup [file join $cases startup_run.txt]
} {settled 1 freq_ratio 0.995 icore_ratio 1.00990099}

test startup-2 {last cycles at 0.969 and 1.031 of the steady frequency give 0 in both orders} {
    set results {}
    foreach ratio {0.969 1.031} {
        set f [expr {4.0 * $ratio}]
        lappend results [dict get [start ratio_ramp_$ratio freq_mhz_ramp $f] settled] \
            [dict get [start ratio_steady_$ratio freq_mhz_steady $f] settled]
    }
    set results
} {0 0 0 0}

test startup-3 {last cycles at 0.98 of the steady frequency give 1 in both orders} {
    list [start ratio_ramp_0.98 freq_mhz_ramp 3.92] [dict get [start ratio_steady_0.98 freq_mhz_steady 3.92] settled]
} {{settled 1 freq_ratio 0.98 icore_ratio 1} 1}

# 3.882 / 4.0 = 0.9705 lies within 3 % of the steady run, but 4.0 / 3.882 = 1.0304 does not
test startup-4 {a ratio within 3 % one way only gives 0 in both orders} {
    list [dict get [start one_way_ramp freq_mhz_ramp 3.882] settled] \
        [dict get [start one_way_steady freq_mhz_steady 3.882] settled]
} {0 0}

test startup-5 {duty 44.9 and 55.1 % give 0 and 45.0 and 55.0 % give 1, in both orders of the runs} {
    set results {}
    foreach {ramp steady} {3.95 4.0 4.0 3.95} {
        foreach duty {44.9 55.1 45.0 55.0} {
            lappend results [dict get [start duty_${ramp}_$duty freq_mhz_ramp $ramp freq_mhz_steady $steady \
                duty_pct_ramp $duty] settled]
        }
    }
    set results
} {0 0 1 1 0 0 1 1}

test startup-6 {a sample at 1.25 times the designed core current in both runs gives 1} {
    start core_125 icore_ua_ramp 12.5 icore_ua_steady 12.5 icore_nominal_ua 10.0
} {settled 1 freq_ratio 1 icore_ratio 1}

test startup-7 {a sample without core current in both runs gives 0} {
    start core_0 icore_ua_ramp 0 icore_ua_steady 0
} {settled 0 freq_ratio 1 icore_ratio 0}

test startup-8 {core currents of 0.9 times the other run give 0 in both orders} {
    list [dict get [start core_ramp_low icore_ua_ramp 9.0 icore_ua_steady 10.0] settled] \
        [dict get [start core_steady_low icore_ua_ramp 10.0 icore_ua_steady 9.0] settled]
} {0 0}

test startup-9 {a core current of half the designed one gives 0 and just above it gives 1} {
    list [dict get [start core_half icore_ua_ramp 5.0 icore_ua_steady 5.0] settled] \
        [dict get [start core_above_half icore_ua_ramp 5.01 icore_ua_steady 5.01] settled]
} {0 1}

test startup-10 {a steady frequency of 0 gives 0} {
    start steady_stopped freq_mhz_steady 0
} {settled 0 freq_ratio 0 icore_ratio 1}

test startup-11 {a missing name fails and names it} {
    fails {reduce::startup [log startup_missing {freq_mhz_ramp 4.0 duty_pct_ramp 50.0 icore_ua_ramp 12.5
        freq_mhz_steady 4.0 icore_ua_steady 12.5}]} {*startup_missing.log has no icore_nominal_ua, start_ns_steady}
} {1 1 REDUCE}

test startup-12 {a steady run whose output starts at 999 ns gives 1, at 1000 ns or never 0} {
    lmap start {999 1000 0} {dict get [start steady_start_$start start_ns_steady $start] settled}
} {1 0 0}

test startup-13 {a log without the steady run's start fails and names it} {
    fails {reduce::startup [log startup_no_start {freq_mhz_ramp 4.0 duty_pct_ramp 50.0 icore_ua_ramp 12.5
        freq_mhz_steady 4.0 icore_ua_steady 12.5 icore_nominal_ua 10.0}]} {*startup_no_start.log has no start_ns_steady}
} {1 1 REDUCE}

# yield

# 3.9, 4.0 and 4.1 in the band of 3.8 to 4.2 MHz, 4.3 out: 75 %; mean 16.3 / 4 = 4.075; squares
# 0.175^2 + 0.075^2 + 0.025^2 + 0.225^2 = 0.0875, sigma sqrt(0.0875 / 3) = 0.17078, 4.1910 % of the mean
test yield-1 {four samples with one out of the band give the hand figures} {
    set figures [reduce::yield [file join $cases yield_run.txt]]
    list [dict get $figures samples] [dict get $figures yield_pct] [dict get $figures mean_mhz] \
        [format %.4f [dict get $figures sigma_pct]]
} {4 75 4.075 4.1910}

test yield-2 {a sample at each frequency limit is in and just past it out} {
    lmap f {4.2001 4.2 3.8 3.7999} {dict get [samples edge_$f [list 4.0 $f]] yield_pct}
} {50 100 100 50}

test yield-3 {a limits file of its own is read} {
    dict get [reduce::yield [file join $cases yield_run.txt] [file join $cases no_duty.toml]] yield_pct
} 75

test yield-4 {one sample fails and none fails} {
    list [fails {reduce::yield [file join $cases yield_single_run.txt]} {*yield_single_run.txt has 1 freq_mhz samples, fewer than 2}] \
        [fails {samples empty {}} {*empty.log has 0 freq_mhz samples, fewer than 2}]
} {{1 1 REDUCE} {1 1 REDUCE}}

test yield-5 {a garbled sample fails with its line} {
    fails {samples garbled_sample {4.0 4.0e+0x 4.1}} {*garbled_sample.log line 10: freq_mhz is '4.0e+0x', not a number}
} {1 1 REDUCE}

# judge

test judge-1 {every row passes at its limits and fails just past them} {
    set results {}
    foreach {row inside outside} {frequency {3.8 4.2} {3.7999 4.2001} drift 1000 1001 supply 20 20.001
            current 50 50.01 duty {45.0 55.0} {44.9 55.1}} {
        foreach value $inside {
            lappend results [reduce::judge $row $value]
        }
        foreach value $outside {
            lappend results [lindex [fails {reduce::judge $row $value} "$row $value is * the limit of *"] 1]
        }
    }
    set results
} {pass pass 1 1 pass 1 pass 1 pass 1 pass pass 1 1}

test judge-6 {a yield of 99 % passes make mc200's bar and 98.9 % fails it} {
    list [reduce::judge yield 99] [fails {reduce::judge yield 98.9} {yield 98.9 is below the limit of 99.0}]
} {pass {1 1 REDUCE}}

test judge-2 {a row that the judge does not know fails} {
    fails {reduce::judge startup 1} {no row 'startup' to judge*}
} {1 1 REDUCE}

test judge-3 {a limits file without a duty row fails on duty} {
    fails {reduce::judge duty 50 [file join $cases no_duty.toml]} {*no_duty.toml has no spec row duty}
} {1 1 REDUCE}

test judge-4 {a duty row is read whatever the order of its keys} {
    list [reduce::judge duty 40 [file join $cases duty_first.toml]] \
        [fails {reduce::judge duty 39.9 [file join $cases duty_first.toml]} {duty 39.9 is below the limit of 40}]
} {pass {1 1 REDUCE}}

test judge-5 {a value that is not a number fails} {
    fails {reduce::judge drift 1e3x} {drift value is '1e3x', not a number}
} {1 1 REDUCE}

# the reader of printed figures

test printed-1 {a meas line's window after its number is read past, and another tail fails} {
    list [reduce::printed [list "supply = 1.200000e+00 from=  5.000000e-07 to=  3.600000e-06" "freq = 4.0"] {supply freq} meas] \
        [fails {reduce::printed [list "freq = 4.0 MHz"] freq tail} {tail: freq is '4.0 MHz', not a number}]
} {{supply 1.2 freq 4.0} {1 1 REDUCE}}

test printed-2 {a negative figure or one without its number fails} {
    list [fails {reduce::printed [list "freq = -4.0"] freq sign} {sign: freq is -4.0, below 0}] \
        [fails {reduce::printed [list "freq = "] freq empty} {empty: freq is '', not a number}]
} {{1 1 REDUCE} {1 1 REDUCE}}

# drifts of a signoff sim log, against the corners of a configuration

set tt_ss [file join $cases drifts_tt_ss.toml]
set tt_sf [file join $cases drifts_tt_sf.toml]

test drifts-1 {1000 ppm/C passes and 1001 fails, in either order of the corners} {
    list [reduce::drifts [file join $cases drifts_sim.txt] temperature $tt_ss] \
        [reduce::drifts [file join $cases drifts_reversed_sim.txt] temperature $tt_ss]
} {{{tt 1000 pass} {ss 1001 {drift 1001 is above the limit of 1000}}} {{ss 1001 {drift 1001 is above the limit of 1000}} {tt 1000 pass}}}

test drifts-2 {a corner without drift_ppm fails, naming its line; drift_slope_ppm does not stand in} {
    fails {reduce::drifts [file join $cases drifts_missing_sim.txt] temperature $tt_ss} {*drifts_missing_sim.txt line 3: temperature at ss prints no drift_ppm}
} {1 1 REDUCE}

test drifts-3 {a garbled drift is a failed verdict, not a pass} {
    lindex [reduce::drifts [file join $cases drifts_garbled_sim.txt] temperature $tt_ss] 0
} {tt 48x5.8 {drift value is '48x5.8', not a number}}

test drifts-4 {a log without the bench's lines, or a missing log, fails} {
    list [fails {reduce::drifts [file join $cases drifts_other_sim.txt] temperature $tt_ss} {*drifts_other_sim.txt has no figures of the temperature bench}] \
        [fails {reduce::drifts [file join $cases no_such_sim.txt] temperature $tt_ss} {*no_such_sim.txt does not exist}]
} {{1 1 REDUCE} {1 1 REDUCE}}

test drifts-5 {a limits file without a drift row fails before any corner is judged} {
    fails {reduce::drifts [file join $cases drifts_met_sim.txt] temperature $tt_sf [file join $cases .. sizing no_drift.toml]} {*no_drift.toml has no spec row drift}
} {1 1 REDUCE}

test drifts-6 {a corner of the configuration that printed nothing fails, naming it} {
    fails {reduce::drifts [file join $cases drifts_short_sim.txt] temperature $tt_ss} {*drifts_short_sim.txt has no figures of the temperature bench at ss}
} {1 1 REDUCE}

test drifts-7 {a corner printed twice fails, naming its line} {
    fails {reduce::drifts [file join $cases drifts_repeated_sim.txt] temperature $tt_ss} {*drifts_repeated_sim.txt line 4: temperature at tt is printed twice}
} {1 1 REDUCE}

test drifts-8 {a corner that the configuration does not name fails} {
    fails {reduce::drifts [file join $cases drifts_sim.txt] temperature $tt_sf} {*drifts_sim.txt line 4: temperature at ss, a corner that *drifts_tt_sf.toml does not name}
} {1 1 REDUCE}

test drifts-9 {the corners of an included file count, in any order of the log} {
    reduce::drifts [file join $cases drifts_three_sim.txt] temperature [file join $cases drifts_include.toml]
} {{ff 698.4 pass} {tt 485.8 pass} {ss 400.2 pass}}

test corners-1 {corners are read in order, an included file's first, a comment after a name ignored} {
    list [reduce::corners $tt_ss] [reduce::corners [file join $cases drifts_include.toml]]
} {{tt ss} {tt ss ff}}

test corners-2 {a configuration without corners, with a corner twice or unnamed, or missing, fails} {
    list [fails {reduce::corners [file join $cases drifts_no_corner.toml]} {*drifts_no_corner.toml names no corner}] \
        [fails {reduce::corners [file join $cases drifts_corner_twice.toml]} {*drifts_corner_twice.toml names the corner tt twice}] \
        [fails {reduce::corners [file join $cases drifts_unnamed.toml]} {*drifts_unnamed.toml has a corner without a name}] \
        [fails {reduce::corners [file join $cases no_such.toml]} {*no_such.toml does not exist}]
} {{1 1 REDUCE} {1 1 REDUCE} {1 1 REDUCE} {1 1 REDUCE}}

# the tool

test tool-1 {the temperature mode prints only name = number lines} {
    lassign [run temperature [file join $cases temperature_run.txt]] status output error
    list $status [llength [regexp -all -line -inline {^\w+ = [-0-9.e+]+$} $output]] \
        [llength [split $output \n]] $error
} {0 5 5 {}}

test tool-2 {a failure goes to stderr with exit status 1 and nothing on stdout} {
    lassign [run temperature [file join $cases temperature_missing_run.txt]] status output error
    list $status $output [string match {reduce: *has no idd_ua_50} $error]
} {1 {} 1}

test tool-3 {the judge prints pass, or fails with its reason} {
    list [run judge drift 1000] [run judge drift 1001]
} {{0 pass {}} {1 {} {reduce: drift 1001 is above the limit of 1000}}}

test tool-4 {the yield mode takes a limits file} {
    run yield [file join $cases yield_run.txt] -limits [file join $cases no_duty.toml]
} {0 {samples = 4
yield_pct = 75
mean_mhz = 4.075
sigma_pct = 4.190981908} {}}

test tool-6 {the drifts mode prints every corner and fails when one is past the row} {
    list [run drifts [file join $cases drifts_met_sim.txt] temperature $tt_sf] \
        [run drifts [file join $cases drifts_sim.txt] temperature $tt_ss]
} {{0 {drift at tt: 485.8 ppm/C, pass
drift at sf: 769.6 ppm/C, pass} {}} {1 {drift at tt: 1000 ppm/C, pass
drift at ss: 1001 ppm/C, drift 1001 is above the limit of 1000} {reduce: 1 of 2 drifts are past the drift row}}}

test tool-7 {the drifts mode without its configuration fails with the usage line} {
    lassign [run drifts [file join $cases drifts_met_sim.txt] temperature] status output error
    list $status $output [string match {reduce: usage: *drifts SIM_LOG BENCH CONFIG*} $error]
} {1 {} 1}

test tool-5 {an unknown mode or a limits file in a mode that reads none fails} {
    list [lrange [run frequency [file join $cases supply_run.txt]] 0 1] \
        [run supply [file join $cases supply_run.txt] -limits [file join $cases no_duty.toml]]
} {{1 {}} {1 {} {reduce: -limits applies to yield, judge and drifts only}}}

file delete -force $work
cleanupTests
