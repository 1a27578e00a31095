# parameter checking and cell naming, shared by the generators and the view writer

namespace eval arlo {
    variable grid 5
    variable mos_models {nfet_01v8_lvt pfet_01v8_lvt}
    variable models {nfet_01v8_lvt pfet_01v8_lvt res_xhigh_po cap_mim_m3_1}
}

proc arlo::refuse {generator key message} {
    return -code error -errorcode [list ARLO PARAM $generator $key] \
        "arlo $generator: parameter '$key' $message"
}

# a length in um, as a decimal string, to integer nanometres on the 5 nm grid
proc arlo::nm {generator key value {signed 0}} {
    variable grid
    set pattern {^[0-9]+(\.[0-9]*)?$|^\.[0-9]+$}
    if {$signed} {
        set pattern {^-?([0-9]+(\.[0-9]*)?|\.[0-9]+)$}
    }
    if {![regexp $pattern $value]} {
        refuse $generator $key "is '$value', not a length in um"
    }
    set sign 1
    if {[string index $value 0] eq "-"} {
        set sign -1
        set value [string range $value 1 end]
    }
    lassign [split $value .] whole fraction
    if {$whole eq ""} {set whole 0}
    set fraction [string trimright $fraction 0]
    if {[string length $fraction] > 3} {
        refuse $generator $key "is $value um, off the $grid nm grid"
    }
    set fraction [string range "${fraction}000" 0 2]
    set result [expr {$sign * ([scan $whole %d] * 1000 + [scan $fraction %d])}]
    if {$result % $grid != 0} {
        refuse $generator $key "is $value um, off the $grid nm grid"
    }
    return $result
}

# integer nanometres to a um string for messages and netlists
proc arlo::um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} {set text 0}
    return $text
}

# um string for cell names: 0.35 becomes 0p35
proc arlo::tag {nm} {
    return [string map {. p - m} [um $nm]]
}

proc arlo::positive_int {generator key value} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
        refuse $generator $key "is '$value', not a whole number of at least 1"
    }
    return [scan $value %d]
}

proc arlo::count {generator key value} {
    if {![regexp {^[0-9]+$} $value]} {
        refuse $generator $key "is '$value', not a whole number"
    }
    return [scan $value %d]
}

proc arlo::net_name {generator key value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        refuse $generator $key "is '$value', not a net name"
    }
    return $value
}

# the two MOS models of the library; the other two allowed models belong to other generators
proc arlo::mos_model {generator key value} {
    variable models
    variable mos_models
    set bare [regsub {^sky130_fd_pr__} $value {}]
    if {$bare ni $models} {
        refuse $generator $key "is '$value', not one of the allowed devices ([join $models {, }])"
    }
    if {$bare ni $mos_models} {
        refuse $generator $key "is '$value', which is not a MOS device"
    }
    return $bare
}

# check a parameter dict against a spec of {key kind default}; a default of - means required
proc arlo::check_params {generator params spec} {
    if {[catch {llength $params} size] || $size % 2} {
        refuse $generator (dict) "list is not a dict of keys and values"
    }
    set known {}
    foreach entry $spec {
        lappend known [lindex $entry 0]
    }
    set given {}
    foreach {key value} $params {
        if {$key ni $known} {
            refuse $generator $key "is unknown (known: [join $known {, }])"
        }
        if {$key in $given} {
            refuse $generator $key "is given twice"
        }
        lappend given $key
    }
    set result {}
    foreach entry $spec {
        lassign $entry key kind default
        if {[dict exists $params $key]} {
            dict set result $key [param_value $generator $entry [dict get $params $key] 1]
        } elseif {$default eq "-"} {
            refuse $generator $key "is missing"
        } else {
            dict set result $key [param_value $generator $entry $default 0]
        }
    }
    return $result
}

# one value of a key in its normalised form; given is false for a default
proc arlo::param_value {generator entry value given} {
    lassign $entry key kind
    switch -- $kind {
        length {set value [nm $generator $key $value]}
        int {set value [positive_int $generator $key $value]}
        count {set value [count $generator $key $value]}
        model {set value [mos_model $generator $key $value]}
        net {
            if {$value ne "" || $given} {
                set value [net_name $generator $key $value]
            }
        }
        bool {
            if {![string is boolean -strict $value]} {
                refuse $generator $key "is '$value', not 0 or 1"
            }
            set value [expr {$value ? 1 : 0}]
        }
        ints {
            if {[catch {llength $value} size] || $size < 1} {
                refuse $generator $key "is '$value', not a list of whole numbers"
            }
            set list {}
            foreach item $value {
                lappend list [positive_int $generator $key $item]
            }
            set value $list
        }
        nets {
            if {$value eq "" && !$given} {
                return {}
            }
            if {[catch {llength $value} size] || $size < 1} {
                refuse $generator $key "is '$value', not a list of net names"
            }
            foreach item $value {
                net_name $generator $key $item
            }
        }
        box {
            if {[catch {llength $value} size] || $size != 4} {
                refuse $generator $key "is '$value', not four lengths in um"
            }
            set list {}
            foreach item $value {
                lappend list [nm $generator $key $item 1]
            }
            lassign $list x0 y0 x1 y1
            if {$x1 <= $x0 || $y1 <= $y0} {
                refuse $generator $key "is '$value', not a box of positive size"
            }
            set value $list
        }
        enum {
            set choices [lindex $entry 3]
            if {$value ni $choices} {
                refuse $generator $key "is '$value', not one of [join $choices {, }]"
            }
        }
        default {
            error "arlo: unknown parameter kind $kind"
        }
    }
    return $value
}

# the normalised default of each key that has one, for the cell name
proc arlo::spec_defaults {generator spec} {
    set defaults {}
    foreach entry $spec {
        lassign $entry key kind default
        if {$default ni {- {}}} {
            dict set defaults $key [param_value $generator $entry $default 0]
        }
    }
    return $defaults
}

# limits on MOS sizes: no model bin under 0.42 um wide, and none over 20 um long; 0.35 um is
# the library's own shortest L
proc arlo::check_mos_size {generator w l} {
    if {$l < 350} {
        refuse $generator l "is [um $l] um, under the library's minimum of 0.35 um"
    }
    # the lvt models are binned up to L = 20.2 um; a longer device has no model in ngspice
    if {$l > 20000} {
        refuse $generator l "is [um $l] um, over the 20 um that the lvt models cover"
    }
    if {$w < 420} {
        refuse $generator w "is [um $w] um, under the minimum finger width of 0.42 um (no model bin)"
    }
    if {$w > 100000} {
        refuse $generator w "is [um $w] um, over the model's maximum of 100 um"
    }
}

proc arlo::type_letter {model} {
    return [string index $model 0]
}

# the substrate is VSS, so an nfet body or p ring must be on VSS; an n-well may sit
# on VDD or on a local positive rail (such as VR), but never on another port of its cell
proc arlo::check_rail {generator key well net ports} {
    if {$well eq "p" && $net ne "VSS"} {
        refuse $generator $key "is '$net', but a p-type body or p-tap ring sits on the substrate, which is VSS"
    }
    if {$well eq "n" && $net eq "VSS"} {
        refuse $generator $key "is VSS, but an n-well must sit on VDD or a positive rail"
    }
    if {$well eq "n" && $net in $ports} {
        refuse $generator $key "is '$net', which is another port of the cell ([join $ports {, }])"
    }
}

proc arlo::check_bound {generator key value bound what} {
    if {$value > $bound} {
        refuse $generator $key "gives $value $what, over the library's bound of $bound"
    }
}

# cells

namespace eval arlo {
    variable generators {device guard mirror pair triode resistor mimcap}
}

# six hex digits of a CRC-32; the build tools catch a clash within one build
proc arlo::checksum {text} {
    return [format %06x [expr {[zlib crc32 $text] & 0xffffff}]]
}

# the cell name and normalised dict of a parameter dict; the name is a readable part and
# the checksum of the normalised dict without the keys at their defaults, so that two names
# are equal only for equal cells
proc arlo::identify {generator params} {
    variable generators
    if {$generator ni $generators} {
        error "arlo: unknown generator '$generator' (known: [join $generators {, }])"
    }
    set normal [${generator}_defaults $params]

    # a key at its default is left out of the checksum, so that a key added to a generator
    # later does not rename the cells drawn before it
    set defaults [spec_defaults $generator [set ::arlo::${generator}_spec]]
    set text [list $generator]
    foreach key [lsort [dict keys $normal]] {
        set value [dict get $normal $key]
        if {[dict exists $defaults $key] && [dict get $defaults $key] eq $value} continue
        lappend text $key $value
    }
    # lower case, because ngspice in its HSPICE-compatible mode matches subcircuit names by case
    return [list [string tolower [${generator}_readable $normal]]_[checksum $text] $normal]
}
