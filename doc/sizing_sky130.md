# Sizing on SKY130

`bin/sourb size sky130` derives every value of the SKY130 core, its trim, the amplifier and the mirrors from the device fit (build/sky130/fit.tcl), the gm/ID tables (build/sky130/gmid/), the measured mismatch (build/sky130/mismatch.tcl) and the sizing input of kits/sky130.tcl, and predicts the output curve before any netlist exists. It writes build/sky130/size.tcl for the netlist step and prints the report that this page summarises. `make` runs it after `fit` and `gmid`, and it takes about 3 s.

Every figure on this page comes from `bin/sourb size sky130` at commit cc5d890, after `bin/sourb fit sky130` and `bin/sourb gmid sky130` at the same commit, with ngspice-45 on sky130A of open_pdks 1.0.493 with sky130_fd_pr afc63d29f811.

The step fails, and `make` with it, when A2 is off by more than 0.05%, when the fixed TC terms alone leave no room or the budget passes 50 ppm/K, when a device leaves its inversion level, when any VDS falls below its saturation voltage at a corner, or when the loop misses its bandwidth or phase margin. It prints the whole report before it fails, so you can see which value moved.

## Core

The branch current is

    I = VBE1/R1 + (kT/q) ln(N)/R_PTAT + (VBE1 - VBE3)/R4

and Vref = R_OUT I. The step solves these equations at each temperature with the fitted junction, VBE(I, T) = Vg0 (1 - T/Tr) + VBE(Tr) T/Tr - eta (kT/q) ln(T/Tr) + (kT/q) ln(I/1 uA), for each transistor at its own current. Q1 carries the PTAT voltage over R_PTAT(T), Q2 the same current over N units, and Q3 a mirror copy of the branch current less both R4 currents. Every resistor has its own unit's tc1 and tc2, and each mirror output carries a gds term, I (1 - (gds/ID) V_D). Amplifier offset and mirror and resistor mismatch enter the same equations, so the budget below uses the same solver as the prediction.

| value | result | derivation |
| --- | --- | --- |
| N | 8 | the inner 3 x 3 block of the PNP array; 1 mV of offset is 1.86% of (kT/q) ln N at N = 8 and 1.22% at N = 24 |
| R1A, R1B | 184 units, 667.19 kOhm | the branch current of 1.6 uA (sizing input), moved within 15% so that whole units give A2 |
| R4A, R4B | 26 units, 94.28 kOhm | R1/R4 of 6.99, see below |
| R_OUT | 104 units, 377.11 kOhm | A2 = 104/184 = 0.565217 against 0.565274 wanted, -0.010% |
| R_PTAT | 21 units, 76.15 kOhm, with a fixed shunt of 345 trim units | the PTAT conductance of 13.6949 uS at mid-code, A1 = 9.137 |
| branch current | 1.59 uA at 27 C | |

The body unit is res_xhigh_po 2.85 x 5 um, 3626.0 Ohm at 27 C in the continuous models, with tc1 of -1417.0 ppm/K and tc2 of 2.603 ppm/K^2 from the micro-binned model of the same segment. R1, R4, R_OUT and R_PTAT are all made of it, so their ratios hold in both model sets, whose resistance of this unit differs by 0.4%. The narrow 0.35 um unit differs by 27% between the sets (73.5 and 57.7 kOhm for 10 um), so it carries only the trim shunts, whose share the trim corrects.

A1 is solved for zero slope of Vref at 27 C with the whole expression: the R4 branch, each unit's tc1 and tc2, Q1's current through R_PTAT(T), and the gds term of the cascoded mirrors (0.00278 per volt, from the mirror's gds/ID times the cascode's gds/gm). R_OUT then sets Vref to 0.600 V at 27 C with the trim at mid-code.

The textbook ratio R1/R4 = (eta - m1)/(m1 - m3), with Q1's current exponent m1 = 1.425 and Q3's m3 = 0.557 at 27 C, is 4.53. It leaves 7.74 ppm/K after an exact trim. It assumes that Q3's bias does not depend on R4, but in this core the R4 currents flow out of Q3's emitter node and take 15 to 21% of MP4's current between 125 and -40 C, so Q3's current grows more PTAT as R4 falls and the ln T terms never cancel completely. The step therefore starts from the textbook ratio and takes the R1/R4 where the exactly trimmed curve is flattest, 6.99, which leaves 5.08 ppm/K (4.88 ppm/K with whole units). With Q3 biased at 40 times the branch current, the textbook ratio removes 97% of the curvature at 27 C, which `size-textbook` of tests/size.test checks.

## Trim

The trim adds binary shunts of the narrow unit in parallel with R_PTAT. R_PTAT alone moves its conductance in steps of one body unit, about 5%, which would set the trim step, so a fixed shunt of 345 trim units makes up the conductance at code 0. The untrimmed spread at 27 C is 1.890% of Vref: 3.3 sigma of the mismatch terms below plus 0.691% from the corner shifts that kits/sky130.tcl states (VBE of the PNP +4.1 mV at ss and -4.8 mV at ff, every resistor ±15%). That needs ±3.58% of the PTAT conductance.

| item | value |
| --- | --- |
| shunts, bit 4 to bit 0 | 26, 52, 104, 208 and 416 trim units (25.1 to 401.8 times R_PTAT) |
| mid-code | 16, 0.000% off the exact conductance |
| step | 0.239% of the PTAT conductance, 0.126% of Vref |
| range | -3.82% to +3.58% of the PTAT conductance |

The switches, their on-resistance check at five corners and the trim netlist are the next step, so `sourb:size:trim` stays pending.

## Amplifier and mirrors

The plan named a five-transistor OTA with a PMOS mirror load. Its output drives the core mirror gate, which sits at VDD - |VGS| = 0.24 V at 1.62 V, ss and -40 C, because pfet_01v8 needs about 1.38 V of VGS there at gm/ID of 8. The source of the NMOS input pair sits near 0.30 V at that corner, so the pair's drain would lie below its source. The amplifier is therefore the folded cascode of Figure 14(b) of "Smart voltage measurement systems and bandgap references" (section 5.2): an nfet_01v8_lvt input pair in weak inversion whose drains fold into PMOS current sources MS1 and MS2 near VDD, PMOS cascodes MF1 and MF2, and an NMOS mirror ML1 and ML2 at the bottom, whose output drives the core mirror gate.

| role | instances | device | W (um) | L (um) | fingers x width (um) | stack | I (uA) | gm/ID (/V) | VGS (V) | Vdsat (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| input | MI1, MI2 | nfet_01v8_lvt | 825.02 | 10.30 | 166 x 4.97 | 1 | 1.594 | 26.13 | 0.352 | 0.041 |
| source | MS1, MS2 | pfet_01v8 | 92.80 | 39.00 | 20 x 4.64 | 2 | 3.984 | 7.50 | 1.253 | 0.212 |
| source bias | MSB | pfet_01v8 | 9.28 | 39.00 | 2 x 4.64 | 2 | 0.398 | 7.50 | 1.253 | 0.212 |
| folded cascode | MF1, MF2 | pfet_01v8 | 1.18 | 1.00 | 2 x 0.59 | 1 | 0.797 | 12.05 | 1.119 | 0.141 |
| load | ML1, ML2 | nfet_01v8 | 7.14 | 56.55 | 2 x 3.57 | 3 | 0.797 | 7.51 | 0.774 | 0.222 |
| mirror | MP1, MP2, MP3 | pfet_01v8 | 51.24 | 59.10 | 12 x 4.27 | 3 | 1.594 | 7.00 | 1.267 | 0.226 |
| Q3 bias | MP4 | pfet_01v8 | 12.84 | 14.80 | 3 x 4.28 | 1 | 1.594 | 7.17 | 1.262 | 0.213 |
| reference | MP5 | pfet_01v8 | 4.28 | 14.80 | 1 x 4.28 | 1 | 0.398 | 8.53 | 1.225 | 0.185 |
| cascode | MC1 to MC4 | pfet_01v8 | 2.34 | 1.00 | 2 x 1.17 | 1 | 1.594 | 12.02 | 1.119 | 0.141 |
| reference cascode | MC5 | pfet_01v8 | 1.17 | 1.00 | 1 x 1.17 | 1 | 0.398 | 14.42 | 1.067 | 0.108 |
| cascode bias | MPB | pfet_01v8 | 1.02 | 14.80 | 2 x 0.51 | 1 | 0.398 | 4.60 | 1.445 | 0.357 |
| bias unit | MN | nfet_01v8 | 1.92 | 4.00 | 2 x 0.96 | 1 | 0.398 | 18.02 | 0.612 | 0.089 |

MP5 carries a quarter of the branch current into the NMOS bias diode (one bias unit). The tail is 16 bias units (6.37 uA), each folded cascode carries 2 units, and one unit each feeds MPB and MSB. The cascode gates share one bias from MPB, which drops the cascode's VGS plus the mirror's Vdsat and 0.1 V. MP4 and MP5 need no matching, so they are a quarter of the mirror's L and W, which keeps their gates off the loop's dominant node. The input pair is drawn at W/L of 80, so that its source sits as high as weak inversion allows, and its area comes from the budget. The matched areas come from the budget below. Lengths between the tables' L are read at the same ID/W times L from the two tables about them, interpolated in ln L.

## Margins

Each margin is VDS minus the saturation voltage, the larger of the model's Vdsat and 4 kT/q, in mV. The core is solved at each corner's temperature with its resistor and junction shifts, and each device is read from its corner's table at its own current.

| corner | mirror | cascode A | cascode B | cascode out | cascode Q3 | cascode bias | bias sink | source sink | tail | input | source | fold diode | fold out | load out |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 99.7 | 661.2 | 661.2 | 732.9 | 646.8 | 720.7 | 251.5 | 443.9 | 216.7 | 1049.9 | 114.9 | 558.6 | 799.5 | 311.6 |
| ss_cold_lowv | 77.2 | 461.4 | 461.4 | 653.0 | 445.6 | 593.6 | 71.9 | 225.0 | 290.4 | 913.4 | 89.3 | 475.1 | 958.7 | 135.6 |
| ff_hot_lowv | 122.1 | 519.9 | 519.9 | 408.9 | 508.8 | 448.9 | 66.3 | 305.7 | 86.6 | 831.7 | 142.7 | 191.1 | 587.5 | 73.0 |
| ss_reslow_hot_highv | 116.0 | 867.1 | 867.1 | 760.6 | 855.7 | 770.9 | 395.9 | 638.7 | 55.2 | 1222.8 | 137.1 | 507.6 | 611.3 | 397.8 |
| ff_reshigh_cold_highv | 81.7 | 830.9 | 830.9 | 1018.0 | 815.2 | 987.1 | 457.7 | 608.0 | 320.9 | 1241.1 | 93.7 | 869.8 | 936.0 | 521.3 |

The least margin is the tail's at ss_reslow_hot_highv, 55.2 mV, and the output mirror's cascode keeps 408.9 mV at VDD - Vref. The tables hold VSB = 0, so the input pair's body effect is not in these figures. Its source sits 0.1 to 0.3 V above VSS, which raises its VGS by some tens of mV and takes that from the tail margin at 125 C. The schematic benches of the next step measure it.

## Loop and compensation

The loop runs from the amplifier into the mirror gate, through MP1 and MP2 into nodes A and B, and back to the amplifier's inputs. Its transconductance is gm of the input pair times gm of the mirror times the difference of the node impedances, node B (R_PTAT plus Q2) less node A (Q1), with the input gates' capacitance on both nodes and the pole and zero of the amplifier's own mirror. The mirror gates are the dominant capacitance, 50.80 pF, so the step caps the mirror area where the slowest corner still reaches the bandwidth that settling in 20 us to 1% needs, ln(100)/(2 pi 20 us) = 36.6 kHz, sized for 40.3 kHz. The added capacitor from the mirror gate to VDD is the least, 1.00 pF.

The input gates load node B, whose time constant is twice node A's, and the difference of the two impedances cancels near the unity-gain frequency. A capacitor of 19.13 pF from node A to VSS makes the two time constants equal, so one pole remains. Both capacitors are sky130_fd_pr__cap_mim_m3_1, 10,063 um2 at 2 fF/um2, which the layout can place over the resistors.

| corner | unity gain (kHz) | node A (kOhm) | node B (kOhm) | phase margin (degrees) |
| --- | --- | --- | --- | --- |
| tt | 58.0 | 24.6 | 46.8 | 62.6 |
| ss_cold_lowv | 68.6 | 31.4 | 59.6 | 53.6 |
| ff_hot_lowv | 41.0 | 18.6 | 35.3 | 71.6 |
| ss_reslow_hot_highv | 40.2 | 18.6 | 35.3 | 71.7 |
| ff_reshigh_cold_highv | 68.8 | 31.4 | 59.6 | 53.6 |

This is an estimate. It leaves out the junction capacitance of the PNPs, the drain capacitance of the cascodes and the folding nodes, and the positive feedback through node B at low frequency. The loop bench of the specification measures the phase margin.

## TC budget

The budget is taken after one trim at 27 C. The fixed terms come first: the A2 error, the curvature residue of the exactly trimmed curve and half a trim step, each as a box TC from the solver. The remainder of 50 ppm/K, divided by 3.3, is shared among the mismatch terms per sigma. The resistor terms follow from the unit counts. The amplifier and mirror areas follow from the room that is left, shared so that the weighted area is least, with the mirror capped by the loop bandwidth. The sum is taken again after the devices are drawn in whole fingers and units.

| term | ppm/K | sigma | sensitivity |
| --- | --- | --- | --- |
| A2 error (fixed) | 0.29 | | |
| curvature residue (fixed) | 4.88 | | |
| half a trim step (fixed) | 1.82 | | |
| amplifier offset | 7.30 | 0.1017 mV | 71.79 ppm/K per mV |
| MP1 to MP2 | 6.43 | 0.1152% | 55.84 ppm/K per % |
| MP3 to MP1 | 3.32 | 0.1152% | 28.82 ppm/K per % |
| R_OUT to R1 | 4.07 | 0.1411% | 28.82 ppm/K per % |
| R1A to R1B | 6.39 | 0.1325% | 48.27 ppm/K per % |
| R4A to R4B | 2.24 | 0.3524% | 6.35 ppm/K per % |
| total | 6.99 + 3.3 x 12.96 = 49.77 | | |

The offset sigma includes the sources and the loads of the folded cascode, referred to the input by their gm over the input pair's. The Pelgrom coefficients are the sizing coefficients of build/sky130/mismatch.tcl, the greatest of the two measured ones and the stated one (doc/device_tables_sky130.md). R1A to R1B and R4A to R4B are not in the plan's table. A difference between R1A and R1B splits the current between Q1 and Q2 as an offset does, and at 48 ppm/K per % it weighs as much as MP1 to MP2.

## Supply current and area

The supply current at 27 C is 15.53 uA against the 20 uA row: MP1 to MP4 1.591 uA each, MP5, MPB and MSB 0.398 uA each, and MS1 and MS2 3.984 uA each.

The drawn area is 58,069 um2: resistors 11,795, transistors 34,915, PNP array 1,296 and capacitors 10,063. Routing, spacing and guard rings are not counted. This passes the 40,000 um2 stretch row, which gates nothing. The budget sets it. The input pair alone takes 17,000 um2, because the measured lvt coefficient (7.77 mV um for a pair) and the offset sensitivity of 72 ppm/K per mV leave it 0.10 mV of sigma, and the mirrors take 9,100 um2. The capacitors can be placed over other devices.

## Predicted curve

The prediction is made at mid-code at tt from -40 to 125 C in 5 C steps, with no simulation of the core, for each resistor set of the fit. The sizing set is the continuous resistance with the micro-binned tc, which the design is sized for. The micro-binned set is what the own tempco check will simulate, flat is what signoff simulates, and stated applies the -2471 ppm/K that the continuous card states and ngspice drops. V0 is the tangent intercept at 0 K of the 27 C tangent. For R1 I it is the reference paper's V_ref of section 2.

| set | Vref at 27 C (V) | TC (ppm/K) | V0 of Vref (V) | V0 of R1 I (V) | TC after exact trim (ppm/K) | V0 after trim (V) | A1 after trim |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sizing | 0.59994 | 4.49 | 0.59979 | 1.05934 | 4.34 | 0.59980 | 9.1388 |
| micro-binned | 0.60352 | 13.26 | 0.60022 | 1.06009 | 4.21 | 0.59976 | 9.1402 |
| flat | 0.59994 | 35.54 | 0.60535 | 1.06916 | 35.25 | 0.60536 | 9.1388 |
| stated | 0.59994 | 21.74 | 0.59591 | 1.05248 | 22.03 | 0.59592 | 9.1388 |

The TC after trim moves by -0.0169 ppm/K per ppm/K of tc1 between the micro-binned and the stated coefficient. Under signoff's flat resistors the trimmed curve reads 35.25 ppm/K, within the 50 ppm/K row but outside the 15 ppm/K stretch row, mostly as a slope that one trim at 27 C does not see.

| T (C) | sizing (V) | micro-binned (V) | flat (V) | stated (V) |
| --- | --- | --- | --- | --- |
| -40 | 0.59992 | 0.60279 | 0.60097 | 0.59932 |
| -25 | 0.59990 | 0.60293 | 0.60076 | 0.59939 |
| -10 | 0.59991 | 0.60310 | 0.60054 | 0.59951 |
| 5 | 0.59992 | 0.60327 | 0.60031 | 0.59967 |
| 20 | 0.59994 | 0.60344 | 0.60006 | 0.59985 |
| 35 | 0.59994 | 0.60361 | 0.59979 | 0.60005 |
| 50 | 0.59994 | 0.60376 | 0.59949 | 0.60027 |
| 65 | 0.59991 | 0.60388 | 0.59916 | 0.60050 |
| 80 | 0.59986 | 0.60399 | 0.59879 | 0.60074 |
| 95 | 0.59977 | 0.60406 | 0.59838 | 0.60098 |
| 110 | 0.59966 | 0.60409 | 0.59794 | 0.60122 |
| 125 | 0.59950 | 0.60409 | 0.59745 | 0.60147 |

The report prints every 5 C step. The prediction takes any PTAT conductance, so the acceptance step can predict at the trim code that the tempco bench chose.

The slope at 27 C is compared at one point with a closed form from the fitted Vg0 and eta: with the R4 branch open, no resistor tc and no gds term, the slope is A2 (dVBE1/dT + A1 (k/q) ln N), with dVBE1/dT of eq. (11) at m = 1. The curve gives -124.316 uV/K and the closed form -124.316 uV/K. The step fails when they differ by more than 2%.

## Tests

tests/size.test holds the cases of the step, each printing its progress under `make test`.

| case | checks |
| --- | --- |
| `size-a1-closed-form` | A1 = -(dVBE1/dT)/((k/q) ln N) with no R4 and no resistor tc |
| `size-a1-tc1`, `size-a1-tc1-sign` | A1 moves by Tr tc1 / (ln N + 1/A1) for tc1 of -1470 and +1000 ppm/K (DR-2) |
| `size-gds-term` | gds/ID of 0.01 per volt tilts the trimmed curve by the closed-form figure of 21.0 ppm/K (DR-3) |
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
