# test input of tests/reduce.test: a configuration that takes tt and ss from an included file
# and adds ff
include = "tests/cases/reduce/drifts_tt_ss.toml"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = 27

[library]
cells = ["clock4m"]
