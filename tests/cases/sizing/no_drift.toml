# limits without a drift row
[[spec]]
name = "frequency"
min = 3.8
max = 4.2

[[spec]]
name = "supply"
max = 20

[[spec]]
name = "current"
max = 50
