# test input of tests/drift_rtc.test: a configuration that takes the built netlists
kind = "analog"
kit = "sky130"
[library]
cells = ["clock4m"]
layout = ""
schematic = "build/netlist/{cell}.spice"
