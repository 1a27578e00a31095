set cells {
    {mirror {device nfet_01v8_lvt w 2 l 1 ratio {1 1} units 2} gallery}
}
