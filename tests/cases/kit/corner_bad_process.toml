[[corner]]
name = "tt"
process = "typical"
vdd = 1.8
temp = 27
