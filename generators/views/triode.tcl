proc arlo::triode_netlist {p} {
    error "arlo: the triode generator is not built yet"
}
