# limits whose duty row gives its bounds ahead of its name
[[spec]]
min = 40
max = 60
name = "duty"
unit = "%"

[[corner]]
name = "tt"
