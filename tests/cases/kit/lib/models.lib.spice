* Model library with one nested call
.lib tt
.param switch=0
.include parts/devices_nom.spice
.lib "parts/rescap.lib.spice" res_nom
.endl tt

.lib ss
.param switch=0
.include parts/devices_slow.spice
.endl ss

.lib tt_mm
.param switch=1
.include parts/devices_nom.spice
.endl tt_mm
