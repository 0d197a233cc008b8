* A section with no end
.lib tt
.include parts/devices_nom.spice
