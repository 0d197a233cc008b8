* Passive corners
.lib res_nom
.include parameters_res_nom.spice
.include res_typical__cap_typical.spice
.endl res_nom
