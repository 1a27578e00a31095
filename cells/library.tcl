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
    {pair {device nfet_01v8_lvt w 2 l 1 units 2} gallery}
    {pair {device nfet_01v8_lvt w 4 l 2 units 4 sources split} gallery}
    {pair {device pfet_01v8_lvt w 2 l 1 units 2} gallery}
    {pair {device pfet_01v8_lvt w 1 l 0.5 units 3 pattern abab} gallery}
    {resistor {w 1.41 length 20} block}
    {resistor {w 0.35 length 10 segments 4} gallery}
    {resistor {w 0.69 length 4 segments 3} gallery}
    {resistor {w 2.85 length 8 segments 2} gallery}
    {resistor {w 5.73 length 12} gallery}
    {mimcap {w 7} gallery}
    {mimcap {w 7 columns 4 rows 5} gallery}
    {mimcap {w 4 columns 3 rows 3 dummies 1} gallery}
    {mimcap {w 2 columns 2} gallery}
    {triode {device nfet_01v8_lvt w 1 l 8} block}
    {triode {device nfet_01v8_lvt w 0.42 l 8 series 4} gallery}
    {triode {device nfet_01v8_lvt w 0.42 l 8 parallel 4} gallery}
    {triode {device pfet_01v8_lvt w 1 l 4 series 2 parallel 2 dummies 1} gallery}
}
