# test input of tests/reduce.test: a configuration that names tt twice
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "tt"
process = "ss"
