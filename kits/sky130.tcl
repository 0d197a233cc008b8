# SKY130 kit description

dict set kit name sky130
dict set kit pdk sky130A
dict set kit magicrc {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
dict set kit models {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}

# Layout grid and wiring layers
dict set kit grid 0.005
dict set kit layers {track metal2 bus metal3 via12 via1 via23 via2 strap locali ring metal1}

# Reference device
dict set kit pnp {
    model sky130_fd_pr__pnp_05v5_W3p40L3p40
    pins {c b e}
    emitter 3.4
}

# Unit cell interface, in um from the cell's lower left corner
dict set kit cells pnp_unit {
    pitch 7.2
    emitter_pad {2.0 2.0 5.2 5.2}
    base_ring {0.99 0.99 6.21 6.21}
    base_width 0.41
    tracks {e1 2.35 e2 3.6 e3 4.85}
    track_width 0.5
}

dict set kit cells guard_ring {
    width 0.6
    space 1.0
}

# Tile plan of the array
dict set kit array {
    rows 5
    columns 5
    q1 {2 2}
    q3 {0 2}
    bus_space 1.0
    bus_width 0.8
}

# Sizing input
dict set kit design {
    vref 0.600
    emitter_ratio 8
}

# Device fit
# The PNP is swept in the continuous models that signoff loads. The resistors are swept in
# the micro-binned res_xhigh_po, whose tc1 and tc2 ngspice applies and the sizing uses.
# The card figures are eg and xti of the PNP in continuous/models_bjt.spice and tc1 and tc2 of
# sky130_fd_pr__res_xhigh_po__base.
dict set kit fit {
    version {nodeinfo $PDK_ROOT/sky130A/.config/nodeinfo.json}
    init {}
    models {{.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt}}
    junction {xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40}
    current 1e-6
    card {eg 1.125 xti 5.0}
    resistor_models {
        {.param mc_mm_switch = 0 mc_pr_switch = 0}
        {.include "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice"}
        {.include "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice"}
        {.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice"}
    }
    resistor {xr a 0 0 sky130_fd_pr__res_xhigh_po__base w=@w@ l=@l@}
    widths {0.35 0.69 1.41 2.85 5.73}
    length 100
    resistor_card {tc1 -1.47e-3 tc2 2.7e-6}
}
