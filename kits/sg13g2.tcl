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
# Every junction deck carries the options line, as on SKY130. The current table passes the
# 0.1 mV limit with little margin: its largest misfit, 0.080 mV, lies at 10 nA and 125 C,
# where a cubic in T leaves 80 uV, against 23 uV from 31.6 nA up. The pair is checked at the
# currents of the SKY130 sizing until SG13G2 is sized.
dict set kit fit {
    version {changelog $PDK_ROOT/ihp-sg13g2/CHANGELOG.md}
    junction {xq e e 0 0 npn13G2}
    current 1e-6
    options {.options reltol=1e-7 vntol=1e-10 abstol=1e-16}
    currents {1e-8 1e-5 8}
    pair {7.5e-7 9.4e-8}
    card {eg 1.056 xti 2.30}
    card_note {NF varies with temperature on the npn13G2 card (tnf 1.5e-4/K), which by a first-order estimate adds about 1.6 to the apparent eta}
    resistor_models {{.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib" res_typ}}
    resistor {xr a 0 0 rhigh w=@w@u l=@l@u}
    widths {0.5 1.0 2.0}
    length 20
    resistor_card {tc1 -2300e-6 tc2 2.1e-6}
}
