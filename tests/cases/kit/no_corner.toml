kind = "analog"

[[spec]]
name = "tc"
max = 50
