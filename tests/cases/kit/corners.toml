# Two corners, a bench and a spec row, in the layout of a limits file
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vdd_min = 1.62, vdd_max = 1.98}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "tc"
figure = "tempco.tc_ppm"
max = 50
