# Sizing on SKY130

`bin/sourb size sky130` derives every value of the SKY130 core, its trim, the amplifier and the mirrors from the device fit (build/sky130/fit.tcl), the gm/ID tables (build/sky130/gmid/), the measured mismatch (build/sky130/mismatch.tcl) and the sizing input of kits/sky130.tcl, and predicts the output curve before any netlist exists. It writes build/sky130/size.tcl for the netlist step and prints the report that this page summarises. `make` runs it after `fit` and `gmid`, and it takes about 13 s.

Every figure on this page comes from `bin/sourb size sky130` at commit 5923137, after `bin/sourb fit sky130` and `bin/sourb gmid sky130` at commit 8d0517a, whose fit and gm/ID code is the same as at 5923137. The kit is sky130A of open_pdks 1.0.493 with sky130_fd_pr afc63d29f811, simulated with ngspice-45.

The step fails, and `make` with it, when A2 is off by more than 0.05%, when the fixed TC terms alone leave no room or the budget passes 50 ppm/K, when a device leaves its inversion level, when any VDS falls below its saturation voltage at a corner, when the loop misses its bandwidth or phase margin, when the junction model's VBE1 - VBE2 differs from an ngspice operating point by more than 20 uV, or when a PNP unit's current at any corner leaves the range of the junction table. It prints the whole report before it fails, so you can see which value moved.

## Core

The branch current is

    I = VBE1/R1 + (kT/q) ln(N)/R_PTAT + (VBE1 - VBE3)/R4

and Vref = R_OUT I. The step solves these equations at each temperature, each PNP unit at its own emitter current. Q1 carries the PTAT voltage over R_PTAT(T), the eight Q2 units share their branch's current, and Q3 carries a mirror copy of the branch current less both R4 currents. Every resistor has its own unit's tc1 and tc2, and each mirror output carries a gds term, I (1 - (gds/ID) V_D). Amplifier offset and mirror and resistor mismatch enter the same equations, so the budget below uses the same solver as the prediction.

| value | result | derivation |
| --- | --- | --- |
| N | 8 | the inner 3 x 3 block of the PNP array; 1 mV of offset is 1.86% of (kT/q) ln N at N = 8 and 1.22% at N = 24 |
| R1A, R1B | 179 units, 649.06 kOhm | the branch current of 1.6 uA (sizing input), moved within 15% so that whole units give A2 |
| R4A, R4B | 32 units, 116.03 kOhm | R1/R4 of 5.68, see below |
| R_OUT | 99 units, 358.98 kOhm | A2 = 99/179 = 0.553073 against 0.553009 wanted, +0.0115% |
| R_PTAT | 21 units, 76.15 kOhm, with a fixed shunt of 30 trim units | the PTAT conductance of 14.1513 uS at mid-code, A1 = 9.185 |
| branch current | 1.672 uA at 27 C | |

The body unit is res_xhigh_po 2.85 x 5 um, 3626.0 Ohm at 27 C in the continuous models, with tc1 of -1417.0 ppm/K and tc2 of 2.603 ppm/K^2 from the micro-binned model of the same segment. R1, R4, R_OUT and R_PTAT are all made of it, so their ratios hold in both model sets. The narrow 0.35 um unit (73.5 kOhm for 10 um in the continuous set, 57.7 kOhm in the micro-binned one) carries only the trim shunts, whose share the trim corrects.

A1 is solved for zero slope of Vref at 27 C with the whole expression: the R4 branch, each unit's tc1 and tc2, Q1's current through R_PTAT(T), the junction at each unit's own current, and the gds term of the cascoded mirrors. R_OUT then sets Vref to 0.600 V at 27 C with the trim at mid-code.

The textbook ratio R1/R4 = (eta - m1)/(m1 - m3), with Q1's current exponent m1 = 1.4271 and Q3's m3 = 0.5248 at 27 C, is 4.51. It leaves 4.08 ppm/K after an exact trim. It assumes that Q3's bias does not depend on R4, but the R4 currents flow out of Q3's emitter node and make Q3's current more PTAT as R4 falls, so the ln T terms never cancel completely. The step therefore starts from the textbook ratio and takes the R1/R4 where the exactly trimmed curve is flattest, 5.68, which leaves 3.48 ppm/K (3.79 ppm/K with whole units). With Q3 biased at 40 times the branch current, the textbook ratio removes 97% of the curvature at 27 C, which `size-textbook` of tests/size.test checks.

## Junction at each device's current

The fit describes VBE of sky130_fd_pr__pnp_05v5_W3p40L3p40 as the analytic junction of Vg0 1.1097 V and eta 5.617 at 1 uA, plus a correction table over the emitter current from 10 nA to 10 uA that doc/device_fit.md describes. The corrected junction lies within 0.0148 mV of ngspice at every swept current and temperature. At the design's own currents the pair's VBE difference lies 0.51 to 0.95 mV above (kT/q) ln N, because the recombination part of the base current weighs more in the smaller Q2 units.

| T (C) | Q1 (uA) | Q2 unit (nA) | VBE1 - VBE2, model (mV) | (kT/q) ln N (mV) | excess (uV) |
| --- | --- | --- | --- | --- | --- |
| -40 | 0.5407 | 67.59 | 42.2886 | 41.7787 | 509.9 |
| 27 | 0.7703 | 96.28 | 54.4272 | 53.7846 | 642.6 |
| 125 | 1.1549 | 144.36 | 72.2929 | 71.3455 | 947.4 |

An ngspice operating point of two units at Q1's and one Q2 unit's current at 27 C gives 54.4271 mV, so the model lies 0.02 uV from it, against a limit of 20 uV. Over the five corners and -40 to 125 C at tt, the unit currents run from 58.79 nA (Q2 at ss_cold_lowv) to 1.9488 uA (Q3 at ss_reslow_hot_highv), inside the table.

## Trim

The trim adds binary shunts of the narrow unit in parallel with R_PTAT. R_PTAT alone moves its conductance in steps of one body unit, about 5%, which would set the trim step, so a fixed shunt of 30 trim units makes up the conductance at code 0. The untrimmed spread at 27 C is 1.925% of Vref: 3.3 sigma of the mismatch terms below plus 0.690% from the corner shifts that kits/sky130.tcl states (VBE of the PNP +4.1 mV at ss and -4.8 mV at ff, every resistor ±15%). That needs ±3.68% of the PTAT conductance.

| item | value |
| --- | --- |
| shunts, bit 4 to bit 0 | 24, 48, 96, 192 and 384 trim units (23.2 to 370.9 times R_PTAT) |
| mid-code | 16, +0.007% off the exact conductance |
| step | 0.250% of the PTAT conductance, 0.131% of Vref |
| range | -4.00% to +3.76% of the PTAT conductance |

The switches, their on-resistance check at five corners and the trim netlist are the next step, so `sourb:size:trim` stays pending.

## Amplifier and mirrors

The amplifier is the folded cascode of Figure 14(b) of "Smart voltage measurement systems and bandgap references" (section 5.2): an nfet_01v8_lvt input pair in weak inversion whose drains fold into PMOS current sources MS1 and MS2 near VDD, PMOS cascodes MF1 and MF2, and an NMOS mirror ML1 and ML2 at the bottom, whose output drives the core mirror gate. A five-transistor OTA with a PMOS load does not fit, because the core mirror gate sits near 0.24 V at 1.62 V, ss and -40 C, below the input pair's source.

| role | instances | device | W (um) | L (um) | fingers x width (um) | stack | I (uA) | gm/ID (/V) | VGS (V) | Vdsat (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| input | MI1, MI2 | nfet_01v8_lvt | 648.70 | 8.10 | 130 x 4.99 | 1 | 3.343 | 26.04 | 0.354 | 0.042 |
| source | MS1, MS2 | pfet_01v8 | 74.40 | 30.10 | 20 x 3.72 | 2 | 4.179 | 7.50 | 1.253 | 0.209 |
| source bias | MSB | pfet_01v8 | 7.44 | 30.10 | 2 x 3.72 | 2 | 0.418 | 7.50 | 1.253 | 0.209 |
| folded cascode | MF1, MF2 | pfet_01v8 | 6.20 | 4.85 | 2 x 3.10 | 1 | 0.836 | 12.00 | 1.146 | 0.132 |
| load | ML1, ML2 | nfet_01v8 | 5.74 | 43.50 | 2 x 2.87 | 3 | 0.836 | 7.51 | 0.773 | 0.220 |
| mirror | MP1, MP2, MP3 | pfet_01v8 | 56.16 | 61.60 | 12 x 4.68 | 4 | 1.672 | 7.00 | 1.267 | 0.226 |
| Q3 bias | MP4 | pfet_01v8 | 14.04 | 15.40 | 3 x 4.68 | 1 | 1.672 | 7.18 | 1.262 | 0.213 |
| reference | MP5 | pfet_01v8 | 4.68 | 15.40 | 1 x 4.68 | 1 | 0.418 | 8.54 | 1.225 | 0.185 |
| cascode | MC1 to MC4 | pfet_01v8 | 8.70 | 3.45 | 2 x 4.35 | 1 | 1.672 | 12.00 | 1.143 | 0.134 |
| reference cascode | MC5 | pfet_01v8 | 4.35 | 3.45 | 1 x 4.35 | 1 | 0.418 | 14.41 | 1.091 | 0.101 |
| cascode bias | MPB | pfet_01v8 | 1.00 | 15.40 | 2 x 0.50 | 1 | 0.418 | 4.35 | 1.469 | 0.376 |
| bias unit | MN | nfet_01v8 | 2.02 | 4.00 | 2 x 1.01 | 1 | 0.418 | 18.03 | 0.612 | 0.089 |

MP5 carries a quarter of the branch current into the NMOS bias diode (one bias unit). The tail is 16 bias units of 0.418 uA, so each input device carries half of it, 3.343 uA. Each folded cascode carries 2 units, and one unit each feeds MPB and MSB. The cascode gates share one bias from MPB, which drops the cascode's VGS plus the mirror's Vdsat and 0.1 V. MP4 and MP5 need no matching, so they are a quarter of the mirror's L and W, which keeps their gates off the loop's dominant node. The input pair is drawn at W/L of 80, so that its source sits as high as weak inversion allows. Every matched area, the cascodes' and the folded cascodes' included, comes from the budget below, and the cascodes are never shorter than 1 um. Each row is read at the sizing's own VDS for the role at tt.

## Margins

Each margin is VDS minus the saturation voltage, the larger of the model's Vdsat and 4 kT/q, in mV. The core is solved at each corner's temperature with its resistor and junction shifts, and each device is read from its corner's table at its own current and at the VDS where it works.

| corner | mirror | cascode A | cascode B | cascode out | cascode Q3 | cascode bias | bias sink | source sink | tail | input | source | fold diode | fold out | load out |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 101.5 | 668.4 | 668.4 | 741.0 | 652.7 | 729.8 | 227.8 | 448.9 | 216.8 | 1053.3 | 116.7 | 577.1 | 806.0 | 323.1 |
| ss_cold_lowv | 74.7 | 469.5 | 469.5 | 661.5 | 452.5 | 603.4 | 53.3 | 226.9 | 289.3 | 918.4 | 88.1 | 487.8 | 968.1 | 140.4 |
| ff_hot_lowv | 140.9 | 524.0 | 524.0 | 414.1 | 511.6 | 455.1 | 34.7 | 326.0 | 85.5 | 832.9 | 158.6 | 241.5 | 574.8 | 130.4 |
| ss_reslow_hot_highv | 142.4 | 866.0 | 866.0 | 760.7 | 853.4 | 771.4 | 363.6 | 660.7 | 56.6 | 1215.0 | 161.0 | 555.3 | 590.8 | 460.0 |
| ff_reshigh_cold_highv | 74.6 | 843.1 | 843.1 | 1030.7 | 826.3 | 1001.3 | 439.4 | 609.8 | 322.4 | 1248.7 | 87.4 | 887.0 | 950.1 | 525.9 |

The least margin is the bias sink's at ff_hot_lowv, 34.7 mV: the NMOS unit under MPB sits at VDD less the diode's VGS of about 1.47 V, which is high because MPB runs at gm/ID of 4.35. The tail keeps 56.6 mV at ss_reslow_hot_highv. The tables hold VSB = 0, so the input pair's body effect is not in these figures. Its source sits 0.1 to 0.3 V above VSS, which raises its VGS by some tens of mV and takes that from the tail margin at 125 C. The schematic benches measure it.

## Working points and the gds term

The step reads each device first at its role's VDS and then where it works, from the core's node voltages and the other devices' VGS, until the VGS settle within 1 uV. The tables hold 13 VDS values from 0.1 to 1.8 V, and a VDS between two of them is read from both (doc/device_tables_sky130.md).

| corner | VDS mirror (V) | VDS cascode at node A (V) | VDS source (V) | VDS folded cascode (V) | gds/ID mirror (/V) | gds/ID cascode (/V) | gds/ID source (/V) | gds term (/V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.325 | 0.802 | 0.323 | 0.710 | 0.03606 | 0.01096 | 0.05109 | 3.29e-05 |
| ss_cold_lowv | 0.252 | 0.575 | 0.252 | 0.592 | 0.07049 | 0.01551 | 0.09579 | 7.16e-05 |
| ff_hot_lowv | 0.431 | 0.698 | 0.427 | 0.414 | 0.01717 | 0.01377 | 0.02521 | 2.57e-05 |
| ss_reslow_hot_highv | 0.437 | 1.043 | 0.434 | 0.731 | 0.01682 | 0.00862 | 0.02453 | 1.6e-05 |
| ff_reshigh_cold_highv | 0.250 | 0.946 | 0.248 | 0.990 | 0.07075 | 0.00984 | 0.09818 | 4.49e-05 |

The gds term is the mirror's gds/ID times the cascode's gds/gm. A1 and the prediction take its tt value, 3.29e-05 per volt. The step repeats the sizing pass until that value settles within 1%. The budget's cascode terms take the greatest gds/ID over the corners, 0.0707 per volt for the mirror and 0.0982 per volt for the sources, both at ff_reshigh_cold_highv, where the mirror sits only 74.6 mV above its Vdsat.

## Loop and compensation

The loop runs from the amplifier into the mirror gate, through MP1 and MP2 into nodes A and B, and back to the amplifier's inputs. The amplifier raises the mirror gate when V(B) rises, so node B, with the higher impedance (R_PTAT plus Q2), carries the negative feedback and node A (Q1) the positive one. The loop's transconductance is gm of the input pair times gm of the mirror times the difference of the node impedances, with the input gates' capacitance on both nodes and the pole and zero of the amplifier's own mirror. The mirror gates are the dominant capacitance, 58.03 pF, so the step caps the mirror area where the slowest corner still reaches the bandwidth that settling in 20 us to 1% needs, ln(100)/(2 pi 20 us) = 36.6 kHz, sized for 40.3 kHz. The capacitor from the mirror gate to VDD is 31.88 pF.

The input gates load node B, whose time constant is twice node A's, and the difference of the two impedances cancels near the unity-gain frequency. A capacitor of 13.45 pF from node A to VSS makes the two small-signal time constants equal. DR-25 of the design review shows that it holds the start-up near the injector's threshold, so the start-up step reworks it. Both capacitors are sky130_fd_pr__cap_mim_m3_1, 22,660 um2 at 2 fF/um2.

| corner | unity gain (kHz) | node A (kOhm) | node B (kOhm) | load mirror pole (kHz) | phase margin (degrees) |
| --- | --- | --- | --- | --- | --- |
| tt | 49.6 | 25.0 | 50.6 | 398.8 | 74.8 |
| ss_cold_lowv | 56.9 | 31.9 | 64.4 | 416.8 | 69.3 |
| ff_hot_lowv | 40.6 | 18.8 | 38.1 | 377.7 | 79.7 |
| ss_reslow_hot_highv | 40.3 | 18.8 | 38.1 | 373.2 | 79.7 |
| ff_reshigh_cold_highv | 57.2 | 31.9 | 64.4 | 420.9 | 69.2 |

This is an estimate. It leaves out the junction capacitance of the PNPs and the drain capacitance of the cascodes and the folding nodes. The loop bench measures the phase margin and fails when the low-frequency loop gain is positive feedback.

## TC budget

The budget is taken after one trim at 27 C. The fixed terms come first: the A2 error, the curvature residue of the exactly trimmed curve and half a trim step, each as a box TC from the solver. The remainder of 50 ppm/K, divided by 3.3, is shared among the mismatch terms per sigma. The resistor terms follow from the unit counts. The amplifier, mirror and cascode areas follow from the room that is left, shared so that the weighted area is least, with the mirror capped by the loop bandwidth. The sum is taken again after the devices are drawn in whole fingers and units.

| term | ppm/K | sigma | sensitivity |
| --- | --- | --- | --- |
| A2 error (fixed) | 0.34 | | |
| curvature residue (fixed) | 3.79 | | |
| half a trim step (fixed) | 1.94 | | |
| MI1 to MI2 | 6.81 | 0.1072 mV at the input | 63.48 ppm/K per mV |
| MS1 to MS2 | 4.37 | 0.0689 mV at the input | 63.48 ppm/K per mV |
| ML1 to ML2 | 1.42 | 0.0224 mV at the input | 63.48 ppm/K per mV |
| MF1 to MF2 | 0.49 | 0.0078 mV at the input | 63.48 ppm/K per mV |
| MP1 to MP2 | 6.03 | 0.1078% of the current | 55.90 ppm/K per % |
| MP3 to MP1 | 3.21 | 0.1078% of the current | 29.75 ppm/K per % |
| MP4 to MP1 | 0.35 | 0.3216% of the current | 1.09 ppm/K per % |
| MC1 to MC2 | 0.65 | 0.0117% of the current | 55.90 ppm/K per % |
| MC3 to MC1 | 0.35 | 0.0117% of the current | 29.75 ppm/K per % |
| MC4 to MC1 | 0.01 | 0.0117% of the current | 1.09 ppm/K per % |
| R_OUT to R1 | 4.29 | 0.1443% of the ratio | 29.75 ppm/K per % |
| R1A to R1B | 6.24 | 0.1343% of the resistance | 46.47 ppm/K per % |
| R4A to R4B | 1.62 | 0.3177% of the resistance | 5.11 ppm/K per % |
| total | 6.08 + 3.3 x 13.23 = 49.74 | | |

The amplifier's devices are referred to its input: the sources and the loads by their gm over the input pair's, and a folded cascode's VT difference by the current it moves in its source, gds/ID of the source times the source's current over the input pair's gm. A cascode's VT difference moves its mirror's drain, so the mirror's current moves by the mirror's gds/ID times that difference. MP4 biases Q3 and reaches the output through R4. The Pelgrom coefficients are the sizing coefficients of build/sky130/mismatch.tcl, the greatest of the two measured ones and the stated one (doc/device_tables_sky130.md). A difference between R1A and R1B splits the current between Q1 and Q2 as an offset does, and at 46 ppm/K per % it weighs nearly as much as MP1 to MP2.

## Supply current and area

The supply current at 27 C is 16.30 uA against the 20 uA row: MP1 to MP4 1.672 uA each, MP5, MPB and MSB 0.418 uA each, and MS1 and MS2 4.179 uA each.

The drawn area is 61,131 um2: resistors 10,432, transistors 26,742, PNP array 1,296 and capacitors 22,660. Routing, spacing and guard rings are not counted. This misses the 40,000 um2 stretch row, which gates nothing. The budget sets the transistor area and the loop sets the capacitors, which can be placed over other devices.

## Predicted curve

The prediction is made at mid-code at tt from -40 to 125 C in 5 C steps, with no simulation of the core, for each resistor set of the fit. The sizing set is the continuous resistance with the micro-binned tc, which the design is sized for. The micro-binned set is what the own tempco check will simulate, flat is what signoff simulates, and stated applies the -2471 ppm/K that the continuous card states and ngspice drops. V0 is the tangent intercept at 0 K of the 27 C tangent. For R1 I it is the reference paper's V_ref of section 2.

| set | Vref at 27 C (V) | TC (ppm/K) | V0 of Vref (V) | V0 of R1 I (V) | TC after exact trim (ppm/K) | V0 after trim (V) | A1 after trim |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sizing | 0.60009 | 1.86 | 0.59981 | 1.08449 | 2.31 | 0.59980 | 9.1831 |
| micro-binned | 0.60634 | 29.51 | 0.60040 | 1.08555 | 1.97 | 0.59975 | 9.1845 |
| flat | 0.60009 | 34.47 | 0.60550 | 1.09477 | 34.91 | 0.60549 | 9.1831 |
| stated | 0.60009 | 23.99 | 0.59605 | 1.07768 | 23.55 | 0.59604 | 9.1831 |

The TC after trim moves by -0.0205 ppm/K per ppm/K of tc1 between the micro-binned and the stated coefficient. Under signoff's flat resistors the trimmed curve reads 34.91 ppm/K, within the 50 ppm/K row but outside the 15 ppm/K stretch row, mostly as a slope that one trim at 27 C does not see.

| T (C) | sizing (V) | micro-binned (V) | flat (V) | stated (V) |
| --- | --- | --- | --- | --- |
| -40 | 0.60015 | 0.60512 | 0.60118 | 0.59959 |
| -25 | 0.60010 | 0.60536 | 0.60094 | 0.59962 |
| -10 | 0.60008 | 0.60563 | 0.60071 | 0.59970 |
| 5 | 0.60007 | 0.60591 | 0.60047 | 0.59983 |
| 20 | 0.60008 | 0.60620 | 0.60021 | 0.60000 |
| 35 | 0.60010 | 0.60650 | 0.59994 | 0.60020 |
| 50 | 0.60011 | 0.60679 | 0.59965 | 0.60044 |
| 65 | 0.60011 | 0.60708 | 0.59933 | 0.60070 |
| 80 | 0.60011 | 0.60735 | 0.59899 | 0.60098 |
| 95 | 0.60008 | 0.60761 | 0.59861 | 0.60129 |
| 110 | 0.60004 | 0.60784 | 0.59821 | 0.60162 |
| 125 | 0.59996 | 0.60804 | 0.59777 | 0.60196 |

The report prints every 5 C step. The prediction takes any PTAT conductance, so the acceptance step can predict at the trim code that the tempco bench chose.

The slope at 27 C is compared at one point with a closed form from the fitted Vg0 and eta: with the analytic junction alone, the R4 branch open, no resistor tc and no gds term, the slope is A2 (dVBE1/dT + A1 (k/q) ln N), with dVBE1/dT of eq. (11) at m = 1. The curve gives -115.259 uV/K and the closed form -115.259 uV/K. The step fails when they differ by more than 2%.

## Tests

tests/size.test holds the cases of the step, each printing its progress under `make test`.

| case | checks |
| --- | --- |
| `size-a1-closed-form` | A1 = -(dVBE1/dT)/((k/q) ln N) with no R4 and no resistor tc |
| `size-a1-tc1`, `size-a1-tc1-sign` | A1 moves by Tr tc1 / (ln N + 1/A1) for tc1 of -1470 and +1000 ppm/K (DR-2) |
| `size-gds-term` | gds/ID of 0.01 per volt tilts the trimmed curve by the closed-form figure of 21.0 ppm/K (DR-3) |
| `size-gds-term-cascode`, `size-drains` | the gds term of a cascoded mirror, and the working VDS of every role from node voltages and VGS worked out in the test (DR-28) |
| `size-gds-worst-first`, `size-gds-worst-last`, `size-gds-worst-garbled`, `size-gds-worst-missing`, `size-gds-worst-empty` | the greatest gds/ID over the corners in both orders, and a garbled, missing or empty input (DR-28) |
| `size-fold-ratio` | a folded cascode's VT difference referred to the input against its closed form |
| `size-budget-cascode-under`, `size-budget-cascode-past` | a cascode term that alone brings the budget to 49.99 ppm/K passes and to 50.01 ppm/K fails (DR-28) |
| `size-pair-inside`, `size-pair-past-high`, `size-pair-past-low`, `size-pair-garbled` | the model's VBE1 - VBE2 19.9 uV from ngspice passes, 20.1 uV either way fails, and a garbled figure fails (DR-29) |
| `size-coverage-*` | the least and greatest unit currents in both orders, a Q2 unit just under and a Q3 unit just over the junction table, and a garbled or empty input (DR-29) |
| `size-area-meets`, `size-area-misses`, `size-area-garbled` | 39,999 um2 meets the 40,000 um2 stretch row, 40,001 um2 misses it, and a garbled area fails (DR-31) |
| `size-hand-slope`, `size-hand-slope-sign` | the printed closed-form check, and that a swapped sign or a factor of 2 is told apart |
| `size-textbook`, `size-textbook-exponents` | the textbook R1/R4 removes the curvature at 27 C when Q3's bias dwarfs the R4 currents |
| `size-ratio-*`, `size-offset-error`, `size-design-n-one` | N of 1, 0, -8 or a word is rejected, and the offset-referred error of N = 8 and 24 (DR-8) |
| `size-a2-under`, `size-a2-past`, `size-a2-past-low` | an A2 error of 0.049% passes, 0.051% either way fails (DR-13) |
| `size-budget-under`, `size-budget-past`, `size-budget-no-room` | a budget of 49.99 ppm/K passes, 50.01 ppm/K fails, fixed terms of 50 ppm/K leave no room (DR-4, DR-20) |
| `size-budget-largest-first`, `size-budget-largest-last`, `size-budget-garbled` | the largest term in both orders, and a garbled term |
| `size-allocate*` | the shared areas fill the room, a fixed area first, and one that fills the room fails |
| `size-shunts*`, `size-members*` | the trim reaches its range with the mid-code on the exact conductance, and the codes switch the right shunts |
| `size-tail-above`, `size-tail-below`, `size-tail-vdsat` | the tail margin 1 mV above and below zero at 125 C (DR-17) |
| `size-margin-just-above`, `size-margin-just-below`, `size-worst-first`, `size-worst-last`, `size-worst-garbled` | a margin of ±0.1 mV, the worst corner in both orders, and a garbled margin |
| `size-inversion-*` | an input pair at gm/ID of 19.99 fails, a mirror at 8.01 fails |
| `size-loop-*` | the unity-gain frequency against gm gm (rB - rA)/(2 pi C), the balanced node A, and the bandwidth and phase checks |
| `size-stack`, `size-fingers`, `size-bracket` | the rounding of L to stacks and of W to fingers, and an L outside the tables |
| `size-nokit`, `size-nokit-command`, `size-missing-fit`, `size-garbled-fit`, `size-garbled-table`, `size-missing-coefficient` | the kit name nokit, a missing or garbled fit file, a garbled gm/ID table and a missing mismatch coefficient, each with a clear error |

The spec-row reader that gives the area's stretch row is covered by `kit-spec-max*` of tests/kit.test, the junction table by the `fit-*` cases of tests/fit.test, and the reading between VDS sweeps by tests/transistor.test.
