# the resistor gallery, as the bench deck names its cells
set cells {
    {resistor {w 1.41 length 20} gallery}
    {resistor {w 0.35 length 10 segments 4} gallery}
    {resistor {w 0.69 length 4 segments 3} gallery}
    {resistor {w 2.85 length 8 segments 2} gallery}
    {resistor {w 5.73 length 12} gallery}
}
