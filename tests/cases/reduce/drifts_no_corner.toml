# test input of tests/reduce.test: a configuration without corners
kind = "analog"
kit = "sky130"

[library]
cells = ["clock4m"]
