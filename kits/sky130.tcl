# SKY130 kit description

dict set kit name sky130
dict set kit pdk sky130A
dict set kit magicrc {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
dict set kit limits signoff/bandgap_sky130.limits.toml

# Simulation models, the continuous set under libs.tech/combined that signoff loads
dict set kit spice {
    family sky130
    library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
    init {{set ngbehavior=hsa} {set ng_nomodcheck} {set norefvalue} {set numdgt=10}}
}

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

# Sizing
# R1 may move within the window of the branch current so that whole units of R1 and R_OUT
# give A2. R_PTAT, R1, R4 and R_OUT are counted in units of the 2.85 um width, whose
# resistance at 27 C differs by 0.4% between the continuous and the micro-binned sets, so
# that A1 holds in both. The trim shunts use the narrow unit to keep their area small.
# The corner shifts widen the trim range beside the mismatch. An ngspice operating point of
# the continuous models at 27 C moves VBE of pnp_05v5_W3p40L3p40 at 1 uA by +4.1 mV at ss
# and -4.8 mV at ff against tt, and every res_xhigh_po width by +15.0% (high) and -15.0% (low).
# The amplifier is a folded cascode, since the core mirror's gate sits only 0.24 V above VSS
# at 1.62 V, ss and -40 C, too low for the drain of an NMOS input pair. Its input pair stays
# in weak inversion and every mirror and current source in strong inversion.
# Cox is epsrox times e0 over toxe of each device's card in the continuous models.
# The trim switches are sized from the gm/ID tables, which hold VSB = 0. An ngspice operating
# point of nfet_01v8 W 1 L 0.5 at ss and -40 C, its gate at 1.62 V and VDS 10 mV, reads the
# on-resistance of VGS - 0.148 V at VSB 0 with its source at 0.77 V, and of VGS - 0.152 V with
# its source at 0.80 V, so the tables' VGS is lowered by the body shift below up to that source.
# The check of the drawn switches at every corner reads Ron with the drain on_vds above the
# source. A switch drops under 0.1 mV in the block, and at ss_cold_lowv a drop of 1 mV reads
# 7% less than 10 mV, so the figure errs high. The off current must stay under leakage times
# the branch current.
# The sampled figure is the ratio of the end slope's sigma over signoff's tt samples to the
# budget's, with the run that gave it; the budget prints the odds of count of count samples
# passing at its own sigma and at the sigma raised by that ratio.
dict set kit size {
    current 1.6e-6
    window 0.15
    units {body {2.85 10} trim {0.35 40}}
    resistor_mismatch res_xhigh_po_w2p85
    a2_error 5e-4
    tc_limit 50
    sigma 3.3
    bits 5
    corners {
        vbe {tt 0.0 ss 0.0041 ff -0.0048}
        res {typ 1.0 high 1.150 low 0.850}
    }
    settle {time 20e-6 band 0.01 margin 1.1}
    phase_margin 45
    amplifier {reference 4 tail 16 fold 2}
    devices {
        input {device nfet_01v8_lvt ratio 80 gmid 25 least 20 vds 0.9}
        source {device pfet_01v8 gmid 7.5 most 8 vds 0.2}
        fold {device pfet_01v8 gmid 12 length 1 vds 0.9}
        load {device nfet_01v8 gmid 7.5 most 8 vds 0.2}
        mirror {device pfet_01v8 gmid 7 most 8 vds 0.2}
        cascode {device pfet_01v8 gmid 12 length 1 vds 0.9}
        diode {device pfet_01v8 vds 0.9}
        bias {device nfet_01v8 gmid 18 length 4 vds 0.2}
    }
    spare 4
    finger 5
    narrowest 2
    width_grid 0.01
    length_grid 0.05
    saturation 0.1
    cox {pfet_01v8 8.16e-3 nfet_01v8 8.33e-3 nfet_01v8_lvt 8.33e-3}
    capacitor {device sky130_fd_pr__cap_mim_m3_1 density 2e-3 minimum 1e-12 unit {20 20}}
    switch {device nfet_01v8 length 0.5 vds 0.1 corner ss_cold_lowv body 0.155 vsb 0.80 limit 0.005 margin 2 least 0.42 on_vds 0.01 leakage 5e-4}
    sampled {ratio 1.130 count 40 run {signoff sim of the 40 tt samples at a91fe10, end slope sigma 22.58 ppm/K against the budget's 19.99 ppm/K}}
}

# Device fit
# The PNP is swept in the continuous models that signoff loads. The resistors are swept in
# the micro-binned res_xhigh_po, whose tc1 and tc2 ngspice applies and the sizing uses, and
# in the continuous one, which ngspice leaves flat over temperature.
# The card figures are eg and xti of the PNP in continuous/models_bjt.spice and tc1 and tc2 of
# sky130_fd_pr__res_xhigh_po__base.
# Every junction deck carries the options line, since ngspice's default tolerances leave up
# to 11 uV of error in a dc temp sweep of the PNP. The current table {first last per_decade}
# sweeps the PNP at each current for the correction on top of the analytic junction, and the
# pair is Q1 and one Q2 unit at the sized currents, checked against an ngspice operating point.
dict set kit fit {
    version {nodeinfo $PDK_ROOT/sky130A/.config/nodeinfo.json}
    junction {xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40}
    current 1e-6
    options {.options reltol=1e-7 vntol=1e-10 abstol=1e-16}
    currents {1e-8 1e-5 8}
    pair {7.5e-7 9.4e-8}
    card {eg 1.125 xti 5.0}
    resistor_models {
        {.param mc_mm_switch = 0 mc_pr_switch = 0}
        {.include "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice"}
        {.include "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice"}
        {.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice"}
    }
    resistor {xr a 0 0 sky130_fd_pr__res_xhigh_po__base w=@w@ l=@l@}
    flat {xr a 0 0 sky130_fd_pr__res_xhigh_po w=@w@ l=@l@}
    stated {
        file {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice}
        subcircuit sky130_fd_pr__res_xhigh_po
        model resbody
    }
    widths {0.35 0.69 1.41 2.85 5.73}
    length 100
    units {{2.85 10} {0.35 40}}
    resistor_card {tc1 -1.47e-3 tc2 2.7e-6}
}

# gm/ID tables
# The continuous MOS models bin L only up to 20.2 um, so a longer L is a series stack
# of 20 um units with the same W.
# The VDS grid is 50 mV apart from 0.1 to 0.4 V, where the mirrors and sources work just
# above Vdsat and gds/ID falls fastest, and wider apart above 0.5 V, where every device is
# saturated. It reaches 1.8 V for the diodes and the input pair. It must hold 0.2 and
# 0.9 V, the VDS that the sizing roles name. The step prints ID/W at the listed VDS.
dict set kit gmid {
    width 4
    unit 20
    lengths {0.5 1 2 4 8 15 20 40 60 80 100}
    vgs {0 1.8 0.005}
    vds {0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.75 0.9 1.2 1.8}
    step 0.01
    listed 0.9
    devices {
        nfet_01v8 {model sky130_fd_pr__nfet_01v8 type n}
        nfet_01v8_lvt {model sky130_fd_pr__nfet_01v8_lvt type n}
        pfet_01v8 {model sky130_fd_pr__pfet_01v8 type p}
    }
}

# Mirror areas of the mismatch budget, each to be reached at gm/ID of 8 or less
dict set kit budget {
    mp1_mp2 {device pfet_01v8 current 2e-6 gmid 8 area 1300 vds 0.9 corner tt}
    mp3 {device pfet_01v8 current 2e-6 gmid 8 area 700 vds 0.9 corner tt}
    load {device pfet_01v8 current 1.5e-6 gmid 8 area 600 vds 0.9 corner tt}
}

# Mismatch Monte Carlo
# The models draw each AGAUSS mismatch term once per instance when ngspice reads the deck,
# so one deck of many pairs gives that many samples. A run's seed is the seed below plus its
# place in the job list. The constants are single-device figures in V um (MOS) and in
# fractions of R times um (resistor body) or times sqrt(um) (resistor head).
# The PNP runs follow the others in the job list. Each pairs two units of the subcircuit at
# Q1's and at a Q2 unit's emitter current (the fit's pair) and at each temperature, in three
# variants: both draws, the IS draw alone and the beta draw alone. A variant drops a draw by
# setting its global constant to 0 after the library lines, which ngspice applies: with both
# constants at 0 the two units of every pair agree within 1 nV. The card scales is and xti
# by one mm_is and bf, ise and vaf by one mm_bf, but ngspice evaluates a subcircuit .param
# that holds AGAUSS afresh at each use, so each of those terms draws its own value (draws
# separate). With the IS draw alone at -40 C the pair sigma is 5.6 times the joint figure.
dict set kit mismatch {
    seed 1301
    samples 200
    file {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice}
    devices {
        nfet_01v8 {
            model sky130_fd_pr__nfet_01v8
            type n
            sizes {{4 4} {8 8}}
            current 1e-6
            parameter sw_mm_vth0_sky130_fd_pr__nfet_01v8
        }
        nfet_01v8_lvt {
            model sky130_fd_pr__nfet_01v8_lvt
            type n
            sizes {{4 4} {8 8}}
            current 1e-6
            parameter sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt
        }
        pfet_01v8 {
            model sky130_fd_pr__pfet_01v8
            type p
            sizes {{4 4} {8 8}}
            current 1e-6
            parameter sw_mm_vth0_sky130_fd_pr__pfet_01v8
        }
        res_xhigh_po_w0p35 {
            model sky130_fd_pr__res_xhigh_po
            type r
            sizes {{0.35 20} {0.35 80}}
            current 1e-6
            parameter sw_mm_sky130_fd_pr__res_xhigh_po
            head sw_mm_sky130_fd_pr__res_generic_po_head
            nodes {t1 t2}
        }
        res_xhigh_po_w2p85 {
            model sky130_fd_pr__res_xhigh_po
            type r
            sizes {{2.85 20} {2.85 80}}
            current 1e-5
            parameter sw_mm_sky130_fd_pr__res_xhigh_po
            head sw_mm_sky130_fd_pr__res_generic_po_head
            nodes {t1 t2}
        }
    }
    pnp {
        model sky130_fd_pr__pnp_05v5_W3p40L3p40
        subcircuit {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice}
        global {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice}
        variables {is mm_is bf mm_bf}
        draws separate
        currents {7.5e-7 9.4e-8}
        temperatures {-40 27 125}
    }
}

# Netlists and benches
# The tempco bench trims at the trim temperature and then sweeps from it in steps of step
# kelvin up to the last and down to the first temperature of the sizing's table, each point
# started from its neighbour's solution, and takes the tangent at the trim temperature
# between the two temperatures of tangent. A point more than band of the nominal output off
# it, or more than line volts off the line through its two neighbours, is solved again from
# its other side, and voids the sweep if it stays. The nets that the sizing does not predict
# are tied to their nodesets through the first value of link, or the second while the bench
# has no solution of its own yet. Its options line sets the tolerance that the 0.13% trim
# step and the tangent need, and a shunt of 1e14 Ohm from every node, without which some
# operating points end on a singular matrix and a Vref of volts; at about 2,000 nodes it
# moves Vref by some microvolts. A point whose Vref lies outside the supply is solved again
# at the retry tolerance. A run whose best code misses the nominal output by more than reach
# skips the sweep. Until the block has a start-up, the bench sinks {current threshold width}
# from the mirror gate, a current that falls with exp(-(Vref - threshold)/width), because
# operating points near 0 and 0.2 V of Vref exist at several corners and temperatures.
dict set kit netlist {
    resistor sky130_fd_pr__res_xhigh_po
    start {30e-6 0.45 0.005}
    trim 27
    step 5
    tangent {22 32}
    band 0.1
    line 2e-4
    link {1 1e15}
    reltol 1e-6
    options {rshunt=1e14}
    reach 0.01
    retry 1e-5
}

# Trim rotation study
# The deviation of example 1 of section 4 of the reference paper: every PNP's saturation
# current scaled by exp(-shift / VT) at the reference temperature, which raises each VBE by
# shift x T / reference, and N changed by the ratio, both raising Vref. One trim at trim C on
# the corner, then the TC at hot C, which must lie within rotation ppm/K of the clean curve
# rotated about 0 K. The untrimmed shift at trim C must lie within hand of the first-order
# figure A2 (shift + A1 (kT/q) ln ratio). The resistors are mapped to the micro-binned set as
# in the own tempco check, because the flat ones leave the clean curve's TC to the lost tc.
dict set kit study {
    rotation {shift 0.02 reference 300 ratio 1.02 trim 27 hot 125 corner tt hand 0.2 rotation 10 resistors micro}
}

# Sensitivity runs
# The deck solves two trim codes at 27 C on the corner and walks from there to 125 C and
# -40 C in steps of step kelvin, each point from its neighbour's solution. A first step of
# 40 K down from 27 C no longer converges directly at tt, so the step is kept at half that.
# The two codes lie spread codes either side of the nominal run's code, because a move of one
# sigma shifts the trim by up to two codes and the exact trim must lie between them.
dict set kit sensitivity {
    corner tt
    step 20
    spread 3
}
