# Device fit

The sizing step reads two numbers for each kit's junction, the extrapolated bandgap Vg0 and the saturation-current exponent eta, a table that corrects VBE over the emitter current, and the resistance and temperature coefficients of the resistors that it counts. `bin/sourb fit KIT` measures them in ngspice and writes them to build/KIT/fit.tcl. Before any kit is read, `bin/sourb paper` recomputes the model of "Smart voltage measurement systems and bandgap references" (section 2) to the paper's printed digits, so you can trust the model that the fit uses.

## Paper figures

`bin/sourb paper` evaluates eq. (10) and (11) with Vg0 = 1156 mV, eta = 4, Tr = 300 K and VBE(Tr) = 700 mV for the three collector currents of section 2, and the figures of section 3.2 and of examples 1 and 3 of section 4. The paper rounds kT/q to 26 mV at 300 K, so the verdict uses that value and a figure agrees when it lies within half a unit of the paper's last digit. The column with the exact constant (25.852 mV) is printed beside it. The figures below come from `bin/sourb paper` at commit 667ff21.

| figure | kT/q = 26 mV | exact kT/q | paper | verdict |
| --- | --- | --- | --- | --- |
| intercept at 0 K, m = 1 (V) | 1.23400 | 1.23356 | 1.234 | agrees |
| slope at Tr, m = 1 (mV/K) | 1.78000 | 1.77852 | 1.780 | agrees |
| intercept at 0 K, m = 0 (V) | 1.26000 | 1.25941 | 1.260 | agrees |
| slope at Tr, m = 0 (mV/K) | 1.86667 | 1.86469 | 1.867 | agrees |
| intercept at 0 K, m = -1 (V) | 1.28600 | 1.28526 | 1.286 | agrees |
| slope at Tr, m = -1 (mV/K) | 1.95333 | 1.95087 | 1.953 | agrees |
| (eta - 1)/eta at eta = 3.5 | 0.71429 | 0.71429 | 0.7143 | agrees |
| worst-case deviation, A = 15 (mV) | 27.500 | 27.500 | 27.5 | agrees |
| worst-case TC, example 1 (ppm/K) | 74.28 | 74.31 | 74 | compared only |
| TC of a 0.2% A2 error, example 3 (ppm/K) | 6.67 | 6.67 | 7 | compared only |

The TC of example 1 is the worst-case deviation over the m = 1 intercept and 300 K, a rotation about the 0 K point. The command fails when any figure marked "agrees" above disagrees.

## Method

The junction is swept from -40 to 125 C in 5 C steps with a current proportional to T^m about 27 C, for m = 0 and m = 1, at 1 uA. On SKY130 the current is forced into the emitter of sky130_fd_pr__pnp_05v5_W3p40L3p40 with base and collector grounded, in the continuous models that signoff loads (libs.tech/combined, corner tt). On SG13G2 it is forced into npn13G2 with its base tied to the collector (cornerHBT.lib, hbt_typ). The model

    VBE(T) = Vg0 (1 - T/Tr) + VBE(Tr) T/Tr - (eta - m) (kT/q) ln(T/Tr)

is linear in Vg0, VBE(Tr) and eta, so each sweep is fitted by linear least squares with Tr = 300.15 K. The fit fails when the two values of eta differ by more than 0.3 or when a residue exceeds 1 mV. The sizing takes the mean of the two fits.

Each fit is held against two further sources. The three-point calculation solves the same model exactly through the points at -40, 40 and 120 C by Cramer's rule, which shares no solver with the least-squares fit, and must agree within 0.02 V and 0.3. The model card's energy gap and IS exponent must agree within 0.05 V and 1.0 on SKY130. The two need not agree closely, because eg and xti describe IS(T) alone, while the fit also sees the base current (the emitter current is forced) and the card's temperature coefficients of NF (tnf1 and tnf2). On SG13G2 the npn13G2 card also scales NF by 1 + tnf (T - tnom) with tnf = 1.5e-4/K, a term that eq. (10) lacks and that adds about 1.6 to the apparent eta by a first-order estimate (2 tnf times the slope of VBE times Tr over k/q), so the card's ea and xis are printed and not compared, and the three-point calculation is the second source.

Each resistor width is swept over the same grid at 0.1 V and fitted to R(T) = R27 (1 + tc1 dT + tc2 dT^2) about 27 C. tc1 and tc2 must lie within 20% of the card. On SG13G2 rhigh is swept at L = 20 um in cornerRES.lib, res_typ.

On SKY130 the resistor is measured in three ways, and every figure is kept in build/sky130/fit.tcl:

| set | model | what it gives |
| --- | --- | --- |
| micro-binned | sky130_fd_pr__res_xhigh_po__base under libs.tech/ngspice and libs.ref | tc1 and tc2 that ngspice applies, which the sizing uses |
| flat | sky130_fd_pr__res_xhigh_po of the continuous set that signoff loads | the resistance that signoff simulates, which ngspice keeps flat over temperature |
| stated | the .model resbody card inside that subcircuit | tc1 and tc2 that the continuous model states and ngspice does not apply, evaluated by ngspice with the kit's own parameters and moved from the card's tnom of 25 C to 27 C |

The continuous body is a resistance written as an expression of node voltages, and ngspice applies no .model tc1 or tc2 to such a resistor. The flat figures are therefore the ones that a signoff run sees, and the sizing step must predict both.

## Model files

Every deck of the tool loads the models through the same lines that signoff's header writes for the corner. On SKY130 that is the section of libs.tech/combined/sky130.lib.spice named by the process corner, written out as its .param and .include lines with whole paths, and the .spiceinit sets ngbehavior=hsa, ng_nomodcheck, norefvalue and numdgt=10 as signoff does. Only the micro-binned resistor deck loads other files, because it measures the other set on purpose.

Every junction deck (the m = 0 and m = 1 sweeps, the current table and the pair check below) also carries the options line of the kit's fit section, `.options reltol=1e-7 vntol=1e-10 abstol=1e-16`.

Loading the same section with `.lib` or with its includes gives identical VBE. The hsa behaviour does not, and it moves the SKY130 fit. Between `bin/sourb fit sky130` at commit 667ff21, which ran without it, and the same command at commit 513b3f5, VBE at 125 C moves by -26 uV at m = 0 and -21 uV at m = 1, Vg0 by +0.10 and +0.08 mV and eta by -0.007 and -0.006. The SG13G2 figures did not change.

## Junction figures

The SKY130 figures come from `bin/sourb fit sky130` at commit 843d98c and the SG13G2 figures from `bin/sourb fit sg13g2` at the same commit, both with ngspice-45. The SKY130 kit is sky130A of open_pdks 1.0.493 with sky130_fd_pr afc63d29f811. The SG13G2 kit is ihp-sg13g2 whose changelog heading reads [Unreleased] 2024-10-14. Both commands print the same junction, current-table, pair and width figures at commit 895017a.

| kit | m | Vg0 (V) | eta | VBE(27 C) (V) | largest residue (mV) | three-point Vg0, eta | card Vg0, eta |
| --- | --- | --- | --- | --- | --- | --- | --- |
| SKY130 | 0 | 1.1095 | 5.632 | 0.6796 | 0.003 | 1.1095, 5.631 | 1.125, 5.0 (agrees) |
| SKY130 | 1 | 1.1099 | 5.603 | 0.6796 | 0.002 | 1.1099, 5.603 | 1.125, 5.0 (agrees) |
| SG13G2 | 0 | 0.9809 | 4.145 | 0.6654 | 0.070 | 0.9815, 4.131 | 1.056, 2.30 (compared only) |
| SG13G2 | 1 | 0.9838 | 4.008 | 0.6654 | 0.061 | 0.9843, 3.995 | 1.056, 2.30 (compared only) |

The sizing values are Vg0 = 1.1097 V and eta = 5.617 on SKY130, and Vg0 = 0.9824 V and eta = 4.076 on SG13G2.

The options line moved these figures against a run of commit c483391, which used ngspice's default tolerances and gave the figures of commit 513b3f5. On SKY130 the m = 1 sweep moved most: Vg0 by -34 uV (1.109923 to 1.109889 V) and eta by +0.0011 (5.6020 to 5.6031). The m = 0 sweep moved by -0.4 uV in Vg0, +0.00002 in eta and -0.6 uV in VBE(27 C). The sizing mean moved by -17 uV in Vg0 (1.109704 to 1.109687 V) and by +0.0006 in eta (5.61679 to 5.61734), which the four printed digits do not show. On SG13G2 no figure moved by more than 0.2 uV or 0.00001.

## Current table

### Tolerances

With ngspice's default tolerances a `dc temp` sweep of sky130_fd_pr__pnp_05v5_W3p40L3p40 at a constant current lies up to 11 uV from the same sweep with `.options reltol=1e-7 vntol=1e-10 abstol=1e-16` (at 31.6 nA, and about 10 uV at 237 nA and 1.78 uA, measured at all 25 currents below). The tight sweep agrees with a tighter one (reltol=1e-9, vntol=1e-12, abstol=1e-18) within 6e-11 V at the five currents tried (10 nA, 31.6 nA, 237 nA, 1 uA and 10 uA). A sweep started at -45 C in place of -40 C gave the same value at every shared temperature to the last printed digit, with either set of tolerances, at all 25 currents at m = 0 and at three at m = 1. You can reproduce these figures from the 25 current decks that `bin/sourb fit sky130` writes at commit 843d98c, run without the options line, with the tighter one or from -45 C. The same decks with the current made proportional to T (m = 1) also give unchanged points from -45 C, at all 25 currents. Since 11 uV is most of the 15 uV that the table leaves, every junction deck carries the tight line, which the kit names in its fit section (`options`).

### Method

The core forces emitter currents, and at the sized currents (Q1 near 750 nA, each Q2 unit near 94 nA) the pair difference VBE1 - VBE2 is not (kT/q) ln(I1/I2): the recombination term of the base current weighs more at the smaller current, and at higher currents ikf, re and rb raise VBE. A kit whose fit section holds `currents {first last per_decade}` (SKY130 and SG13G2: `{1e-8 1e-5 8}`) is swept in one deck a current, a `dc temp` sweep at a constant current, 25 decks from 10 nA to 10 uA, run as one job list through GNU parallel (build/KIT/fit/currents.jobs). At each current

    dV(I, T) = VBE_ngspice(I, T) - [a - b T + eta kq (T - Tr - T ln(T/Tr)) + kq T ln(I/i0)]

is taken against the analytic junction of the sizing (mean Vg0 and eta, VBE(Tr) of the m = 0 sweep, i0 = the fit current of 1 uA, Tr = 300.15 K) and fitted by least squares as a cubic c0 + c1 u + c2 u^2 + c3 u^3 in u = T - Tr. Every other current, both ends and 1 uA included (13 currents, 4 a decade), is a knot x = ln(I/i0), and each coefficient is a natural cubic spline in x through the knots, with a straight line beyond the ends. The other 12 currents are held out. Because dV is taken against the analytic model and not against the 1 uA sweep, the table also carries the analytic model's own misfit, so the corrected model is as good as the table.

The residue is the largest |model - ngspice| over every swept current, held-out or knot, and every temperature from -40 to 125 C in 5 C steps. The fit fails when it exceeds 0.1 mV (`correction_limit` in lib/sourb/fit.tcl). The correction goes to build/KIT/fit.tcl as `dict set fit correction {...}` with i0, tr, the analytic base (vg0, eta, vbe_tr), the current range and points a decade, the knot currents and knots, the four coefficients and four spline second derivatives at each knot, the largest cubic residue, the residue, the held-out residue and the worst points. `sourb::fit::correction` returns it from a fit file's contents, and `sourb::core::junction vg0 eta vbe_tr current tr correction` takes it, failing on a missing key, a garbled row or a base that is not the junction's own.

As a check of the kit's decks beside the model, `bin/sourb fit` also runs two units at the currents that the kit's fit section names as `pair` (750 nA and 94 nA, the sized Q1 and one Q2 unit of SKY130, which SG13G2 borrows until it is sized) in an operating point at -40, 27 and 125 C (`sourb::fit::pair`), and prints VBE1 - VBE2 of ngspice beside the model's (`sourb::core::pair`).

### Figures

From `bin/sourb fit sky130` and `bin/sourb fit sg13g2` at commit 843d98c:

| kit | cubic in T, largest residue (uV) | residue, every current (mV) | worst point | held-out residue (mV) | worst held-out point |
| --- | --- | --- | --- | --- | --- |
| SKY130 | 2.1 | 0.0148 | 7.5 uA, 110 C | 0.0148 | 7.5 uA, 110 C |
| SG13G2 | 80.1 | 0.0801 | 10 nA, 125 C | 0.0557 | 13.3 nA, 125 C |

dV of the table in mV:

| I | SKY130 -40 C | 27 C | 125 C | SG13G2 -40 C | 27 C | 125 C |
| --- | --- | --- | --- | --- | --- | --- |
| 30 nA | -0.8780 | -1.1495 | -1.6806 | -0.7593 | -2.1598 | -5.1969 |
| 100 nA | -0.5067 | -0.7128 | -1.1129 | -0.4769 | -1.4324 | -3.4850 |
| 300 nA | -0.2373 | -0.3682 | -0.6276 | -0.2120 | -0.7651 | -1.9521 |
| 1 uA | 0.0293 | -0.0006 | -0.0742 | 0.0934 | -0.0196 | -0.2681 |
| 3 uA | 0.3109 | 0.4050 | 0.5669 | 0.4124 | 0.7010 | 1.3089 |
| 10 uA | 0.8391 | 1.1632 | 1.7889 | 0.9040 | 1.6330 | 3.1871 |

VBE1 - VBE2 at 750 nA and 94 nA in mV:

| kit | T (C) | model | ngspice operating point | (kT/q) ln(750/94) | (kT/q) ln 8 |
| --- | --- | --- | --- | --- | --- |
| SKY130 | -40 | 42.2139 | 42.2139 | 41.7252 | 41.7787 |
| SKY130 | 27 | 54.3580 | 54.3580 | 53.7157 | 53.7846 |
| SKY130 | 125 | 72.1814 | 72.1813 | 71.2541 | 71.3455 |
| SG13G2 | -40 | 42.2348 | 42.2373 | 41.7252 | 41.7787 |
| SG13G2 | 27 | 54.9854 | 54.9858 | 53.7157 | 53.7846 |
| SG13G2 | 125 | 74.1533 | 74.1610 | 71.2541 | 71.3455 |

On SKY130 the analytic pair difference is 0.64 mV (1.2%) short of ngspice at 27 C, and the corrected model agrees with the operating point within 0.1 uV. The cubic in T leaves 1.2 to 2.1 uV at each current, and the spline in x leaves 15 uV at the held-out currents. Linear interpolation in x between the same knots would leave 32 uV. On SG13G2 the table passes with less margin: the cubic in T leaves 80 uV at 10 nA, falling to 23 uV at 31.6 nA and to under 5 uV from 100 nA up, so its residue lies at a knot at the bottom of the table, below the 30 nA that the design needs.

The sizing solves the core with the corrected junction from commit 571c9bd on, and prints the pair at the design's own currents (doc/sizing_sky130.md).

## Resistor figures

The figures below come from `bin/sourb fit sky130` and `bin/sourb fit sg13g2` at commit 843d98c.

| kit | device | W (um) | R27 (kOhm) | tc1 (ppm/K) | tc2 (ppm/K^2) |
| --- | --- | --- | --- | --- | --- |
| SKY130 | res_xhigh_po__base, L = 100 um | 0.35 | 571.959 | -1468.5 | 2.697 |
| SKY130 | res_xhigh_po__base, L = 100 um | 0.69 | 290.229 | -1468.0 | 2.696 |
| SKY130 | res_xhigh_po__base, L = 100 um | 1.41 | 142.062 | -1467.6 | 2.696 |
| SKY130 | res_xhigh_po__base, L = 100 um | 2.85 | 70.300 | -1467.3 | 2.695 |
| SKY130 | res_xhigh_po__base, L = 100 um | 5.73 | 34.978 | -1466.8 | 2.694 |
| SKY130 | res_xhigh_po (continuous, flat), L = 100 um | 0.35 | 737.381 | -0.1 | -0.004 |
| SKY130 | res_xhigh_po (continuous, flat), L = 100 um | 0.69 | 315.455 | -0.3 | -0.008 |
| SKY130 | res_xhigh_po (continuous, flat), L = 100 um | 1.41 | 147.759 | -0.4 | -0.012 |
| SKY130 | res_xhigh_po (continuous, flat), L = 100 um | 2.85 | 71.629 | -0.6 | -0.016 |
| SKY130 | res_xhigh_po (continuous, flat), L = 100 um | 5.73 | 35.281 | -0.7 | -0.020 |
| SG13G2 | rhigh, L = 20 um | 0.5 | 65.082 | -2300.0 | 2.100 |
| SG13G2 | rhigh, L = 20 um | 1.0 | 29.725 | -2300.0 | 2.100 |
| SG13G2 | rhigh, L = 20 um | 2.0 | 14.247 | -2300.0 | 2.100 |

The micro-binned card states tc1 = -1470 ppm/K and tc2 = 2.7 ppm/K^2 for the body of res_xhigh_po, and the rhigh card tc1 = -2300 ppm/K and tc2 = 2.1 ppm/K^2. The small shift on SKY130 comes from the contact resistance, which the card gives no temperature coefficient. The continuous card states tc1 = -2470 ppm/K and tc2 = 2.7 ppm/K^2 about 25 C at the kit's 2,000 Ohm per square, which is -2471.4 ppm/K and 2.713 ppm/K^2 about 27 C. The flat set also differs in value (71.629 against 70.300 kOhm at 2.85 um), because the two sets describe the head and the width offset differently.

### Resistor units on SKY130

The sizing counts every resistor in whole units of res_xhigh_po. R1, R4, R_OUT and R_PTAT are built from the 2.85 x 10 um body unit, and the trim shunts from the 0.35 x 40 um trim unit (`units` in kits/sky130.tcl). Before commit dbf7e05 the units were 2.85 x 5 um and 0.35 x 10 um. `bin/sourb fit sky130` sweeps both units in the micro-binned and the flat set over the same grid and writes them to build/sky130/fit.tcl as `dict set fit units {W L} {micro {...} flat {...}}`. The figures below come from `bin/sourb fit sky130` with ngspice-45 on the SKY130 kit named above, at commit 895017a for the present units and at commit cc5d890 for the earlier ones. Both runs repeat the width figures above to the last digit.

| W (um) | L (um) | set | R27 (kOhm) | tc1 (ppm/K) | tc2 (ppm/K^2) | commit |
| --- | --- | --- | --- | --- | --- | --- |
| 2.85 | 10 | micro-binned | 7.1480 | -1443.0 | 2.650 | 895017a |
| 2.85 | 10 | flat | 7.2052 | -6.0 | -0.162 | 895017a |
| 0.35 | 40 | micro-binned | 229.1361 | -1466.2 | 2.693 | 895017a |
| 0.35 | 40 | flat | 294.8244 | -0.4 | -0.010 | 895017a |
| 2.85 | 5 | micro-binned | 3.6396 | -1417.0 | 2.603 | cc5d890 |
| 2.85 | 5 | flat | 3.6260 | -11.9 | -0.321 | cc5d890 |
| 0.35 | 10 | micro-binned | 57.7247 | -1455.0 | 2.673 | cc5d890 |
| 0.35 | 10 | flat | 73.5462 | -1.5 | -0.040 | cc5d890 |

The sizing reads the units rather than the 100 um figures, because the layout repeats each unit as a whole segment and a resistor therefore takes the resistance at 27 C and the tc of that segment, heads included. The heads carry no temperature coefficient and weigh more in a short segment, which is why the body unit's micro-binned tc1 is -1443.0 ppm/K at 10 um and was -1417.0 ppm/K at 5 um, against -1467.3 ppm/K at 2.85 x 100 um. The sizing takes R27 from the flat set and tc1 and tc2 from the micro-binned set.

## Running it

    bin/sourb paper
    bin/sourb fit sky130
    bin/sourb fit sg13g2

Each deck runs in its own folder under build/KIT/fit/ with one ngspice thread, the current sweeps as one job list through GNU parallel (SOURB_JOBS and SOURB_PARALLEL apply as for `bin/sourb gmid`). The SKY130 fit took 13.7 s in the run at commit 843d98c, and the SG13G2 fit 3.1 s, on 8 cores. These times depend on the load of the machine. The same two commands at that commit on 3 jobs (SOURB_JOBS=3), with other work running, took 11.7 s and 4.1 s, timed around make. The runner fails on a missing ngspice, a non-zero exit, an error line in the printout, and a missing, garbled or non-finite value.
