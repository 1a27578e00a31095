proc arlo::pair_netlist {p} {
    error "arlo: the pair generator is not built yet"
}
