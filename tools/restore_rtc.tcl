# tclsh tools/restore_rtc.tcl ?-card combined|libsref? ?-models FILE? ?-libsref FILE? IN OUT
# rewrites every res_xhigh_po instance of a netlist as its two heads and its body, each a plain
# resistor, so that the body keeps the temperature coefficients that ngspice drops from the
# kit's model
#
# The values are the formulas of the combined library, which the decks load, so they follow
# its resistor corner, and the coefficients come from the chosen card. Every v() in the
# body's formula is set to 0, so the body keeps its value at zero volts across it and the
# voltage coefficients of the body and of the substrate are left out. The mismatch factors
# and the kit's poly-to-substrate capacitors are left out too.

namespace eval rtc {
    variable device sky130_fd_pr__res_xhigh_po
    variable bins {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73}
    variable output ""
}

proc rtc::fail {message} {
    variable output
    if {$output ne "" && [file exists $output]} {
        file delete $output
    }
    puts stderr "restore_rtc: $message"
    exit 1
}

# statements

# the statements of a SPICE text: {first last text} with line indices, continuation lines
# joined and whole-line comments skipped, as ngspice reads them
proc rtc::statements {lines {strip 0}} {
    set statements {}
    set current {}
    set index -1
    foreach line $lines {
        incr index
        if {$strip} {
            regsub {\s;.*$} $line {} line
            regsub {\s\$\s.*$} $line {} line
        }
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {[string index $line 0] eq "+" && [llength $current]} {
            lset current 1 $index
            lset current 2 "[lindex $current 2] [string range $line 1 end]"
            continue
        }
        if {[llength $current]} {
            lappend statements $current
        }
        set current [list $index $index $line]
    }
    if {[llength $current]} {
        lappend statements $current
    }
    return $statements
}

# tokens of a kit statement: an expression in braces, quotes or parentheses is one token
# and '=' stands alone
proc rtc::tokens {text} {
    set tokens {}
    set token ""
    set depth 0
    set quoted 0
    foreach char [split $text ""] {
        if {$char eq "'" } {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && ($char eq "\{" || $char eq "(")} {
            incr depth
        } elseif {!$quoted && ($char eq "\}" || $char eq ")")} {
            incr depth -1
            if {$depth < 0} {
                error "unbalanced '$char'"
            }
        }
        if {$depth == 0 && !$quoted && [string is space $char]} {
            if {$token ne ""} {
                lappend tokens $token
                set token ""
            }
        } elseif {$depth == 0 && !$quoted && $char eq "="} {
            if {$token ne ""} {
                lappend tokens $token
            }
            lappend tokens =
            set token ""
        } else {
            append token $char
        }
    }
    if {$depth != 0 || $quoted} {
        error "unbalanced brackets"
    }
    if {$token ne ""} {
        lappend tokens $token
    }
    return $tokens
}

# positional tokens and a dict of name = value pairs
proc rtc::fields {tokens} {
    set positional {}
    set params [dict create]
    set count [llength $tokens]
    for {set t 0} {$t < $count} {incr t} {
        set token [lindex $tokens $t]
        if {[lindex $tokens $t+1] eq "="} {
            set value [lindex $tokens $t+2]
            if {$t + 2 >= $count || $value eq "="} {
                error "'$token' has no value"
            }
            if {[dict exists $params $token]} {
                error "'$token' is given twice"
            }
            dict set params $token $value
            incr t 2
        } elseif {$token eq "="} {
            error "'=' without a name"
        } elseif {[dict size $params]} {
            error "'$token' follows the parameters"
        } else {
            lappend positional $token
        }
    }
    return [list $positional $params]
}

# expressions

# a plain decimal number, which Tcl's own test would widen to hex, inf and nan
proc rtc::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# the text of a kit value: a number, or an expression in braces or quotes
proc rtc::expression {value} {
    if {[number $value]} {
        return $value
    }
    if {[regexp {^\{(.*)\}$} $value -> body] || [regexp {^'(.*)'$} $value -> body]} {
        if {[regexp {[{}']} $body] || [string trim $body] eq ""} {
            error "garbled expression '$value'"
        }
        return [string trim $body]
    }
    error "'$value' is neither a number nor an expression"
}

# words of an expression: names and numbers, so that a number's exponent is not a name
proc rtc::words {text} {
    return [regexp -all -inline -indices {[a-z_][a-z0-9_]*|(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?} $text]
}

# names that a formula leaves to the deck: each must be one of the kit's sw_ corner
# parameters, so a formula whose parameter is missing from the kit file fails here
proc rtc::check_free {text what path} {
    set text [string map {@w 1 @l 1} $text]
    foreach range [words $text] {
        set word [string range $text {*}$range]
        if {![regexp {^[a-z_]} $word] || [string match sw_* $word]} continue
        if {[regexp {^\s*\(} [string range $text [lindex $range 1]+1 end]]} continue
        error "$path: $what uses '$word', which the kit file does not define"
    }
}

proc rtc::names {text} {
    set names {}
    foreach range [words $text] {
        set word [string range $text {*}$range]
        if {[regexp {^[a-z_]} $word]} {
            lappend names $word
        }
    }
    return $names
}

# drops every factor *(1 + ...) whose text names one of the given names; each such factor
# is a mismatch draw that is 1 at its mean
proc rtc::drop_factors {text names} {
    set start 0
    while {[regexp -indices -start $start {\*\s*\(} $text match]} {
        set open [lindex $match 1]
        set depth 0
        set close -1
        for {set c $open} {$c < [string length $text]} {incr c} {
            switch -- [string index $text $c] {
                ( { incr depth }
                ) {
                    incr depth -1
                    if {$depth == 0} {
                        set close $c
                        break
                    }
                }
            }
        }
        if {$close < 0} {
            error "unbalanced '(' in '$text'"
        }
        set inside [string range $text $open+1 $close-1]
        set named 0
        foreach name [names $inside] {
            if {$name in $names} {
                set named 1
            }
        }
        if {$named && [regexp {^\s*1(\.0*)?\s*\+} $inside]} {
            set text [string replace $text [lindex $match 0] $close]
        } else {
            set start [expr {[lindex $match 0] + 1}]
        }
    }
    return $text
}

# the kit's subcircuit

# reads the subcircuit from a kit file into a dict: ports, header (its parameters),
# params (its .param lines, mismatch factors dropped), elements (name {nodes model params})
# and models (name params)
proc rtc::read_card {path} {
    variable device
    if {[catch {open $path} channel]} {
        error "cannot read kit file $path"
    }
    set lines [split [string tolower [read $channel]] \n]
    close $channel

    set inside 0
    set found 0
    set card [dict create ports {} header {} params {} elements {} models {}]
    foreach statement [statements $lines 1] {
        set text [string trim [lindex $statement 2]]
        if {[catch {tokens $text} tokens]} {
            error "$path line [expr {[lindex $statement 0] + 1}]: $tokens"
        }
        set keyword [lindex $tokens 0]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $tokens 1] eq $device} {
                set inside 1
                set found 1
                if {[catch {fields [lrange $tokens 2 end]} fields]} {
                    error "$path: subcircuit header: $fields"
                }
                dict set card ports [lindex $fields 0]
                dict set card header [lindex $fields 1]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            break
        }
        if {[catch {fields [lrange $tokens 1 end]} fields]} {
            error "$path: $keyword: $fields"
        }
        lassign $fields positional params
        switch -glob -- $keyword {
            .param {
                if {[llength $positional]} {
                    error "$path: .param: '[lindex $positional 0]' has no value"
                }
                dict for {name value} $params {
                    if {[catch {expression $value} formula]} {
                        error "$path: .param $name: $formula"
                    }
                    dict set card params $name $formula
                }
            }
            .model {
                lassign $positional name type
                if {[llength $positional] != 2 || $type ne "r"} {
                    error "$path: garbled model line '$text'"
                }
                dict set card models $name $params
            }
            r* {
                set model [lindex $positional 2]
                if {[llength $positional] ni {2 3}} {
                    error "$path: garbled resistor line '$text'"
                }
                if {![catch {expression $model}]} {
                    dict set params r $model
                    set model ""
                }
                dict set card elements $keyword [list [lrange $positional 0 1] $model $params]
            }
        }
    }
    if {!$found} {
        error "$path has no subcircuit $device"
    }
    if {$inside} {
        error "$path: subcircuit $device has no .ends"
    }
    if {[llength [dict get $card ports]] != 3} {
        error "$path: subcircuit $device does not have the three ports r0 r1 sub"
    }

    # mismatch factors
    set random {mc_mm_switch agauss gauss aunif unif}
    set changed 1
    while {$changed} {
        set changed 0
        dict for {name text} [dict get $card params] {
            if {$name in $random} continue
            foreach used [names $text] {
                if {$used in $random} {
                    lappend random $name
                    set changed 1
                    break
                }
            }
        }
    }
    dict for {name text} [dict get $card params] {
        dict set card params $name [drop_factors $text $random]
    }
    return $card
}

# the heads and the body: the chain of three resistors from the first port to the second
proc rtc::chain {card path} {
    variable device
    lassign [dict get $card ports] from to
    set left [dict get $card elements]
    set chain {}
    set at $from
    while {$at ne $to} {
        set next {}
        dict for {name element} $left {
            if {$at in [lindex $element 0]} {
                lappend next $name
            }
        }
        if {[llength $next] != 1 || [llength $chain] == 3} {
            error "$path: cannot find the two heads and the body of $device"
        }
        set name [lindex $next 0]
        set nodes [lindex [dict get $left $name] 0]
        set at [lindex $nodes [expr {[lindex $nodes 0] eq $at}]]
        lappend chain $name
        dict unset left $name
    }
    if {[llength $chain] != 3} {
        error "$path: cannot find the two heads and the body of $device"
    }
    return $chain
}

# tc1, tc2 and tnom of an element: its own values, else those of its model, else those of
# the kit's model of its role (resbody or reshead)
proc rtc::coefficients {card element role path} {
    variable device
    lassign [dict get $card elements $element] nodes model params
    set models [dict get $card models]
    set result {}
    foreach key {tc1 tc2 tnom} {
        set value {}
        if {[dict exists $params $key]} {
            set value [dict get $params $key]
        } elseif {$model ne "" && [dict exists $models $model $key]} {
            set value [dict get $models $model $key]
        } elseif {[dict exists $models $role $key]} {
            set value [dict get $models $role $key]
        }
        if {$value eq ""} {
            error "$path: no $key for $element of $device"
        }
        if {[catch {expression $value} text]} {
            error "$path: $key of $element: $text"
        }
        dict set result $key $text
    }
    return $result
}

# an expression with the subcircuit's parameters written out: the instance's w, l and
# mult as numbers, the .param names as their formulas, and every v() as 0
proc rtc::expand {card text values path {depth 0}} {
    variable device
    if {$depth > 20} {
        error "$path: the parameters of $device refer to each other in a loop"
    }
    if {[regexp {(^|[^a-z0-9_])i\s*\(} $text]} {
        error "$path: a value of $device depends on a current"
    }
    regsub -all {(^|[^a-z0-9_])v\s*\([^()]*\)} $text {\10} text
    if {[regexp {(^|[^a-z0-9_])v\s*\(} $text]} {
        error "$path: cannot set a voltage of $device to 0 in '$text'"
    }
    set params [dict get $card params]
    set header [dict get $card header]
    set out ""
    set at 0
    foreach range [words $text] {
        lassign $range first last
        set name [string range $text $first $last]
        append out [string range $text $at $first-1]
        set at [expr {$last + 1}]
        if {![regexp {^[a-z_]} $name]} {
            append out $name
        } elseif {[dict exists $values $name]} {
            append out ([dict get $values $name])
        } elseif {[dict exists $params $name]} {
            append out ([expand $card [dict get $params $name] $values $path [expr {$depth + 1}]])
        } elseif {[dict exists $header $name]} {
            error "$path: no value for the parameter $name of $device"
        } else {
            append out $name
        }
    }
    append out [string range $text $at end]
    return $out
}

# the netlist

# an instance: {name r0 r1 sub w l m}, or an error naming what cannot be read
proc rtc::instance {text} {
    variable device
    variable bins
    regsub -all {\s*=\s*} [string trim $text] = text
    set words [regexp -all -inline {\S+} $text]
    set positional {}
    set params [dict create]
    foreach word $words {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            set key [string tolower $key]
            if {$key ni {w l mult m}} {
                error "unknown parameter '$key'"
            }
            if {[dict exists $params $key]} {
                error "'$key' is given twice"
            }
            if {![number $value] || $value <= 0} {
                error "'$key=$value' is not a positive number"
            }
            dict set params $key $value
        } elseif {[dict size $params]} {
            error "'$word' follows the parameters"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] != 5} {
        error "[llength $positional] names and nodes where an instance has five"
    }
    lassign $positional name r0 r1 sub model
    if {![string match -nocase x* $name]} {
        error "'$name' is not a subcircuit instance"
    }
    set model [string tolower $model]
    if {$model eq $device} {
        if {![dict exists $params w]} {
            error "no W"
        }
    } elseif {[regexp "^${device}_(.+)$" $model -> bin] && [dict exists $bins $bin]} {
        if {[dict exists $params w]} {
            error "W is given on the binned model $model"
        }
        dict set params w [dict get $bins $bin]
    } else {
        error "unknown model '$model'"
    }
    if {![dict exists $params l]} {
        error "no L"
    }
    set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    return [list $name $r0 $r1 $sub [dict get $params w] [dict get $params l] $m]
}

proc rtc::rewrite {text values coefficients chain} {
    set lines [split $text \n]
    set taken [dict create]
    foreach word [regexp -all -inline {[^\s=]+} [string tolower $text]] {
        dict set taken $word 1
    }

    # model lines
    set models {}
    foreach element $chain {
        set name rtc_$element
        if {[dict exists $taken $name]} {
            error "the netlist already uses the name $name"
        }
        set line ".model $name r"
        dict for {key value} [dict get $coefficients $element] {
            if {![number $value]} {
                set value "\{$value\}"
            }
            append line " $key=$value"
        }
        lappend models $line
    }

    # instances, and where each scope gets its model lines
    set replaced [dict create]
    set scopes {}
    set closing [dict create]
    set needs [dict create]
    set ends -1
    set count 0
    foreach statement [statements $lines] {
        lassign $statement first last body
        regexp {^\s*(\S*)} [string tolower $body] -> keyword
        if {$keyword eq ".subckt"} {
            lappend scopes $last
        } elseif {$keyword eq ".ends" && [llength $scopes]} {
            dict set closing [lindex $scopes end] $first
            set scopes [lrange $scopes 0 end-1]
        } elseif {$keyword eq ".end" && ![llength $scopes]} {
            set ends $first
        }
        if {![regexp -nocase {res_xhigh_po} $body]} continue
        if {[catch {instance $body} fields]} {
            error "line [expr {$first + 1}]: cannot read '[string trim $body]': $fields"
        }
        lassign $fields name r0 r1 sub w l m
        set nodes [list $r0 ${name}_t1 ${name}_t2 $r1]
        foreach node [lrange $nodes 1 2] {
            if {[dict exists $taken [string tolower $node]]} {
                error "line [expr {$first + 1}]: the node name $node is taken"
            }
        }
        set out {}
        for {set line $first} {$line <= $last} {incr line} {
            lappend out "*[lindex $lines $line]"
        }
        set at 0
        foreach element $chain {
            set value [dict get $values $element]
            set value [string map [list @w $w @l $l] $value]
            if {$m != 1} {
                set value "($value)/$m"
            }
            set resistor R${name}_$element
            if {[dict exists $taken [string tolower $resistor]]} {
                error "line [expr {$first + 1}]: the name $resistor is taken"
            }
            lappend out "$resistor [lindex $nodes $at] [lindex $nodes $at+1] rtc_$element r=\{$value\}"
            incr at
        }
        dict set replaced $first $out
        for {set line [expr {$first + 1}]} {$line <= $last} {incr line} {
            dict set replaced $line {}
        }
        dict set needs [expr {[llength $scopes] ? [lindex $scopes end] : "top"}] 1
        incr count
    }
    if {$count == 0} {
        error "no res_xhigh_po instance"
    }
    if {[llength $scopes]} {
        error "a .subckt has no .ends"
    }

    # model lines go before the .ends of each subcircuit with an instance, and before
    # the .end or at the end for instances outside subcircuits
    set before [dict create]
    dict for {scope flag} $needs {
        if {$scope eq "top"} {
            if {$ends >= 0} {
                dict set before $ends 1
                dict unset needs top
            }
        } else {
            dict set before [dict get $closing $scope] 1
        }
    }

    set result {}
    set index -1
    foreach line $lines {
        incr index
        if {[dict exists $before $index]} {
            lappend result {*}$models
        }
        if {[dict exists $replaced $index]} {
            if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
                lappend result $line
            } else {
                lappend result {*}[dict get $replaced $index]
            }
        } else {
            lappend result $line
        }
    }
    if {[dict exists $needs top]} {
        if {[lindex $result end] eq ""} {
            set result [linsert $result end-1 {*}$models]
        } else {
            lappend result {*}$models
        }
    }
    return [list [join $result \n] $count]
}

# command line

set card combined
set paths [dict create]
if {[info exists env(PDK_ROOT)]} {
    dict set paths combined [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_resistors.spice]
    dict set paths libsref [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__res_xhigh_po.model.spice]
}
set usage "usage: tclsh tools/restore_rtc.tcl ?-card combined|libsref? ?-models FILE? ?-libsref FILE? IN OUT"
while {[string match -* [lindex $argv 0]]} {
    if {[llength $argv] < 2} {
        rtc::fail $usage
    }
    set value [lindex $argv 1]
    switch -- [lindex $argv 0] {
        -card { set card $value }
        -models { dict set paths combined $value }
        -libsref { dict set paths libsref $value }
        default { rtc::fail $usage }
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 2} {
    rtc::fail $usage
}
lassign $argv input output
if {[file normalize $input] eq [file normalize $output]} {
    rtc::fail "IN and OUT are the same file"
}
set rtc::output $output
if {$card ni {combined libsref}} {
    rtc::fail "unknown card '$card': combined or libsref"
}
foreach key [list combined $card] option [list -models -$card] {
    if {![dict exists $paths $key]} {
        rtc::fail "PDK_ROOT is not set and no $option file is given"
    }
}

if {[catch {
    set models [dict get $paths combined]
    set formulas [rtc::read_card $models]
    set chain [rtc::chain $formulas $models]
    set source [dict get $paths $card]
    set kit [expr {$card eq "combined" ? $formulas : [rtc::read_card $source]}]
    set kit_chain [rtc::chain $kit $source]

    # values, with @w and @l standing for the instance's width and length
    set values [dict create]
    foreach element $chain {
        lassign [dict get $formulas elements $element] nodes model params
        if {![dict exists $params r]} {
            error "$models: $element of $rtc::device has no value r"
        }
        if {[catch {rtc::expression [dict get $params r]} text]} {
            error "$models: value of $element: $text"
        }
        set text [rtc::expand $formulas $text {w @w l @l mult 1} $models]
        foreach name [rtc::names $text] {
            if {$name in {mc_mm_switch agauss gauss aunif unif}} {
                error "$models: cannot leave out the mismatch term of $element"
            }
        }
        rtc::check_free $text "the value of $element" $models
        dict set values $element $text
    }

    # coefficients, matched to the value chain by position: head, body, head
    set coefficients [dict create]
    foreach element $chain own $kit_chain role {reshead resbody reshead} {
        set found [rtc::coefficients $kit $own $role $source]
        dict for {key text} $found {
            set text [rtc::expand $kit $text {w @w l @l mult 1} $source]
            if {[string match *@* $text]} {
                error "$source: $key of $own depends on the instance"
            }
            rtc::check_free $text "$key of $own" $source
            dict set found $key $text
        }
        dict set coefficients $element $found
    }

    if {[catch {open $input} channel]} {
        error "cannot read $input"
    }
    set text [read $channel]
    close $channel
    if {[catch {rtc::rewrite $text $values $coefficients $chain} rewritten]} {
        error "$input: $rewritten"
    }
    lassign $rewritten result count
    set temporary $output.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $result
    close $channel
    file rename -force $temporary $output
} message]} {
    if {[info exists temporary]} {
        file delete $temporary
    }
    rtc::fail $message
}
puts "restore_rtc: $count res_xhigh_po [expr {$count == 1 ? "instance" : "instances"}] of $input written to\
    $output with the $card coefficients"
