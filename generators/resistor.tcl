proc arlo::resistor_defaults {params} {
    error "arlo: the resistor generator is not built yet"
}
