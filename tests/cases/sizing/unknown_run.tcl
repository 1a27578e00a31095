# a device table whose figures name a run that it does not describe
run sweep {dc sweep of one device}
mos probe nfet 4 4 tt 27 saturation {vt0 0.45 gamma 0.36 is 1e-7 m 1.3 theta 0.03 rms 0.01 dibl 0.008}
