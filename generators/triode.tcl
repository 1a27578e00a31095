proc arlo::triode_defaults {params} {
    error "arlo: the triode generator is not built yet"
}
