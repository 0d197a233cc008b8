# Sizing fixture with a garbled slope sigma
dict set size kit sky130
dict set size samples flat {slope_mean -16.28 slope_sigma 10.2x intercept_mean 0.602236 intercept_sigma 0.0040 fixed 16.28 limit 50 factor 3.3}
