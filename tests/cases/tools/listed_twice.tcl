set cells {
    {device {device nfet_01v8_lvt w 1 l 0.5} block}
    {device {l 0.5 w 1 device nfet_01v8_lvt fingers 1} gallery}
}
