# test input of tests/drift_rtc.test: a configuration of the corners tt and ss that takes the
# built netlists
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27

[library]
cells = ["rc"]
layout = ""
schematic = "build/netlist/{cell}.spice"
