# two different cells made to share one name: the checksum is replaced by a constant,
# and the two source lists join to the same readable text
proc ::arlo::checksum {text} {
    return 000000
}

set cells {
    {mirror {device nfet_01v8_lvt w 1 l 1 ratio {1 1} units 2 sources {AxB C}} block}
    {mirror {device nfet_01v8_lvt w 1 l 1 ratio {1 1} units 2 sources {A BxC}} block}
}
