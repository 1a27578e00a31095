# test input of tests/reduce.test: a configuration of the corners tt and sf
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27
