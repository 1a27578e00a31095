proc arlo::resistor_netlist {p} {
    error "arlo: the resistor generator is not built yet"
}
