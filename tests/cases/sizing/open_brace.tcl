# a device table cut off inside a brace
run sweep {dc sweep of one device}
mos sweep nfet 4 4 tt 27 saturation {vt0 0.45 gamma 0.36 is 1e-7
