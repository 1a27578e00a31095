# a device table whose threshold is not a number
run sweep {dc sweep of one device}
card rs 2000.0
mos sweep nfet 4 4 tt 27 saturation {vt0 0.4x5 gamma 0.36 is 1e-7 m 1.3 theta 0.03 rms 0.01 dibl 0.008}
