# tclsh tools/reduce.tcl temperature|supply|startup|yield FILE ?-limits PATH? | judge ROW VALUE ?-limits PATH?
#     | drifts SIM_LOG BENCH CONFIG ?-limits PATH?

namespace eval reduce {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable temperatures {m25 0 27 50 75 100}
    variable supplies {v108 v120 v132}
    variable span 125.0
    variable swing 0.24
    variable steady_window_ns 1000.0

    # make mc200's own bar, in per cent of samples in band at tt, 27 C
    variable least_yield_pct 99.0

    # drift, supply sensitivity and sigma of a stopped ring
    variable stopped 1e6
}

source [file join $reduce::root blocks clock4m sizing.tcl]

proc reduce::fail {message} {
    return -code error -errorcode REDUCE $message
}

proc reduce::decimal {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || abs(double($value)) == Inf} {
        fail "$what is '$value', not a number"
    }
    return [expr {double($value)}]
}

# frequencies, duties and currents
proc reduce::number {value what} {
    set value [decimal $value $what]
    if {$value < 0} {
        fail "$what is $value, below 0"
    }
    return $value
}

proc reduce::read_lines {path} {
    if {![file exists $path]} {
        fail "$path does not exist"
    }
    if {![file isfile $path] || [catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# the values of the names printed as 'name = number' among lines (of an ngspice log or a
# tool's output) that come from where; every other line is chatter. After the number only the
# window of a meas line may follow ('from= ... to= ...'). A name printed again must repeat its
# value, and a name not printed is an error
proc reduce::printed {lines names where} {
    set values {}
    foreach line $lines {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name text] || $name ni $names} continue
        if {[regexp {^(\S+)\s+(\w+=.*)$} $text -> first window]} {
            set text $first
        }
        set value [number $text "$where: $name"]
        if {[dict exists $values $name] && [dict get $values $name] != $value} {
            fail "$where: $name is printed twice, as [dict get $values $name] and $value"
        }
        dict set values $name $value
    }
    set missing {}
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        fail "$where has no [join $missing {, }]"
    }
    return $values
}

proc reduce::read_log {path names} {
    printed [read_lines $path] $names $path
}

proc reduce::figure {value} {
    format %.10g $value
}

proc reduce::temperature {path} {
    variable temperatures
    variable span
    variable stopped
    set names {}
    foreach kind {freq_mhz duty_pct idd_ua} {
        foreach temperature $temperatures {
            lappend names ${kind}_$temperature
        }
    }
    set values [read_log $path $names]
    set frequencies [lmap temperature $temperatures {dict get $values freq_mhz_$temperature}]
    set f27 [dict get $values freq_mhz_27]
    set sorted [lsort -real $frequencies]

    # drift
    if {[lindex $sorted 0] == 0} {
        set drift $stopped
        set slope $stopped
    } else {
        set drift [expr {([lindex $sorted end] - [lindex $sorted 0]) / ($f27 * $span) * 1e6}]
        set slope [expr {([dict get $values freq_mhz_100] - [dict get $values freq_mhz_m25]) / ($f27 * $span) * 1e6}]
    }

    # duty farthest from 50, the lower one on a tie
    set worst ""
    foreach temperature $temperatures {
        set duty [dict get $values duty_pct_$temperature]
        if {$worst eq ""} {
            set worst $duty
            continue
        }
        set margin [expr {abs($duty - 50.0) - abs($worst - 50.0)}]
        if {$margin > 1e-9 || (abs($margin) <= 1e-9 && $duty < $worst)} {
            set worst $duty
        }
    }

    set current [lindex [lsort -real [lmap temperature $temperatures {dict get $values idd_ua_$temperature}]] end]
    return [list freq_mhz [figure $f27] drift_ppm [figure $drift] drift_slope_ppm [figure $slope] \
        duty_worst_pct [figure $worst] idd_max_ua [figure $current]]
}

proc reduce::supply {path} {
    variable supplies
    variable swing
    variable stopped
    set values [read_log $path [lmap supply $supplies {string cat freq_mhz_ $supply}]]
    set sorted [lsort -real [dict values $values]]
    if {[lindex $sorted 0] == 0} {
        set sensitivity $stopped
    } else {
        set sensitivity [expr {([lindex $sorted end] - [lindex $sorted 0]) / ([dict get $values freq_mhz_v120] * $swing) * 100.0}]
    }
    return [list sensitivity_pct_per_v [figure $sensitivity]]
}

proc reduce::ratio {value reference} {
    expr {$reference == 0 ? 0.0 : $value / $reference}
}

# within 3 % taken from both runs, so the result does not depend on which run is the reference
proc reduce::near {value reference} {
    expr {$value > 0 && $reference > 0 && abs($value / $reference - 1.0) < 0.03 && abs($reference / $value - 1.0) < 0.03}
}

# the steady run's frequency counts only if its output started before its window at 1 us
proc reduce::startup {path} {
    variable steady_window_ns
    set values [read_log $path {freq_mhz_ramp duty_pct_ramp icore_ua_ramp freq_mhz_steady icore_ua_steady
        icore_nominal_ua start_ns_steady}]
    dict with values {}
    set settled [expr {$freq_mhz_steady > 0 && [near $freq_mhz_ramp $freq_mhz_steady] \
        && $duty_pct_ramp >= 45.0 && $duty_pct_ramp <= 55.0 \
        && [near $icore_ua_ramp $icore_ua_steady] && $icore_ua_ramp > $icore_nominal_ua / 2.0 \
        && $start_ns_steady > 0 && $start_ns_steady < $steady_window_ns}]
    return [list settled $settled freq_ratio [figure [ratio $freq_mhz_ramp $freq_mhz_steady]] \
        icore_ratio [figure [ratio $icore_ua_ramp $icore_ua_steady]]]
}

proc reduce::limits_path {} {
    variable root
    file join $root signoff clock4m.limits.toml
}

# the bounds of the wanted rows from sizing.tcl's reader of the limits file, its errors as ours
proc reduce::bounds {path wanted} {
    if {[catch {sizing::load_limits $path $wanted} limits]} {
        fail $limits
    }
    return $limits
}

proc reduce::yield {path {limits ""}} {
    variable stopped
    if {$limits eq ""} {
        set limits [limits_path]
    }
    set band [dict get [bounds $limits {frequency {min max}}] frequency]
    set samples {}
    set index 0
    foreach line [read_lines $path] {
        incr index
        if {[regexp {^\s*freq_mhz\s*=\s*(.*?)\s*$} $line -> text]} {
            lappend samples [number $text "$path line $index: freq_mhz"]
        }
    }
    set count [llength $samples]
    if {$count < 2} {
        fail "$path has $count freq_mhz samples, fewer than 2"
    }

    set inside 0
    set sum 0.0
    foreach f $samples {
        if {$f >= [dict get $band min] && $f <= [dict get $band max]} {
            incr inside
        }
        set sum [expr {$sum + $f}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach f $samples {
        set squares [expr {$squares + ($f - $mean) ** 2}]
    }
    set sigma [expr {$mean == 0 ? $stopped : sqrt($squares / ($count - 1)) / $mean * 100.0}]
    return [list samples $count yield_pct [figure [expr {100.0 * $inside / $count}]] \
        mean_mhz [figure $mean] sigma_pct [figure $sigma]]
}

proc reduce::judge {row value {limits ""}} {
    variable least_yield_pct
    if {$limits eq ""} {
        set limits [limits_path]
    }
    set keys {frequency {min max} duty {min max} drift {max} supply {max} current {max}}
    if {$row eq "yield"} {
        set bounds [list min $least_yield_pct]
    } elseif {[dict exists $keys $row]} {
        set bounds [dict get [bounds $limits [list $row [dict get $keys $row]]] $row]
    } else {
        fail "no row '$row' to judge, only frequency, drift, supply, current, duty and yield"
    }
    decimal $value "$row value"
    if {[dict exists $bounds min] && $value < [dict get $bounds min]} {
        fail "$row $value is below the limit of [dict get $bounds min]"
    }
    if {[dict exists $bounds max] && $value > [dict get $bounds max]} {
        fail "$row $value is above the limit of [dict get $bounds max]"
    }
    return pass
}

# the corner names of a signoff configuration, in order, with those of the files it includes
# (paths from the project's root, as signoff reads them); a configuration that cannot be read,
# that names no corner, or that names a corner twice is an error
proc reduce::corners {config} {
    variable root
    set names {}
    set table ""
    set index 0
    foreach line [read_lines $config] {
        incr index
        set line [string trim [regsub {#.*$} $line {}]]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} {
            if {$table eq "corner"} {
                lappend names ""
            }
            continue
        }
        if {$table eq "" && [regexp {^include\s*=\s*"([^"]+)"$} $line -> included]} {
            lappend names {*}[corners [file join $root $included]]
        } elseif {$table eq "corner" && [regexp {^name\s*=\s*"([^"]+)"$} $line -> name]} {
            lset names end $name
        }
    }
    if {![llength $names]} {
        fail "$config names no corner"
    }
    if {"" in $names} {
        fail "$config has a corner without a name"
    }
    foreach name $names {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            fail "$config names the corner $name twice"
        }
    }
    return $names
}

# the drift_ppm that signoff sim printed for a bench of a configuration, in lines
# 'BENCH CORNER: name=value, ...', each judged against the drift row; returns
# {corner value verdict} for each corner, where verdict is pass or the judge's reason (a value
# past the row or not a number). Every corner of the configuration must print once: a log
# without such lines, a corner that printed nothing or twice, a corner that the configuration
# does not name, or a line without drift_ppm is an error
proc reduce::drifts {path bench config {limits ""}} {
    if {$limits eq ""} {
        set limits [limits_path]
    }
    # a limits file without its drift row fails here, before any corner is judged
    bounds $limits {drift {max}}
    set expected [corners $config]
    set results {}
    set seen {}
    set index 0
    foreach line [read_lines $path] {
        incr index
        if {![regexp {^(\S+) (\S+): (.*)$} $line -> name corner figures] || $name ne $bench} continue
        if {$corner ni $expected} {
            fail "$path line $index: $bench at $corner, a corner that $config does not name"
        }
        if {$corner in $seen} {
            fail "$path line $index: $bench at $corner is printed twice"
        }
        lappend seen $corner
        if {![regexp {(?:^|, )drift_ppm=([^,]*)} $figures -> value]} {
            fail "$path line $index: $bench at $corner prints no drift_ppm"
        }
        catch {judge drift $value $limits} verdict
        lappend results [list $corner $value $verdict]
    }
    if {![llength $results]} {
        fail "$path has no figures of the $bench bench"
    }
    set missing {}
    foreach corner $expected {
        if {$corner ni $seen} {
            lappend missing $corner
        }
    }
    if {[llength $missing]} {
        fail "$path has no figures of the $bench bench at [join $missing {, }]"
    }
    return $results
}

proc reduce::main {arguments} {
    set usage "usage: tclsh tools/reduce.tcl temperature|supply|startup|yield FILE ?-limits PATH?\
        | judge ROW VALUE ?-limits PATH? | drifts SIM_LOG BENCH CONFIG ?-limits PATH?"
    set limits ""
    set words {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {$word eq "-limits"} {
            if {$index + 1 == [llength $arguments]} {
                fail $usage
            }
            set limits [lindex $arguments [incr index]]
        } else {
            lappend words $word
        }
    }
    set arguments [lassign $words mode]
    if {$limits ne "" && $mode ni {yield judge drifts}} {
        fail "-limits applies to yield, judge and drifts only"
    }
    switch -- $mode {
        temperature - supply - startup {
            if {[llength $arguments] != 1} {
                fail $usage
            }
            set figures [$mode [lindex $arguments 0]]
        }
        yield {
            if {[llength $arguments] != 1} {
                fail $usage
            }
            set figures [yield [lindex $arguments 0] $limits]
        }
        judge {
            if {[llength $arguments] != 2} {
                fail $usage
            }
            puts [judge {*}$arguments $limits]
            return
        }
        drifts {
            if {[llength $arguments] != 3} {
                fail $usage
            }
            set missed 0
            set results [drifts {*}$arguments $limits]
            foreach result $results {
                lassign $result corner value verdict
                puts "drift at $corner: $value ppm/C, $verdict"
                if {$verdict ne "pass"} {
                    incr missed
                }
            }
            if {$missed} {
                fail "$missed of [llength $results] drifts are past the drift row"
            }
            return
        }
        default {
            fail $usage
        }
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reduce::main $argv} message]} {
        puts stderr "reduce: $message"
        exit 1
    }
}
