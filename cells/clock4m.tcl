# cells of clock4m: generator, parameters, and use (every cell here is used by the block,
# so its views are committed in xschem/)

set cells {
    {mirror {device nfet_01v8_lvt w 4 l 4 ratio {1 8 1 1 8 2} units 2 sources {VSS RS VSS VSS VSS VSS}} block}
    {mirror {device pfet_01v8_lvt w 4 l 4 ratio {1 1 1 1} units 2 sources {VDD VDD VDD VDD} driven 1} block}
    {mirror {device pfet_01v8_lvt w 4 l 8 ratio {4 5} units 8 sources {VDD VDD}} block}
    {device {device pfet_01v8_lvt w 4 l 1 fingers 2} block}
    {device {device nfet_01v8_lvt w 4 l 1 fingers 4} block}
    {device {device nfet_01v8_lvt w 8 l 1 fingers 8} block}
    {device {device pfet_01v8_lvt w 0.42 l 8} block}
    {device {device nfet_01v8_lvt w 0.42 l 8} block}
    {device {device nfet_01v8_lvt w 0.5 l 8} block}
    {device {device pfet_01v8_lvt w 4 l 8 fingers 2} block}
    {device {device pfet_01v8_lvt w 0.42 l 4} block}
    {device {device nfet_01v8_lvt w 1.68 l 4} block}
    {device {device pfet_01v8_lvt w 1.68 l 4 fingers 2} block}
    {triode {device nfet_01v8_lvt w 1 l 8} block}
    {triode {device nfet_01v8_lvt w 0.42 l 7} block}
    {triode {device pfet_01v8_lvt w 0.42 l 8 parallel 2} block}
    {resistor {w 1.41 length 20} block}
    {triode {device pfet_01v8_lvt w 0.42 l 20 series 3} block}
    {device {device nfet_01v8_lvt w 0.42 l 1} block}
    {device {device pfet_01v8_lvt w 2 l 1 bulk VR} block}
    {device {device nfet_01v8_lvt w 1 l 1} block}
    {mimcap {w 6.65} block}
    {mimcap {w 5.95} block}
    {mimcap {w 7 columns 4 rows 5} block}
    {device {device nfet_01v8_lvt w 4 l 0.35} block}
    {device {device pfet_01v8_lvt w 0.84 l 0.5} block}
    {device {device nfet_01v8_lvt w 0.42 l 0.5} block}
    {device {device pfet_01v8_lvt w 0.84 l 0.35} block}
    {device {device nfet_01v8_lvt w 0.42 l 0.35} block}
    {device {device pfet_01v8_lvt w 2 l 0.35} block}
    {device {device nfet_01v8_lvt w 1 l 0.35} block}
}
