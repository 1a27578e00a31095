proc arlo::pair_defaults {params} {
    error "arlo: the pair generator is not built yet"
}
