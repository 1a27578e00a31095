proc arlo::mimcap_netlist {p} {
    error "arlo: the mimcap generator is not built yet"
}
