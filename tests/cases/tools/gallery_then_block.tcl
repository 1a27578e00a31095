# one cell listed first for the gallery and then for a block
set cells {
    {device {device nfet_01v8_lvt w 1 l 0.5} gallery}
    {device {l 0.5 w 1 device nfet_01v8_lvt fingers 1} block}
    {device {device nfet_01v8_lvt w 2 l 0.5} gallery}
}
