# library gallery: generator, parameters, and whether blocks use the cell (its views are committed)

set cells {
    {device {device nfet_01v8_lvt w 1 l 0.5} block}
    {device {device nfet_01v8_lvt w 2 l 1 fingers 4 dummies 1} gallery}
    {device {device pfet_01v8_lvt w 2 l 0.5 bulk VR} block}
    {device {device pfet_01v8_lvt w 2 l 1 fingers 4 dummies 1} gallery}
    {guard {kind p box {0 0 6 4} cap 1} gallery}
    {guard {kind n box {0 0 6 4} cap 1} gallery}
    {mirror {device nfet_01v8_lvt w 2 l 4 ratio {1 4} units 2 sources {S1 S2}} block}
    {mirror {device nfet_01v8_lvt w 2 l 1 ratio {1 1} units 2} gallery}
    {mirror {device pfet_01v8_lvt w 2 l 4 ratio {1 1} units 2 sources {VDD VDD}} block}
    {mirror {device pfet_01v8_lvt w 2 l 4 ratio {1 1 2} units 2 sources {VDD VDD VDD}} block}
    {mirror {device nfet_01v8_lvt w 1 l 1 ratio {1 1 1 1 1 1 1} units 2} gallery}
}
