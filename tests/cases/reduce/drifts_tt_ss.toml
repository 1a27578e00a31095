# test input of tests/reduce.test: a configuration of the corners tt and ss
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"   # slow
process = "ss"
vdd = 1.2
temp = 27
