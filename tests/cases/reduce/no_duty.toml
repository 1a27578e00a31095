# limits without a duty row
[[spec]]
name = "frequency"
min = 3.8
max = 4.2

[[spec]]
name = "drift"
max = 1000

[[spec]]
name = "supply"
max = 20

[[spec]]
name = "current"
max = 50
