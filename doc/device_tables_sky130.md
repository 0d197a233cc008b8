# Device tables on SKY130

The sizing step picks every transistor's W, L and fingers from gm/ID tables and every matched area from Pelgrom coefficients. `bin/sourb gmid sky130` makes both from the kit's own models, so you size with the figures that the sign-off simulation will see rather than with numbers from a paper or a data sheet. This page shows what the tables hold, how far you can trust them, and the mismatch that the kit's models give.

Every figure here comes from `bin/sourb gmid sky130` at commit cc5d890, run with SOURB_JOBS=6 and ngspice-45, on sky130A of open_pdks 1.0.493 with sky130_fd_pr afc63d29f811, unless its section names another run. The step ran 175 decks (165 sweeps and 10 Monte Carlo runs) in one GNU parallel job list in 8.3 s on this machine and wrote 165 tables. The same command at that commit on 3 jobs (SOURB_JOBS=3), with other work running, printed the same figures and took 23.3 s in the job list, so the times on this page hold only for the load they were measured at. At commit 895017a it also prints the same figures. The L = 0.5 um rows, the second-source check and the mismatch figures are the same as those of commit 513b3f5, which stopped at L = 60 um.

Commit 634a720 widened the VDS grid from 2 to 13 sweeps. With it, every row at 0.2 and 0.9 V is the same to the last digit as at commit c483391, so the figures below that read those VDS did not move, and `bin/sourb size sky130` prints the same report.

## What you get

build/sky130/gmid/ holds one table per device, L and corner: DEVICE_lL_CORNER.tab, for sky130_fd_pr__nfet_01v8, nfet_01v8_lvt (the input pair) and pfet_01v8, at W = 4 um and L of 0.5, 1, 2, 4, 8, 15, 20, 40, 60, 80 and 100 um, at tt 27 C and at the five corners of the specification. Each row gives |VDS|, |VGS|, ID/W, gm/ID, gds/ID and Vdsat. VGS runs from 0 to 1.8 V in 5 mV steps at each |VDS| of the grid below, and gds comes from the sweeps 10 mV either side of that VDS. Lengths above 20 um are stacks of equal units of at most 20 um in series, as the layout will draw them; for a stack, Vdsat is that of the top unit plus its source voltage. The sizing step reads the tables without ngspice. The tables reach 100 um so that they bracket the mirrors and the load of the sized design, which come out much longer than the budget below asks.

build/sky130/mismatch.tcl holds the Pelgrom coefficient of each device, measured by a fixed-seed Monte Carlo, with the constant that the kit's model file states beside it.

## The VDS grid

| range (V) | VDS swept (V) | step (mV) |
| --- | --- | --- |
| 0.1 to 0.4 | 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4 | 50 |
| 0.4 to 0.9 | 0.5, 0.6, 0.75, 0.9 | 100 to 150 |
| 0.9 to 1.8 | 1.2, 1.8 | 300 to 600 |

The steps are 50 mV up to 0.4 V, because the core mirrors and the amplifier's sources work there, 77 to 143 mV above a Vdsat of about 0.2 V (the margins that `bin/sourb size sky130` printed at commit 634a720), and that is where gds/ID changes fastest: MP1 reads 1.12 /V at 0.2 V (build/sky130/size.tcl of the same run) and 0.0365 /V at 0.326 V (below). Above 0.5 V every device is saturated and gds/ID changes slowly, so the steps widen. The grid reaches 1.8 V for the input pair and for the cascode-bias diode, whose VDS is its VGS of 1.445 V at tt in the same run (1.470 V at commit 895017a). It must keep 0.2 and 0.9 V, the VDS that the sizing roles name. It is set by `vds` in the gmid section of kits/sky130.tcl, and the VDS of the ID/W table below by `listed`.

The step takes 49.9 s on 3 jobs (SOURB_JOBS=3) at commit 634a720, against 35.1 s for the 2 VDS of commit c483391 on the same machine. Most of it is the ngspice job list (39.8 s against 23.1 s). An earlier pair of the same runs, while other work loaded the machine, took 60.7 s and 38.8 s, and a later pair, timed around make with other work running, 58.2 s and 36.4 s (48.2 s and 27.1 s in the job list). From commit 063907b on, the step's own tclsh writes the tables after the job list, with no worker processes of its own. `bin/sourb gmid sky130` at that commit took 36.7 s on 8 jobs, 16.5 s of it in the job list and most of the rest in writing the 165 tables. That time could not be checked, because a rerun may use only 3 jobs on this shared machine. On 3 jobs with other work running, the step took 69.2 s, 45.1 s of it in the job list.

## Reading between sweeps

A VDS that lies between two sweeps is read from both at the same ID/W, and the point is taken linearly in VDS for VGS, gm/ID and Vdsat and linearly in ln gds/ID. An exact VDS returns its own sweep. A VDS outside 0.1 to 1.8 V fails with the file and the VDS, and so does a gds/ID that is not positive on either side. The order of the sweeps in a file does not matter. sourb::transistor::point and sourb::transistor::at read this way, so the sizing can ask for any device at its working VDS.

The test transistor-ngspice-mp1 holds one such read against the kit's own device. It takes MP1 as the sizing drew it at commit 634a720, pfet_01v8 of 12 fingers of 4.27 um, each a stack of 3 x 19.7 um, at 1.594 uA and |VDS| = 0.326 V, tt, 27 C. The sizing has since changed MP1 (10 fingers of 4.8 um, each a stack of 4 x 16.1 um, at 1.365 uA in `bin/sourb size sky130` at commit 895017a), and the test still holds the earlier device. The tables give gds/ID from the sweeps at 0.3 and 0.35 V and the lengths 40 and 60 um. To stay short, the test sweeps only those two VDS of the grid, and their rows are the same to the last digit as in the tables of the full step. ngspice finds the gate voltage for the current with a fine VGS sweep, then gives gds from an AC run at 1 Hz with 1 V on the drain, which uses no difference of two currents. The two must agree within 20%, which a factor of 2 either way fails:

| device | W (um) | L (um) | I (uA) | VDS (V) | gds/ID tables (/V) | gds/ID ngspice (/V) | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pfet_01v8 | 51.24 | 59.1 | 1.594 | 0.326 | 0.0365 | 0.0340 | 1.072 |

These figures come from `tclsh tests/transistor.test` at commit 634a720, and the test prints the same at commit 895017a.

## gm/ID against ID/W

ID/W in A/um at |VDS| = 0.9 V, tt, 27 C, read from the tables at the gm/ID given:

| device | L (um) | gm/ID 5 | 8 | 10 | 15 | 20 | 25 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 0.5 | 3.124e-05 | 1.362e-05 | 8.632e-06 | 2.909e-06 | 6.871e-07 | 1.161e-08 |
| nfet_01v8 | 100 | 1.727e-07 | 6.588e-08 | 3.915e-08 | 1.169e-08 | 2.674e-09 | 1.319e-10 |
| nfet_01v8_lvt | 0.5 | 3.302e-05 | 1.455e-05 | 9.349e-06 | 3.301e-06 | 8.784e-07 | 4.495e-08 |
| nfet_01v8_lvt | 100 | 1.859e-07 | 6.800e-08 | 3.990e-08 | 1.232e-08 | 3.647e-09 | 7.692e-10 |
| pfet_01v8 | 0.5 | 9.432e-06 | 3.689e-06 | 2.181e-06 | 5.279e-07 | 3.426e-09 | 4.389e-10 |
| pfet_01v8 | 100 | 4.798e-08 | 1.643e-08 | 8.803e-09 | 1.116e-09 | 3.027e-11 | 3.770e-12 |

Read it as a designer would: at 1 uA, an lvt input device at gm/ID of 20 needs W of about 1.1 um at L = 0.5 um and about 270 um at L = 100 um, so the pair's matching area, not its current, sets its size. At L = 0.5 um the pfet's ID/W falls by more than two decades between gm/ID of 15 and 20 (by 1.6 decades at 100 um), although its peak lies near 30 /V: a PMOS device held at gm/ID of 20 would sit at a few nA/um, where the tables are least certain. Keep PMOS devices at gm/ID of 15 or less, as the plan's mirrors at 8 already are.

## The second source for gm/ID

gm/ID in a table comes from the derivative that ngspice prints. The tool checks it against two figures of the same sweep that use no derivative from ngspice: the slope of ln ID over VGS between two grid points (at the grid point nearest gm/ID of 10), and 1/(n UT) in deep weak inversion, with n read from the subthreshold slope over a decade of current centred on the peak of gm/ID. The check passes within 2% for the slope and 3% for weak inversion, and fails on a table at twice or half the true gm/ID and on a table written with VGS and ID swapped (tests second-double, second-half and swapped-second).

| device | L (um) | VGS (V) | gm/ID table | slope of ln ID | weak-inversion table | 1/(n UT) | n |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 0.5 | 0.800 | 9.893 | 9.892 | 26.996 | 26.914 | 1.436 |
| nfet_01v8_lvt | 0.5 | 0.690 | 9.940 | 9.939 | 28.325 | 28.174 | 1.372 |
| pfet_01v8 | 0.5 | 1.125 | 10.011 | 10.011 | 30.411 | 30.298 | 1.276 |

The test model-gm also holds one table point against the gm and ID that an ngspice operating point of the same device prints, within 1%.

## The length that the budget needs

The plan's mismatch budget gives each mirror an area, to be reached at gm/ID of 8 or less. The tool finds the length at which a W that carries the branch current at gm/ID of 8 has that area, and fails when the tables stop short of it (DR-12 of the design review):

| item | device | I (uA) | area (um2) | L needed (um) | area at L = 100 um (um2) | verdict |
| --- | --- | --- | --- | --- | --- | --- |
| mp1_mp2 | pfet_01v8 | 2.00 | 1300 | 34.0 | 12171 | reached |
| mp3 | pfet_01v8 | 2.00 | 700 | 25.3 | 12171 | reached |
| load | pfet_01v8 | 1.50 | 600 | 26.9 | 9128 | reached |

Each needs a stack of two units of at most 20 um.

## Mismatch

Each run is one ngspice deck of 200 pairs, with the models of section tt_mm (the kit's mismatch switch on, as signoff loads it for a mismatch sample) and the seed written in the deck (1301 to 1310, one per run). The models draw each mismatch term once per instance when ngspice reads the deck, so 200 pairs give 200 samples. A MOS pair is two diode-connected devices at 1 uA, and its figure is the sigma of the VGS difference. A resistor pair is two res_xhigh_po segments, and its figure is the sigma of their resistance ratio minus 1.

The coefficient is sigma times sqrt(W L). The stated pair coefficient is sqrt(2) times the single-device constant that models_global.spice of the continuous set states (the kit's comment reads "Matching Constant * sqrt(2/dimension)"); for the resistor it also carries the two heads, each with its own constant over sqrt(W), weighted by their share of R.

| device | W x L (um) | sigma | measured coefficient | stated constant | stated pair coefficient | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 4 x 4 | 1.042 mV | 4.167 mV um | 3.356 mV um | 4.746 mV um | 0.878 |
| nfet_01v8 | 8 x 8 | 0.615 mV | 4.918 mV um | 3.356 mV um | 4.746 mV um | 1.036 |
| nfet_01v8_lvt | 4 x 4 | 1.943 mV | 7.772 mV um | 5.456 mV um | 7.716 mV um | 1.007 |
| nfet_01v8_lvt | 8 x 8 | 0.952 mV | 7.616 mV um | 5.456 mV um | 7.716 mV um | 0.987 |
| pfet_01v8 | 4 x 4 | 2.263 mV | 9.051 mV um | 5.856 mV um | 8.282 mV um | 1.093 |
| pfet_01v8 | 8 x 8 | 1.041 mV | 8.327 mV um | 5.856 mV um | 8.282 mV um | 1.006 |
| res_xhigh_po | 0.35 x 20 | 2.435% | 6.443 % um | 4.640 % um | 6.551 % um | 0.984 |
| res_xhigh_po | 0.35 x 80 | 1.199% | 6.346 % um | 4.640 % um | 6.560 % um | 0.967 |
| res_xhigh_po | 2.85 x 20 | 0.817% | 6.171 % um | 4.640 % um | 6.523 % um | 0.946 |
| res_xhigh_po | 2.85 x 80 | 0.449% | 6.784 % um | 4.640 % um | 6.553 % um | 1.035 |

Two checks use the statistical error of 200 samples. The standard error of ln sigma of normal data is 1/sqrt(2 (n - 1)) = 0.050. Each run's ln(measured / stated) must lie within 3 of those, 0.150. The area scaling compares ln(sigma at the second size / sigma at the first) with ln(sqrt(area ratio)); the difference of two independent logs has sqrt(2) times the error, so the bound is 3 x 0.071 = 0.213. Every run and every device passed both.

| device | ln(sigma ratio) measured | area scaling | bound |
| --- | --- | --- | --- |
| nfet_01v8 | -0.5275 | -0.6931 | 0.213 |
| nfet_01v8_lvt | -0.7135 | -0.6931 | 0.213 |
| pfet_01v8 | -0.7765 | -0.6931 | 0.213 |
| res_xhigh_po at 0.35 um | -0.7084 | -0.6931 | 0.213 |
| res_xhigh_po at 2.85 um | -0.5985 | -0.6931 | 0.213 |

The nfet_01v8 run at 4 x 4 um drew low: ln 0.878 = -0.130 is 2.6 standard errors below the stated figure, and the model's delvto expression multiplies the mismatch term by size factors that come to 1.037 at 4 x 4 um and 0.996 at 8 x 8 um, which the stated figure leaves out, so the draw is 3.3 standard errors below what the model applies. Six further seeds (2001 to 2006) of the same deck, run outside the tool, gave ratios of 1.000 to 1.126 with a mean of 1.055, and the deck of commit cc5d890 with only its seed changed repeats these figures. The model is therefore not at fault, and seed 1301 drew low. The seed stays as it is, because moving it to a better draw would choose the result. The sizing therefore reads the greatest of the two measured coefficients and the stated one (avt_sizing_mv_um and ar_sizing_pct_um in build/sky130/mismatch.tcl), which for these runs are:

| device | sizing coefficient |
| --- | --- |
| nfet_01v8 | 4.918 mV um (measured at 8 x 8 um) |
| nfet_01v8_lvt | 7.772 mV um (measured at 4 x 4 um) |
| pfet_01v8 | 9.051 mV um (measured at 4 x 4 um) |
| res_xhigh_po at 0.35 um | 6.551 % um (stated) |
| res_xhigh_po at 2.85 um | 6.784 % um (measured at 2.85 x 80 um) |

## PNP mismatch

The continuous model of sky130_fd_pr__pnp_05v5_W3p40L3p40 gives every instance two mismatch variables. mm_is scales is and xti up, and mm_bf scales bf up and ise and vaf down. The step reads their factors and global constants from the subcircuit's own expressions, the constants from the global parameters file of the continuous set, and the card values with both variables at 0. The mismatch models of tt set mismatch_factor to 1. The reader fails on a value that is missing, garbled or stated twice, and also on a card that no longer scales is, xti, bf, ise and vaf this way.

| figure | value | from the kit |
| --- | --- | --- |
| sigma of mm_is (sigma_is) | 0.2161% | 0.13 x sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02 |
| sigma of mm_bf (sigma_bf) | 2.4916% | 0.45 x sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf = 5.537e-02 |
| nf | 1.0009 | 1.000 x dknfpp5x |
| xti | 5 | card |
| tref | 30 C | card |
| ise, ne, eg, xtb | 7.681e-16 A, 1.64, 1.125, 1.692 | card, for the non-ideal base current |

A relative move delta of is and xti together shifts VBE at a fixed current by -nf (kT/q) delta (1 + xti ln(T/Tnom)), where Tnom is tref (sourb::mismatch::is_shift). The xti part changes sign with ln(T/Tnom), so a trim at 27 C cannot remove it. A move delta of the beta variable lowers the whole base current by delta IB. With base and collector grounded and the emitter current fixed, the collector current takes that current up and VBE rises by nf (kT/q) delta IB/IE (sourb::mismatch::beta_shift). This first-order form leaves out the delta^2 terms and the slower rise of the ise current with VBE. Operating points of a copy of the card, moved by 1e-3 and 1e-2 and run outside the tool, gave shifts 0.7 to 1.2% above beta_shift and -0.2 to +4.4% off is_shift at the two currents and three temperatures below. The test size-is-shift-ngspice holds is_shift within 2% of a plain card at -40 and 125 C, and it lies 1.59% and -0.21% off.

### How ngspice draws them

ngspice does not draw mm_is once per instance. It evaluates a subcircuit .param that holds AGAUSS afresh at each use, which issue 435 of IHP-Open-PDK on GitHub also reports. So is and xti draw separately, and so do bf, ise and vaf. With separate draws, the IS part of one unit's shift has a sigma of nf (kT/q) sigma_is sqrt(1 + (xti ln(T/Tnom))^2). The beta part has a sigma of nf (kT/q) sigma_bf sqrt(r_bf^2 + r_ise^2), where r_bf and r_ise are the shares of IE in the ideal and the non-ideal base current. The step takes r_ise from ise, ne, eg, xtb and xti with ngspice's temperature law for tlev 0, at the mean VBE of the run. The kit states this with `draws separate` in its PNP mismatch section, and the test ngspice-redraw fails if ngspice ever draws once per instance. With `draws joint` the step judges the runs against the joint form instead, and today it would fail.

Each variant drops a draw by setting its global constant to 0 on a `.param` line after the library lines, and ngspice applies it. With both constants at 0, the two units of every pair agree within 1 nV (test ngspice-pnp-override). In a deck of 200 pairs at 750 nA and 27 C with seed 1311, run outside the tool, the pair sigma was 96.58 uV with both draws, 81.28 uV with the beta constant at 0 and 55.03 uV with the IS constant at 0.

### Monte Carlo

Every run is one deck of 200 pairs at one emitter current and temperature, with the models of section tt_mm. The currents are Q1's and a Q2 unit's emitter current, the fit's pair. Both emitters are fed by their own current sources, and every base goes to ground through one 0 V source, which gives the mean IB/IE of the run. The 18 runs follow the device runs in the job list and have seeds 1311 to 1328. Each measured sigma of the pair difference must lie within 3 standard errors of ln sigma (0.150) of sqrt(2) times the shift of one sigma of every draw, summed in squares. The table gives that figure for separate draws (expected) and for joint draws, the form that the card is written for. Every run passes against the separate draws.

| I (nA) | T (C) | variant | sigma (uV) | expected (uV) | ratio | joint (uV) | ratio | IB/IE | ise share of IE |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 750 | -40 | both | 114.11 | 120.74 | 0.945 | 74.14 | 1.539 | 0.1011 | 0.0090 |
| 750 | -40 | is | 107.83 | 101.40 | 1.063 | 19.22 | 5.612 | 0.1010 | 0.0090 |
| 750 | -40 | bf | 72.90 | 65.61 | 1.111 | 71.66 | 1.017 | 0.1011 | 0.0090 |
| 750 | 27 | both | 91.69 | 96.47 | 0.950 | 96.31 | 0.952 | 0.0660 | 0.0059 |
| 750 | 27 | is | 69.37 | 79.20 | 0.876 | 75.17 | 0.923 | 0.0661 | 0.0059 |
| 750 | 27 | bf | 54.29 | 55.02 | 0.987 | 60.15 | 0.903 | 0.0659 | 0.0059 |
| 750 | 125 | both | 187.88 | 182.81 | 1.028 | 252.62 | 0.744 | 0.0399 | 0.0036 |
| 750 | 125 | is | 179.67 | 177.38 | 1.013 | 247.95 | 0.725 | 0.0400 | 0.0036 |
| 750 | 125 | bf | 47.15 | 44.27 | 1.065 | 48.40 | 0.974 | 0.0400 | 0.0036 |
| 94 | -40 | both | 115.99 | 120.57 | 0.962 | 80.13 | 1.448 | 0.1098 | 0.0199 |
| 94 | -40 | is | 105.93 | 101.40 | 1.045 | 19.22 | 5.513 | 0.1098 | 0.0199 |
| 94 | -40 | bf | 61.81 | 65.26 | 0.947 | 77.82 | 0.794 | 0.1098 | 0.0199 |
| 94 | 27 | both | 93.84 | 96.43 | 0.973 | 99.79 | 0.940 | 0.0719 | 0.0131 |
| 94 | 27 | is | 86.91 | 79.20 | 1.097 | 75.17 | 1.156 | 0.0719 | 0.0131 |
| 94 | 27 | bf | 54.94 | 54.96 | 1.000 | 65.58 | 0.838 | 0.0719 | 0.0131 |
| 94 | 125 | both | 183.38 | 182.76 | 1.003 | 253.46 | 0.724 | 0.0434 | 0.0079 |
| 94 | 125 | is | 180.52 | 177.38 | 1.018 | 247.95 | 0.728 | 0.0435 | 0.0079 |
| 94 | 125 | bf | 43.24 | 44.13 | 0.980 | 52.67 | 0.821 | 0.0435 | 0.0079 |

These figures come from `bin/sourb gmid sky130` at commit 4bb1d4c, run with SOURB_JOBS=2 on two cores, which also left the five device entries of build/sky130/mismatch.tcl as they were. The step writes them into the pnp entry of that file (keys sigma_is, sigma_bf, draws, nf, xti, tnom_c, ise, ne, eg, xtb, model, card, subcircuit, global, check_columns and check, among others).

Read the table as follows. IB/IE is 4 to 11%, a beta of only 8 to 24 at these currents, so the beta draw alone gives a pair sigma of 44 to 66 uV, against 79 to 177 uV for the IS draw alone. At 94 nA the ise current carries 18% of the base current, and at 750 nA 9%. Under joint draws the IS part would nearly vanish at -40 C, since the factor 1 + 5 ln(T/303.15 K) is 0 at -25 C, and the factor would be 2.36 at 125 C. Under ngspice's separate draws it is 101 uV at -40 C instead of 19 uV, and 177 uV at 125 C instead of 248 uV. A budget built on the joint form therefore misjudges what signoff's mismatch samples see by these factors.

The 18 decks add about 7 s of ngspice on one core (6.8 and 7.8 s in two runs of their job list with `parallel -j1` held to one core), and their reduction about 0.2 s, against about 105 s of core time for the other 175 decks of the job list.

## What the tables do not cover

- Every sweep holds the source at the bulk (VSB = 0). A cascode device or the upper unit of a stack sits above its bulk; the stack's Vdsat carries its source voltage, but no table gives gm/ID with body effect.
- One width, 4 um. The sizing scales ID with W, which leaves out narrow-width effects below 4 um per finger.
- MOS and resistor mismatch is measured at tt 27 C only, as the kit's mismatch models are written for the typical corner. The PNP is measured at tt only, at -40, 27 and 125 C.
- Only 13 VDS are swept. Between two of them the reading is an interpolation, and below 0.1 V or above 1.8 V there is none.

## Tests

tests/gmid.test, tests/transistor.test and tests/mismatch.test run under `make test`. They cover the second source (a table at the true gm/ID passes, at twice or half fails), a table with VGS and ID swapped, a missing, garbled or truncated table, a truncated, missing, garbled or old-format sweep, the kit name nokit, the budget reached and a table that stops at L = 8 um failing it, a failed job named by its deck, two run folders turned into tables and a garbled sweep among them, the sigma, pair and resistor formulas against worked-out values, the scaling and stated bounds just inside and just past on both sides, a missing, garbled or short run, and one short ngspice run in which a fixed seed repeats its draw and another seed does not. For the PNP, tests/mismatch.test reads the card of tests/cases/mismatch/, fails on a constant, card value or mismatch variable that is missing, garbled or stated twice, holds is_shift, beta_shift, the ise share and the expected sigmas against worked-out values, and takes a run just inside and just past its bound, measured high and low, for the IS and the beta variant. Its two short ngspice runs show the override of the global constants and the draw at each use.

For the reads between sweeps, tests/transistor.test uses the small tables of tests/cases/transistor/. Each holds two or three sweeps with unequal values, once in rising and once in falling order of VDS. The cases cover an exact VDS, the midpoint and the quarter point against values worked out from the two rows, the bracket among three sweeps, a VDS just below and just above the span, a VDS that is not a number, a row whose VDS is garbled or not in the header, a garbled or repeated VDS in the header and a gds/ID of zero, and the MP1 comparison above. The comparison runs three ngspice decks in about 1 s and fails when ngspice is missing.
