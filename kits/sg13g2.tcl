# SG13G2 kit description

dict set kit name sg13g2
dict set kit pdk ihp-sg13g2
dict set kit limits signoff/bandgap_sg13g2.limits.toml

# Simulation models as signoff loads them
# The init lines follow the kit's own libs.tech/ngspice/.spiceinit, with the paths spelt out.
dict set kit spice {
    family ihp
    folder {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models}
    init {
        {setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )}
        {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'}
        {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'}
        {set ng_nomodcheck}
        {set norefvalue}
        {set numdgt=10}
    }
}

# Device fit
# The card figures are ea and xis of npn13G2 in sg13g2_hbt_mod.lib and tc1 and tc2 of rhigh
# in resistors_mod.lib. The npn13G2 card also scales NF by 1 + tnf (T - tnom) with
# tnf = 1.5e-4/K, which eq. (10) lacks, so ea and xis are printed beside the fit and not
# compared. The three-point calculation is the second source there.
dict set kit fit {
    version {changelog $PDK_ROOT/ihp-sg13g2/CHANGELOG.md}
    junction {xq e e 0 0 npn13G2}
    current 1e-6
    card {eg 1.056 xti 2.30}
    card_note {NF varies with temperature on the npn13G2 card (tnf 1.5e-4/K), which by a first-order estimate adds about 1.6 to the apparent eta}
    resistor_models {{.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib" res_typ}}
    resistor {xr a 0 0 rhigh w=@w@u l=@l@u}
    widths {0.5 1.0 2.0}
    length 20
    resistor_card {tc1 -2300e-6 tc2 2.1e-6}
}
