# Sizing fixture without the intercept sigma
dict set size kit sky130
dict set size samples flat {slope_mean -16.28 slope_sigma 10.2 intercept_mean 0.602236 fixed 16.28 limit 50 factor 3.3}
