# Device fit

The sizing step reads two numbers for each kit's junction, the extrapolated bandgap Vg0 and the saturation-current exponent eta, and the resistance and temperature coefficients of the resistors that it counts. `bin/sourb fit KIT` measures them in ngspice and writes them to build/KIT/fit.tcl. Before any kit is read, `bin/sourb paper` recomputes the model of "Smart voltage measurement systems and bandgap references" (section 2) to the paper's printed digits, so you can trust the model that the fit uses.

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

Loading the same section with `.lib` or with its includes gives identical VBE. The hsa behaviour does not, and it moves the SKY130 fit: VBE at 125 C moves by 26 uV, Vg0 by 0.1 mV and eta by 0.006 against the figures of commit 667ff21, which ran without it. The SG13G2 figures did not change.

## Junction figures

The SKY130 figures come from `bin/sourb fit sky130` at commit 513b3f5 and the SG13G2 figures from `bin/sourb fit sg13g2` at the same commit, both with ngspice-45. The SKY130 kit is sky130A of open_pdks 1.0.493 with sky130_fd_pr afc63d29f811. The SG13G2 kit is ihp-sg13g2 whose changelog heading reads [Unreleased] 2024-10-14.

| kit | m | Vg0 (V) | eta | VBE(27 C) (V) | largest residue (mV) | three-point Vg0, eta | card Vg0, eta |
| --- | --- | --- | --- | --- | --- | --- | --- |
| SKY130 | 0 | 1.1095 | 5.632 | 0.6796 | 0.003 | 1.1095, 5.631 | 1.125, 5.0 (agrees) |
| SKY130 | 1 | 1.1099 | 5.602 | 0.6796 | 0.002 | 1.1099, 5.602 | 1.125, 5.0 (agrees) |
| SG13G2 | 0 | 0.9809 | 4.145 | 0.6654 | 0.070 | 0.9815, 4.131 | 1.056, 2.30 (compared only) |
| SG13G2 | 1 | 0.9838 | 4.007 | 0.6654 | 0.061 | 0.9843, 3.995 | 1.056, 2.30 (compared only) |

The sizing values are Vg0 = 1.1097 V and eta = 5.617 on SKY130, and Vg0 = 0.9824 V and eta = 4.076 on SG13G2.

## Resistor figures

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

The sizing counts every resistor in whole units of res_xhigh_po. R1, R4, R_OUT and R_PTAT are built from the 2.85 x 5 um body unit, and the trim shunts from the 0.35 x 10 um trim unit. `bin/sourb fit sky130` sweeps both units in the micro-binned and the flat set over the same grid and writes them to build/sky130/fit.tcl as `dict set fit units {W L} {micro {...} flat {...}}`. The figures below come from `bin/sourb fit sky130` at commit cc5d890 with ngspice-45 on the SKY130 kit named above. The same run repeats the width figures above to the last digit.

| W (um) | L (um) | set | R27 (kOhm) | tc1 (ppm/K) | tc2 (ppm/K^2) |
| --- | --- | --- | --- | --- | --- |
| 2.85 | 5 | micro-binned | 3.6396 | -1417.0 | 2.603 |
| 2.85 | 5 | flat | 3.6260 | -11.9 | -0.321 |
| 0.35 | 10 | micro-binned | 57.7247 | -1455.0 | 2.673 |
| 0.35 | 10 | flat | 73.5462 | -1.5 | -0.040 |

The sizing reads the units rather than the 100 um figures, because the layout repeats each unit as a whole segment and a resistor therefore takes the resistance at 27 C and the tc of that segment, heads included. The heads carry no temperature coefficient and weigh more in a short segment, which is why the body unit's micro-binned tc1 is -1417.0 ppm/K against -1467.3 ppm/K at 2.85 x 100 um. The sizing takes R27 from the flat set and tc1 and tc2 from the micro-binned set.

## Running it

    bin/sourb paper
    bin/sourb fit sky130
    bin/sourb fit sg13g2

Each deck runs in its own folder under build/KIT/fit/ with one ngspice thread. The SKY130 fit took 9.5 s in the run above, and the SG13G2 fit about a second. The runner fails on a missing ngspice, a non-zero exit, an error line in the printout, and a missing, garbled or non-finite value.
