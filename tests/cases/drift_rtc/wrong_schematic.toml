# test input of tests/drift_rtc.test: a configuration whose schematics are not the built netlists
kind = "analog"
kit = "sky130"
[library]
cells = ["clock4m"]
layout = ""
schematic = "elsewhere/{cell}.spice"
