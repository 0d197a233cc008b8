# Spec rows for the reader of upper bounds
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "idd"
figure = "supply.idd_ua"
max = 20
unit = "uA"
at = {temp = 27}

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 40000
unit = "um2"
stretch = true

[[spec]]
name = "psrr"
figure = "psrr.psrr_10k_db"
min = 40

[[spec]]
name = "twice"
max = 1

[[spec]]
name = "twice"
max = 2

[[spec]]
name = "garbled"
max = "forty"
