# test input of tests/reduce.test: a configuration whose second corner has no name
[[corner]]
name = "tt"
process = "tt"

[[corner]]
process = "ss"
