proc arlo::mimcap_defaults {params} {
    error "arlo: the mimcap generator is not built yet"
}
