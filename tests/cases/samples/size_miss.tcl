# Sizing fixture whose slope sigma the 40 samples of run/ exceed by about half
dict set size kit sky130
dict set size samples flat {slope_mean -16.28 slope_sigma 6.5 intercept_mean 0.602236 intercept_sigma 0.0040 fixed 16.28 limit 50 factor 3.3}
