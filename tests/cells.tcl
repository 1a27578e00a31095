# helpers of the generator tests, which run inside Magic with arlo loaded and
# arlo::builddir set to the test's own folder

proc written {} {
    return [glob -nocomplain -directory [file join $arlo::builddir mag] *.mag]
}

proc clean {} {
    file delete -force [file join $arlo::builddir mag]
}

# a refusal must name the parameter and leave no cell behind
proc refused {generator params} {
    clean
    set code [catch {arlo::$generator $params} message options]
    if {!$code} {
        return "accepted $message"
    }
    set key [lindex [dict get $options -errorcode] 3]
    if {![regexp "parameter '\[^'\]+'" $message]} {
        return "unnamed: $message"
    }
    if {[llength [written]]} {
        return "refused $key but wrote [written]"
    }
    return "refused $key"
}

proc accepted {generator params} {
    clean
    set name [arlo::$generator $params]
    if {[written] ne [list [file join $arlo::builddir mag $name.mag]]} {
        return "wrote [written]"
    }
    return accepted
}
