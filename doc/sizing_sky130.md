# Sizing on SKY130

`bin/sourb size sky130` derives every value of the SKY130 core, its trim, the amplifier and the mirrors from the device fit (build/sky130/fit.tcl), the gm/ID tables (build/sky130/gmid/), the measured mismatch (build/sky130/mismatch.tcl) and the sizing input of kits/sky130.tcl, and predicts the output curve before any netlist exists. It writes build/sky130/size.tcl for the netlist step and prints the report that this page summarises. `make` runs it after `fit` and `gmid`.

Every figure on this page comes from `bin/sourb size sky130` at commit 4bd00ea. It ran after `bin/sourb fit sky130` at commit dbf7e05, whose fit code and kit fit section are those of 4bd00ea, and after `bin/sourb gmid sky130` was run again at 4bd00ea, which wrote the same tables as the run before it. The kit is sky130A of open_pdks 1.0.493 with sky130_fd_pr afc63d29f811, simulated with ngspice-45.

The step fails, and `make` with it, when A2 is off by more than 0.05%, when the fixed TC terms alone leave no room or the budget passes 50 ppm/K, when a device leaves its inversion level, when any VDS falls below its saturation voltage at a corner, when the loop misses its bandwidth or phase margin, when the junction model's VBE1 - VBE2 differs from an ngspice operating point by more than 20 uV, when a PNP unit's current at any corner leaves the range of the junction table, when a trim switch reaches either limit of the switch check below, or when a run of its own draft (the nominal tempco runs, the PNP operating points and the sensitivity runs of section TC budget as the kit draws it) fails or prints a garbled figure. A budget as the kit draws it that misses 50 ppm/K, and a sensitivity that misses its second run, are printed and do not stop the step. It prints the whole report before it fails, so you can see which value moved.

## Core

The branch current is

    I = VBE1/R1 + (kT/q) ln(N)/R_PTAT + (VBE1 - VBE3)/R4

and Vref = R_OUT I. The step solves these equations at each temperature, each PNP unit at its own emitter current. Q1 carries the PTAT voltage over R_PTAT(T), the eight Q2 units share their branch's current, and Q3 carries a mirror copy of the branch current less both R4 currents. Every resistor has its own unit's tc1 and tc2, and each mirror output carries a gds term, I (1 - (gds/ID) V_D). Amplifier offset and mirror and resistor mismatch enter the same equations, so the budget below uses the same solver as the prediction.

| value | result | derivation |
| --- | --- | --- |
| N | 8 | the inner 3 x 3 block of the PNP array; 1 mV of offset is 1.86% of (kT/q) ln N at N = 8 and 1.22% at N = 24 |
| R1A, R1B | 110 units, 792.57 kOhm | the branch current of 1.6 uA (sizing input), moved within 15% so that whole units give A2; R1 may take 82 to 110 units, and the continuous core's R1 is 677.01 kOhm |
| R4A, R4B | 19 units, 136.90 kOhm | R1/R4 of 5.68, see below |
| R_OUT | 61 units, 439.52 kOhm | A2 = 61/110 = 0.554545 against 0.554708 wanted, -0.0292% |
| R_PTAT | 13 units, 93.67 kOhm, with a fixed shunt of 7 trim units | the PTAT conductance of 11.6560 uS for A1 = 9.238, which the mid-code meets within 0.093% |
| branch current | 1.364 uA at 27 C | |

The body unit is res_xhigh_po 2.85 x 10 um, 7205.2 Ohm at 27 C in the continuous models, with tc1 of -1443.0 ppm/K and tc2 of 2.650 ppm/K^2 from the micro-binned model of the same segment. R1, R4, R_OUT and R_PTAT are all made of it, so their ratios hold in both model sets. The narrow trim unit, res_xhigh_po 0.35 x 40 um of 294.82 kOhm at 27 C with tc1 of -1466.2 ppm/K and tc2 of 2.693 ppm/K^2 taken the same way, carries only the trim shunts, whose share the trim corrects. Both units are long so that the netlist holds few resistor instances, which dominate the simulation time of every bench. The resistors come to 332 body units and 224 trim units, each its own instance.

A1 is solved for zero slope of Vref at 27 C with the whole expression: the R4 branch, each unit's tc1 and tc2, Q1's current through R_PTAT(T), the junction at each unit's own current, and the gds term of the cascoded mirrors. R_OUT then sets Vref to 0.600 V at 27 C. With the A2 error of the whole units and the trim at mid-code, the sizing set predicts 0.59953 V (see the predicted curve below).

The textbook ratio R1/R4 = (eta - m1)/(m1 - m3), with Q1's current exponent m1 = 1.4349 and Q3's m3 = 0.5326 at 27 C, is 4.50. It leaves 4.01 ppm/K after an exact trim. It assumes that Q3's bias does not depend on R4, but the R4 currents flow out of Q3's emitter node and make Q3's current more PTAT as R4 falls, so the ln T terms never cancel completely. The step therefore starts from the textbook ratio and takes the R1/R4 where the exactly trimmed curve is flattest, 5.68, which leaves 3.45 ppm/K (2.70 ppm/K with whole units). With Q3 biased at 40 times the branch current, the textbook ratio leaves less than 3% of the curvature at 27 C, which `size-textbook` of tests/size.test checks.

## Junction at each device's current

The fit describes VBE of sky130_fd_pr__pnp_05v5_W3p40L3p40 as the analytic junction of Vg0 1.1097 V and eta 5.617 at 1 uA, plus a correction table over the emitter current from 10 nA to 10 uA that "Device fit" describes in its section "Current table". The corrected junction lies within 0.0148 mV of ngspice at every swept current and temperature. At the design's own currents the pair's VBE difference lies 0.53 to 0.94 mV above (kT/q) ln N, because the recombination part of the base current weighs more in the smaller Q2 units.

| T (C) | Q1 (uA) | Q2 unit (nA) | VBE1 - VBE2, model (mV) | (kT/q) ln N (mV) | excess (uV) |
| --- | --- | --- | --- | --- | --- |
| -40 | 0.4443 | 55.54 | 42.3042 | 41.7787 | 525.5 |
| 27 | 0.6339 | 79.24 | 54.4329 | 53.7846 | 648.3 |
| 125 | 0.9523 | 119.04 | 72.2819 | 71.3455 | 936.5 |

An ngspice operating point of two units at Q1's and one Q2 unit's current at 27 C gives 54.4329 mV, so the model lies 0.02 uV below it, against a limit of 20 uV. Over the five corners and -40 to 125 C at tt, the unit currents run from 48.31 nA (Q2 at ss_cold_lowv) to 1.5913 uA (Q3 at ss_reslow_hot_highv), inside the table.

## Trim

The trim adds binary shunts of the trim unit in parallel with R_PTAT. R_PTAT alone moves its conductance in steps of one body unit, about 8% at 13 units, which would set the trim step, so a fixed shunt of 7 trim units makes up the conductance at code 0. The untrimmed spread at 27 C is 1.957% of Vref, which is 3.3 sigma of the mismatch terms below plus 0.688% from the corner shifts that kits/sky130.tcl states (VBE of the PNP +4.1 mV at ss and -4.8 mV at ff, every resistor ±15%). That needs ±3.71% of the PTAT conductance.

| item | value |
| --- | --- |
| shunts, bit 4 to bit 0 | 7, 14, 28, 56 and 112 trim units (22.0 to 352.5 times R_PTAT) |
| mid-code | 16, -0.093% off the exact conductance |
| step | 0.260% of the PTAT conductance, 0.137% of Vref |
| range | -4.25% to +3.80% of the PTAT conductance, -2.24% to +2.01% of Vref (the second figure printed from commit d076eb0 on) |

Each shunt is switched by an nfet_01v8 of L 0.5 um between the shunt and the Q2 emitters. The switches are sized at ss_cold_lowv, where the shunts take the +15% resistor shift and the switch source sits at 0.747 V. Each switch is as wide as it must be for an on-resistance of 0.25% of its shunt, half the 0.5% limit. The on-resistance comes from the gm/ID tables, 107,637 Ohm um at that corner. The tables hold VSB = 0, so their VGS is lowered by the body shift of 0.155 V that kits/sky130.tcl states from an ngspice operating point. ID/VDS is read at the tables' VDS of 0.1 V, where it lies below the conductance at zero VDS, so the figure errs high.

| bit | shunt (trim units) | shunt at ss_cold_lowv (kOhm) | W (um) | fingers x width (um) | L (um) | Ron (kOhm) | Ron / shunt (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 112 | 37973.4 | 1.14 | 1 x 1.14 | 0.50 | 94.42 | 0.249 |
| 1 | 56 | 18986.7 | 2.27 | 1 x 2.27 | 0.50 | 47.42 | 0.250 |
| 2 | 28 | 9493.3 | 4.54 | 1 x 4.54 | 0.50 | 23.71 | 0.250 |
| 3 | 14 | 4746.7 | 9.08 | 2 x 4.54 | 0.50 | 11.85 | 0.250 |
| 4 | 7 | 2373.3 | 18.16 | 4 x 4.54 | 0.50 | 5.93 | 0.250 |

### Switch check

After sizing, the step checks every drawn switch at the five corners of the specification with an ngspice operating point. The deck of a corner holds MSW0 to MSW4 exactly as the block netlist draws them (drain s, gate trim, source e2, bulk vss, with their own w, l, nf and diffusion), the corner's models, temperature and supply, and the node voltages of the sizing's own state at that corner at mid-code. The source sits at V(e2) = V(B) - I(Q2)/G_PTAT and the bulk at 0 V. For the on state the gate is at VDD and the drain 10 mV above the source, and Ron is 10 mV over the drain current. For the off state the gate is at 0 V and the drain at V(B), and the off current is the current that the drain draws, channel and junction together. Each shunt is its count of trim units times one trim unit held between V(B) and V(e2) in the same deck, in the continuous res_xhigh_po that signoff loads and in the micro-binned res_xhigh_po__base with the corner's r+c files. The lesser of the two is taken, because a smaller shunt gives Ron the larger share. A switch fails the step when its Ron reaches 0.5% of its shunt or its off current reaches 0.05% of the branch current at that corner. The decks run as one job list in build/sky130/size/switch/, and their figures are saved as `switch_check` in build/sky130/size.tcl.

The figures below come from `bin/sourb size sky130` at commit d076eb0, which gives the same sizing as the rest of this page. Every switch meets both limits at every corner. The figure nearest its limit is Ron of bit 0 at ss_cold_lowv, 0.133% of its shunt against 0.5%. The largest off current, 60.4 pA of bit 4 at ff_hot_lowv, is 0.0033% of the branch current against 0.05%.

| corner | V(B) (V) | V(e2) (V) | branch current (uA) | trim unit, continuous (kOhm) | trim unit, micro-binned (kOhm) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.6676 | 0.6132 | 1.3641 | 294.7 | 229.1 |
| ss_cold_lowv | 0.7889 | 0.7466 | 1.0715 | 338.9 | 275.0 |
| ff_hot_lowv | 0.4838 | 0.4115 | 1.8159 | 250.5 | 185.7 |
| ss_reslow_hot_highv | 0.4927 | 0.4204 | 1.8289 | 250.5 | 185.7 |
| ff_reshigh_cold_highv | 0.7800 | 0.7377 | 1.0635 | 338.9 | 275.0 |

| corner | bit | Ron (kOhm) | shunt (kOhm) | Ron / shunt (%) | off current (pA) | off current / branch current (%) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 4.526 | 25664.4 | 0.0176 | 0.669 | 0.000049 |
| tt | 1 | 2.168 | 12832.2 | 0.0169 | 0.670 | 0.000049 |
| tt | 2 | 1.023 | 6416.1 | 0.0159 | 0.672 | 0.000049 |
| tt | 3 | 0.512 | 3208.0 | 0.0159 | 0.670 | 0.000049 |
| tt | 4 | 0.256 | 1604.0 | 0.0159 | 0.673 | 0.000049 |
| ss_cold_lowv | 0 | 41.009 | 30799.2 | 0.1331 | 0.789 | 0.000074 |
| ss_cold_lowv | 1 | 17.802 | 15399.6 | 0.1156 | 0.789 | 0.000074 |
| ss_cold_lowv | 2 | 7.178 | 7699.8 | 0.0932 | 0.789 | 0.000074 |
| ss_cold_lowv | 3 | 3.552 | 3849.9 | 0.0923 | 0.789 | 0.000074 |
| ss_cold_lowv | 4 | 1.767 | 1924.9 | 0.0918 | 0.789 | 0.000074 |
| ff_hot_lowv | 0 | 4.914 | 20803.1 | 0.0236 | 15.142 | 0.000834 |
| ff_hot_lowv | 1 | 2.413 | 10401.5 | 0.0232 | 27.067 | 0.001491 |
| ff_hot_lowv | 2 | 1.175 | 5200.8 | 0.0226 | 51.023 | 0.002810 |
| ff_hot_lowv | 3 | 0.588 | 2600.4 | 0.0226 | 30.454 | 0.001677 |
| ff_hot_lowv | 4 | 0.294 | 1300.2 | 0.0226 | 60.424 | 0.003327 |
| ss_reslow_hot_highv | 0 | 3.873 | 20803.1 | 0.0186 | 15.151 | 0.000828 |
| ss_reslow_hot_highv | 1 | 1.833 | 10401.5 | 0.0176 | 27.076 | 0.001480 |
| ss_reslow_hot_highv | 2 | 0.873 | 5200.8 | 0.0168 | 51.031 | 0.002790 |
| ss_reslow_hot_highv | 3 | 0.436 | 2600.4 | 0.0168 | 30.462 | 0.001666 |
| ss_reslow_hot_highv | 4 | 0.218 | 1300.2 | 0.0168 | 60.431 | 0.003304 |
| ff_reshigh_cold_highv | 0 | 2.865 | 30799.2 | 0.0093 | 0.780 | 0.000073 |
| ff_reshigh_cold_highv | 1 | 1.418 | 15399.6 | 0.0092 | 0.780 | 0.000073 |
| ff_reshigh_cold_highv | 2 | 0.670 | 7699.8 | 0.0087 | 0.780 | 0.000073 |
| ff_reshigh_cold_highv | 3 | 0.336 | 3849.9 | 0.0087 | 0.780 | 0.000073 |
| ff_reshigh_cold_highv | 4 | 0.168 | 1924.9 | 0.0087 | 0.780 | 0.000073 |

| bit | worst Ron / shunt (%) | at | worst off current / branch current (%) | at |
| --- | --- | --- | --- | --- |
| 0 | 0.1331 | ss_cold_lowv | 0.000834 | ff_hot_lowv |
| 1 | 0.1156 | ss_cold_lowv | 0.001491 | ff_hot_lowv |
| 2 | 0.0932 | ss_cold_lowv | 0.002810 | ff_hot_lowv |
| 3 | 0.0923 | ss_cold_lowv | 0.001677 | ff_hot_lowv |
| 4 | 0.0918 | ss_cold_lowv | 0.003327 | ff_hot_lowv |

The micro-binned trim unit lies 19% to 26% below the continuous one at every corner, so it sets every shunt in the check. At ss_cold_lowv ngspice reads Ron 2.3 times (bit 0) to 3.4 times (bit 4) below the figure from the gm/ID tables, so each switch is wider than the 0.25% share needs. The tables are read at their least VDS of 0.1 V, where a switch with about 0.1 V of overdrive is close to saturation, while the check reads it at 10 mV. Ron at 10 mV still errs high, since a drop of 1 mV reads 7% less and a switch drops under 0.1 mV in the block (the shunt current (V(B) - V(e2)) over the shunt, times Ron, in the tables above). `switch-ron-gds` of tests/switch.test holds the check's Ron of bit 0 at ss_cold_lowv within 15% of 1/gds from a second ngspice run (ratio 1.074), and `switch-leakage-terminals` holds the off current of bit 4 at ff_hot_lowv equal to the sum of its source, bulk and gate currents, which shows that the deck reads the switch's own drain.

ngspice puts its gmin of 1e-12 S across the drain junction, so part of every off current is gmin times V(B). `switch-leakage-gmin-ff_hot_lowv` and `switch-leakage-gmin-tt` run the check's deck again at gmin = 1e-15 S and hold the difference within 1% of (1e-12 - 1e-15) S times V(B). In `make test` of `.ci/run` at commit d2d24ad they printed these figures for bit 4:

| corner | V(B) (V) | off current at gmin 1e-12 S (pA) | at gmin 1e-15 S (pA) | gmin's part (pA) | gmin's part (%) |
| --- | --- | --- | --- | --- | --- |
| ff_hot_lowv | 0.4838 | 60.4241 | 59.9408 | 0.4833 | 0.8 |
| tt | 0.6676 | 0.6731 | 0.0062 | 0.6670 | 99.1 |

At ff_hot_lowv, where the check reads its largest off current, the figure is the device's own leakage. At tt it is almost all gmin, and the switch itself leaks about 6 fA, so the off currents of the cold corners and tt in the tables above err high. `switch-ron-table`, which holds the same Ron within 25% of the tables' figure, fails at a ratio of 0.434 for the reason above and is listed as a miss in signoff/pending.

The check covers Ron and the off current of each switch at the sizing's predicted node voltages. It does not simulate the switches inside the block, and it leaves out mismatch and the voltage coefficient of a shunt chain, whose units each carry only a fraction of V(B) - V(e2).

## Amplifier and mirrors

The amplifier is the folded cascode of Figure 14(b) of "Smart voltage measurement systems and bandgap references" (section 5.2): an nfet_01v8_lvt input pair in weak inversion whose drains fold into PMOS current sources MS1 and MS2 near VDD, PMOS cascodes MF1 and MF2, and an NMOS mirror ML1 and ML2 at the bottom, whose output drives the core mirror gate. A five-transistor OTA with a PMOS load does not fit, because the core mirror gate then sits below the input pair's source at 1.62 V, ss and -40 C (finding S-1 of the design review).

| role | instances | device | W (um) | L (um) | fingers x width (um) | stack | I (uA) | gm/ID (/V) | VGS (V) | Vdsat (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| input | MI1, MI2 | nfet_01v8_lvt | 620.00 | 7.75 | 124 x 5.00 | 1 | 2.730 | 26.43 | 0.347 | 0.041 |
| source | MS1, MS2 | pfet_01v8 | 64.40 | 31.80 | 20 x 3.22 | 2 | 3.412 | 7.51 | 1.253 | 0.210 |
| source bias | MSB | pfet_01v8 | 6.44 | 31.80 | 2 x 3.22 | 2 | 0.341 | 7.51 | 1.253 | 0.210 |
| folded cascode | MF1, MF2 | pfet_01v8 | 5.18 | 4.95 | 2 x 2.59 | 1 | 0.682 | 12.01 | 1.146 | 0.132 |
| load | ML1, ML2 | nfet_01v8 | 4.96 | 46.05 | 2 x 2.48 | 3 | 0.682 | 7.50 | 0.773 | 0.220 |
| mirror | MP1, MP2, MP3 | pfet_01v8 | 48.00 | 64.40 | 10 x 4.80 | 4 | 1.365 | 7.00 | 1.266 | 0.227 |
| Q3 bias | MP4 | pfet_01v8 | 9.60 | 13.35 | 2 x 4.80 | 1 | 1.365 | 7.01 | 1.267 | 0.217 |
| reference | MP5 | pfet_01v8 | 4.80 | 26.50 | 1 x 4.80 | 2 | 0.341 | 7.01 | 1.267 | 0.219 |
| cascode | MC1 to MC4 | pfet_01v8 | 7.22 | 3.50 | 2 x 3.61 | 1 | 1.365 | 12.01 | 1.143 | 0.133 |
| reference cascode | MC5 | pfet_01v8 | 3.61 | 6.55 | 1 x 3.61 | 1 | 0.341 | 12.17 | 1.144 | 0.130 |
| cascode bias | MPB | pfet_01v8 | 4.44 | 80.25 | 2 x 2.22 | 5 | 0.341 | 4.44 | 1.470 | 0.386 |
| bias unit | MN | nfet_01v8 | 1.64 | 4.00 | 2 x 0.82 | 1 | 0.341 | 18.01 | 0.612 | 0.089 |

MP5 carries a quarter of the branch current into the NMOS bias diode (one bias unit). The tail is 16 bias units of 0.341 uA, so each input device carries half of it, 2.730 uA. Each folded cascode carries 2 units, and one unit each feeds MPB and MSB. The cascode gates share one bias from MPB, which drops the cascode's VGS plus the mirror's Vdsat and 0.1 V. The input pair is drawn at W/L of 80, so that its source sits as high as weak inversion allows. Every matched area, the cascodes' and the folded cascodes' included, comes from the budget below, and the cascodes are never shorter than 1 um. Each row is read at the sizing's own VDS for the role at tt.

MP4 and MP5 need no matching, so they are drawn shorter and narrower than the mirror, which keeps their gate area on the loop's dominant node small. Each is drawn in whole fingers of the mirror's own finger width of 4.80 um, at the length where those fingers carry its current at the mirror's VGS. ID/W of the kit's pfet depends on the finger width, so a copy in fingers of another width does not carry its share. In an ngspice operating point at the mirror's VGS of 1.2665 V and a VDS of 0.32 V, `netlist-copies-ngspice` of tests/netlist.test finds MP4 at 1.0118 and MP5 at 0.2468 times MP1's current. The reference cascode MC5 is drawn the same way, in one finger of the cascode's 3.61 um at the cascode's VGS.

A diode whose fingers would fall under the narrowest finger of 2 um (the kit's `narrowest`) is made a whole multiple of its length longer. Its absolute VGS sets the mirror's VDS, and the tables, taken at W = 4 um, leave out the narrow-width shift of VT. MPB is drawn that way, 80.25 um long as a stack of five units of 16.05 um, with fingers of 2.22 um.

In the netlist the PMOS cascodes MC1 to MC5 and the folded cascodes MF1 and MF2 have their bulk on their own source, so that their VGS is the one that the tables give at VSB = 0.

## Margins

Each margin is VDS minus the saturation voltage, the larger of the model's Vdsat and 4 kT/q, in mV. The core is solved at each corner's temperature with its resistor and junction shifts, and each device is read from its corner's table at its own current and at the VDS where it works.

| corner | mirror | cascode A | cascode B | cascode out | cascode Q3 | cascode bias | bias sink | source sink | tail | input | source | fold diode | fold out | load out |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 102.2 | 672.5 | 672.5 | 740.6 | 657.1 | 728.6 | 226.6 | 449.0 | 219.1 | 1049.8 | 117.5 | 575.7 | 804.8 | 322.6 |
| ss_cold_lowv | 75.6 | 472.4 | 472.4 | 660.9 | 455.7 | 602.2 | 52.2 | 227.1 | 291.6 | 914.8 | 89.3 | 486.6 | 966.6 | 140.1 |
| ff_hot_lowv | 141.9 | 529.0 | 529.0 | 413.0 | 516.9 | 452.8 | 32.7 | 325.9 | 88.2 | 828.5 | 159.7 | 238.6 | 573.2 | 129.4 |
| ss_reslow_hot_highv | 143.1 | 871.3 | 871.3 | 759.9 | 859.0 | 769.5 | 361.9 | 660.6 | 59.2 | 1210.9 | 161.8 | 552.7 | 589.6 | 459.0 |
| ff_reshigh_cold_highv | 75.7 | 845.8 | 845.8 | 1029.9 | 829.3 | 999.9 | 438.1 | 610.0 | 324.7 | 1244.8 | 88.8 | 885.6 | 948.5 | 525.6 |

The least margin is the bias sink's at ff_hot_lowv, 32.7 mV. The NMOS unit under MPB sits at VDD less the diode's VGS of about 1.47 V, which is high because MPB runs at gm/ID of 4.44. The tail keeps 59.2 mV at ss_reslow_hot_highv. The tables hold VSB = 0, so the input pair's body effect is not in these figures. Its source sits above VSS, which raises its VGS and takes that from the tail margin at 125 C. No bench prints the simulated margins yet, and `sourb:size:amplifier` in signoff/pending holds them open.

## Working points and the gds term

The step reads each device first at its role's VDS and then where it works, from the core's node voltages and the other devices' VGS, until the VGS settle within 1 uV. The tables hold 13 VDS values from 0.1 to 1.8 V, and a VDS between two of them is read from both ("Device tables on SKY130", section "Reading between sweeps").

| corner | VDS mirror (V) | VDS cascode at node A (V) | VDS source (V) | VDS folded cascode, diode side (V) | gds/ID mirror (/V) | gds/ID cascode (/V) | gds/ID source (/V) | gds term (/V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.326 | 0.806 | 0.324 | 0.708 | 0.03435 | 0.01067 | 0.04794 | 3.05e-05 |
| ss_cold_lowv | 0.254 | 0.578 | 0.253 | 0.591 | 0.06676 | 0.01511 | 0.08937 | 6.6e-05 |
| ff_hot_lowv | 0.433 | 0.703 | 0.429 | 0.411 | 0.01636 | 0.01336 | 0.02367 | 2.38e-05 |
| ss_reslow_hot_highv | 0.439 | 1.048 | 0.435 | 0.728 | 0.01608 | 0.00840 | 0.02311 | 1.49e-05 |
| ff_reshigh_cold_highv | 0.251 | 0.949 | 0.250 | 0.988 | 0.06646 | 0.00960 | 0.09029 | 4.11e-05 |

The gds term is the mirror's gds/ID times the cascode's gds/gm. A1 and the prediction take its tt value, 3.05e-05 per volt. The step repeats the sizing pass until that value settles within 1%.

The budget's cascode terms take the greatest gds/ID over the corners, 0.0672 per volt for the mirror at ss_cold_lowv, where the mirror sits only 75.6 mV above its Vdsat, and 0.0902 per volt for the sources at ff_reshigh_cold_highv. Within a sizing pass the budget is shared again until the trim and these two figures settle within 1%. Neither figure is taken below the one before it, because whole fingers and length steps can leave two sizes that hand each other's figure back, and so the pass settles. Both lie within 1% of the greatest figures in the table above, 0.06676 and 0.09029 per volt.

## Loop and compensation

The loop runs from the amplifier into the mirror gate, through MP1 and MP2 into nodes A and B, and back to the amplifier's inputs. The amplifier raises the mirror gate when V(B) rises, so node B, with the higher impedance (R_PTAT plus Q2), carries the negative feedback and node A (Q1) the positive one. The loop's transconductance is gm of the input pair times gm of the mirror times the difference of the node impedances, with the input gates' capacitance on both nodes and the pole and zero of the amplifier's own mirror. The mirror gates are the dominant capacitance, 51.84 pF, so the step caps the mirror area where the slowest corner still reaches the bandwidth that settling in 20 us to 1% needs, ln(100)/(2 pi 20 us) = 36.6 kHz, sized for 40.3 kHz. The capacitor from the mirror gate to VDD is 20.24 pF.

The input gates load node B, whose time constant is twice node A's, and the difference of the two impedances cancels near the unity-gain frequency. A capacitor of 12.14 pF from node A to VSS makes the two small-signal time constants equal. DR-25 of the design review shows that it holds the start-up near the injector's threshold, so the start-up step reworks it. Both capacitors are sky130_fd_pr__cap_mim_m3_1, 16,190 um2 at 2 fF/um2.

| corner | unity gain (kHz) | node A (kOhm) | node B (kOhm) | load mirror pole (kHz) | phase margin (degrees) |
| --- | --- | --- | --- | --- | --- |
| tt | 49.6 | 30.2 | 60.8 | 355.3 | 73.2 |
| ss_cold_lowv | 56.9 | 38.5 | 77.4 | 371.0 | 67.3 |
| ff_hot_lowv | 40.6 | 22.7 | 45.6 | 336.8 | 78.6 |
| ss_reslow_hot_highv | 40.3 | 22.7 | 45.6 | 332.8 | 78.7 |
| ff_reshigh_cold_highv | 57.2 | 38.5 | 77.4 | 374.6 | 67.2 |

This is an estimate. It leaves out the junction capacitance of the PNPs and the drain capacitance of the cascodes and the folding nodes. It reads the phase margin high: the built block has less than 45 degrees at tt and at both corners at -40 C. No loop bench exists yet.

Each capacitor is drawn as the nearest whole count of 20 x 20 um units of sky130_fd_pr__cap_mim_m3_1, 0.80 pF each at 2 fF/um2. The 40 units cover 16,000 um2.

| capacitor | between | wanted (pF) | units | drawn (pF) |
| --- | --- | --- | --- | --- |
| gate | mirror gate and VDD | 20.24 | 25 | 20.00 |
| balance | node A and VSS | 12.14 | 15 | 12.00 |

## TC budget

The budget is taken after one trim at 27 C. The fixed terms come first: the A2 error, the curvature residue of the exactly trimmed curve and half a trim step, each as a box TC from the solver. The remainder of 50 ppm/K, divided by 3.3, is shared among the mismatch terms per sigma. The resistor terms follow from the unit counts. The amplifier, mirror and cascode areas follow from the room that is left, shared so that the weighted area is least, with the mirror capped by the loop bandwidth. The sum is taken again after the devices are drawn in whole fingers and units.

| term | ppm/K | sigma | sensitivity |
| --- | --- | --- | --- |
| A2 error (fixed) | 0.87 | | |
| curvature residue (fixed) | 2.70 | | |
| half a trim step (fixed) | 2.03 | | |
| MI1 to MI2 | 7.25 | 0.1121 mV at the input | 64.66 ppm/K per mV |
| MS1 to MS2 | 4.59 | 0.0710 mV at the input | 64.66 ppm/K per mV |
| ML1 to ML2 | 1.49 | 0.0231 mV at the input | 64.66 ppm/K per mV |
| MF1 to MF2 | 0.49 | 0.0076 mV at the input | 64.66 ppm/K per mV |
| MP1 to MP2 | 6.36 | 0.1140% of the current | 55.79 ppm/K per % |
| MP3 to MP1 | 3.38 | 0.1140% of the current | 29.64 ppm/K per % |
| MP4 to MP1 | 0.46 | 0.4043% of the current | 1.15 ppm/K per % |
| MC1 to MC2 | 0.68 | 0.0121% of the current | 55.79 ppm/K per % |
| MC3 to MC1 | 0.36 | 0.0121% of the current | 29.64 ppm/K per % |
| MC4 to MC1 | 0.01 | 0.0121% of the current | 1.15 ppm/K per % |
| R_OUT to R1 | 3.85 | 0.1300% of the ratio | 29.64 ppm/K per % |
| R1A to R1B | 5.64 | 0.1212% of the resistance | 46.59 ppm/K per % |
| R4A to R4B | 1.53 | 0.2915% of the resistance | 5.26 ppm/K per % |
| total | 5.60 + 3.3 x 13.34 = 49.61 | | |

The amplifier's devices are referred to its input: the sources and the loads by their gm over the input pair's, and a folded cascode's VT difference by the current it moves in its source, gds/ID of the source times the source's current over the input pair's gm. A cascode's VT difference moves its mirror's drain, so the mirror's current moves by the mirror's gds/ID times that difference. MP4 biases Q3 and reaches the output through R4. The Pelgrom coefficients are the sizing coefficients of build/sky130/mismatch.tcl, the greatest of the two measured ones and the stated one ("Device tables on SKY130", section "Mismatch"). A difference between R1A and R1B splits the current between Q1 and Q2 as an offset does, and at 47 ppm/K per % it weighs nearly as much as MP1 to MP2.

## TC budget as the kit draws it

The budget above shares the room among the devices that it sizes. After the sizing, the step holds a second budget that describes the kit's own Monte Carlo and sizes nothing: every term of the first one, a term for each mismatch variable of the PNP array, and as its fixed part the TC that the tempco bench gives on the sizing's own draft. It does this for signoff's flat resistors and for the micro-binned ones of the own check. The figures in this section are the printout of `bin/sourb size sky130` in the build stage of `.ci/run` at commit 7825e3b, which printed the same figures as `bin/sourb size sky130` run alone at commit 22f2bdf.

### Simulated nominal

The step writes its draft netlist and tempco bench into build/sky130/size/draft/ and runs the bench at tt with each resistor set. It reads nothing from a signoff run, so it builds on a clean clone and in a fault's copy, and it fails on a missing or garbled figure.

| set | code | simulated TC (ppm/K) | predicted TC (ppm/K) | simulated end slope (ppm/K) | simulated 0 K intercept (V) | predicted 0 K intercept (V) |
| --- | --- | --- | --- | --- | --- | --- |
| flat | 18 | 16.28 | 34.16 | -16.28 | 0.60224 | 0.60534 |
| micro-binned | 11 | 14.22 | 1.29 | +14.22 | 0.59724 | 0.59960 |

The prediction still misses the simulation by more than the acceptance allows, so the budget takes the simulated figure as its fixed part for each set until the prediction agrees.

### PNP terms

The kit's continuous card of sky130_fd_pr__pnp_05v5_W3p40L3p40 scales IS and XTI by one mismatch parameter (sigma 0.2161% for this size) and BF, ISE and VAF by another (2.492%). ngspice draws each use of such a parameter afresh, so in signoff's samples IS and XTI, and BF and ISE, move apart (Device tables on SKY130, section PNP mismatch). The budget therefore takes four terms for Q1, for the Q2 group at 1/sqrt(8) of a unit's sigma, and for Q3. At a fixed emitter current they shift VBE by:

| variable | shift of VBE per relative move delta |
| --- | --- |
| IS | -NF (kT/q) delta |
| XTI | -NF (kT/q) delta XTI ln(T/Tnom), with Tnom the card's tref of 30 C |
| BF | +NF (kT/q) delta (IB - I_ISE)/IE |
| ISE | +NF (kT/q) delta I_ISE/IE |

VAF has no effect, because base and collector are both at VSS. The shares of IB/IE come from an ngspice operating point of one kit unit at each device's emitter current in the design at -40, 27 and 125 C, with the ISE current computed from the card, and a parabola in T between them:

| device | I at -40 / 27 / 125 C (uA) | IB/IE | ISE current / IE |
| --- | --- | --- | --- |
| Q1 | 0.4927 / 0.6339 / 0.8433 | 0.1022 / 0.0664 / 0.0399 | 0.0106 / 0.0063 / 0.0034 |
| Q2 unit | 0.0616 / 0.0792 / 0.1054 | 0.1128 / 0.0727 / 0.0432 | 0.0234 / 0.0140 / 0.0076 |
| Q3 | 1.1227 / 1.1397 / 1.1872 | 0.1001 / 0.0655 / 0.0396 | 0.0077 / 0.0050 / 0.0030 |

These are the flat set's currents; the micro-binned set's differ by up to 17% at 125 C and give the same shares within 0.0008. A move of IS alone is PTAT and the trim takes it up, so Q1's IS term is 0.13 ppm/K. XTI alone tilts VBE by a slope and a curvature that one trim leaves, and Q1's XTI term, 13.41 ppm/K per sigma, is the largest of the whole budget, because Q1's VBE reaches the output through R1, R_PTAT and R4 together.

### Second runs

Each term is held once against a second ngspice run of the flat draft at tt in which only that group moves by one sigma, trimmed exactly at 27 C. The runs use the sensitivity deck of Working on SOURB, section Sensitivity runs: codes 15 and 21, three either side of the nominal's code, each solved at 27 C and walked to -40 and 125 C, and the exact trim interpolated between them. A MOS pair moves by a source in series with one gate (the sigma of VT of that device), a mirror by its width, a resistor pair by a series resistor at one end, and a PNP by a behavioural source in series with its emitter that follows the shift above. Where the tool's figure and the second run's agree in sign only through a referral that carries none (the amplifier's sources, loads and folded cascodes, and the core cascodes), their magnitudes are compared. A term and its run agree within 20%, or both stay under 1 ppm/K per sigma.

| term | move | tool (ppm/K) | second run (ppm/K) | ratio | verdict |
| --- | --- | --- | --- | --- | --- |
| MI1 to MI2 | gate of MI2 | -7.430 | -7.409 | 1.003 | agrees |
| MS1 to MS2 | gates of MS2 | -4.712 | -4.374 | 1.077 | agrees |
| ML1 to ML2 | gates of ML2 | -1.535 | -1.748 | 0.878 | agrees |
| MF1 to MF2 | gate of MF2 | -0.507 | -1.356 | 0.374 | misses |
| MP1 to MP2 | width of MP2 | +6.416 | +5.743 | 1.117 | agrees |
| MP3 to MP1 | width of MP3 | -3.407 | -3.054 | 1.115 | agrees |
| MP4 to MP1 | width of MP4 | +0.468 | +0.497 | | both under 1 |
| MC1 to MC2 | gate of MC2 | +0.682 | -1.273 | 0.535 | misses |
| MC3 to MC1 | gate of MC3 | -0.362 | +0.721 | | both under 1 |
| MC4 to MC1 | gate of MC4 | +0.014 | -0.148 | | both under 1 |
| R_OUT to R1 | series at R_OUT | -3.886 | -3.794 | 1.024 | agrees |
| R1A to R1B | series at R1B | +7.683 | +7.641 | 1.006 | agrees |
| R4A to R4B | series at R4B | -2.001 | -2.051 | 0.976 | agrees |
| Q1 IS, XTI, BF, ISE | emitter | +0.131, -13.41, -3.137, -0.398 | +0.126, -13.392, -3.131, -0.398 | -, 1.001, 1.002, - | XTI and BF agree, the others under 1 |
| Q2 IS, XTI, BF, ISE | emitter | -0.001, +3.279, +0.727, +0.211 | +0.000, +3.276, +0.726, +0.210 | -, 1.001, -, - | XTI agrees, the others under 1 |
| Q3 IS, XTI, BF, ISE | emitter | -0.133, +3.350, +0.867, +0.073 | -0.132, +3.343, +0.865, +0.073 | -, 1.002, -, - | XTI agrees, the others under 1 |
| MN0 bias diode | gate | no term | -0.360 | | under 1 |
| MP5 tail copy | gates | no term | -0.062 | | under 1 |
| MPB cascode bias | gates | no term | +0.022 | | under 1 |
| MSB source bias | gates | no term | +0.134 | | under 1 |
| trim switches | gates of all five | no term | -0.000 | | under 1 |

The tool's figure for a resistor pair is that of the same move, one end stretched by its sigma, which also changes the pair's mean. The budget's own term splits the sigma between both ends, so R1A to R1B reads 5.70 ppm/K there against 7.68 here. The groups that the kit draws and the budget leaves out, the bias branch, the cascode bias and the trim switches, each move the slope by under 1 ppm/K.

Two terms miss. The folded cascode's VT difference reaches the input through the sources' gds, and a core cascode's through the mirror's gds, both from the gm/ID tables: the mirror's figure of 0.0672 /V, the greatest over the corners, against about 0.13 /V that MC2's second run implies at tt, where the tables give 0.034 /V at the mirror's working VDS of 0.326 V (ngspice reads 0.305 V). The tables' gds of long stacked devices near saturation is therefore too low by a factor of about 4. The budget takes both terms at their second runs' size (2.674 and 1.868 times the tool's), and the misses stand in signoff/pending as `miss:size-sensitivity-check-fold` and `miss:size-sensitivity-check-c21`. Together they move the budget's sigma from 19.92 to 19.99 ppm/K.

### Budget

| term | sigma | flat: TC (ppm/K) | flat: V0 (mV) | micro-binned: TC (ppm/K) |
| --- | --- | --- | --- | --- |
| MI1 to MI2 | 0.1121 mV | 7.43 | +1.348 | 7.43 |
| MS1 to MS2 | 0.0710 mV at the input | 4.71 | +0.855 | 4.71 |
| ML1 to ML2 | 0.0231 mV at the input | 1.53 | +0.278 | 1.54 |
| MF1 to MF2 (second run) | 0.0076 mV at the input | 1.36 | +0.246 | 1.36 |
| MP1 to MP2 | 0.114% | 6.42 | -1.162 | 6.36 |
| MP3 to MP1 | 0.114% | 3.41 | +0.615 | 3.38 |
| MP4 to MP1 | 0.404% | 0.47 | -0.079 | 0.46 |
| MC1 to MC2 (second run) | 0.0121% | 1.27 | -0.231 | 1.26 |
| MC3 to MC1 | 0.0121% | 0.36 | +0.065 | 0.36 |
| MC4 to MC1 | 0.0121% | 0.01 | -0.002 | 0.01 |
| R_OUT to R1 | 0.130% | 3.89 | +0.701 | 3.85 |
| R1A to R1B | 0.121% | 5.70 | -1.031 | 5.65 |
| R4A to R4B | 0.292% | 1.55 | +0.276 | 1.53 |
| Q1 IS / XTI / BF / ISE | 0.216% / 0.216% / 2.49% / 2.49% | 0.13 / 13.41 / 3.14 / 0.40 | -0.023 / +2.362 / +0.632 / +0.083 | 0.13 / 13.41 / 3.13 / 0.42 |
| Q2 IS / XTI / BF / ISE | 0.076% / 0.076% / 0.88% / 0.88% | 0.00 / 3.28 / 0.73 / 0.21 | 0.000 / -0.575 / -0.146 / -0.044 | 0.00 / 3.28 / 0.73 / 0.22 |
| Q3 IS / XTI / BF / ISE | 0.216% / 0.216% / 2.49% / 2.49% | 0.13 / 3.35 / 0.87 / 0.07 | +0.023 / -0.599 / -0.174 / -0.015 | 0.13 / 3.35 / 0.86 / 0.08 |
| root sum of squares | | 19.99 | 3.583 | 19.95 |
| simulated nominal (fixed) | | 16.28 | | 14.22 |
| nominal + 3.3 x sigma | | 82.24, misses 50 | | 80.04, misses 50 |

The PNP terms come to 14.60 ppm/K per sigma and the others to 13.65. With either resistor set the budget misses 50 ppm/K by about 30 ppm/K, so the core must be sized again for tc_mismatch, which the step on the core sized again under the start-up's settling budget does.

### Against the samples

`bin/sourb samples sky130` compares the budget's mean and sigma of the trimmed end slope and of the 0 K intercept with signoff's 40 tt samples after every signoff run of CI (see README section Commands); the budget's mean is the simulated nominal. The samples of the micro-binned set come from `bin/sourb check tempco sky130 samples`, run outside CI (section Mismatch samples with the micro-binned resistor).

| figure | flat: budget | flat: 40 samples | micro-binned: budget | micro-binned: 40 samples |
| --- | --- | --- | --- | --- |
| end slope, mean (ppm/K) | -16.28 | -16.44 | +14.22 | +9.02 |
| end slope, sigma (ppm/K) | 19.99 | 22.58 | 19.95 | 22.89 |
| sampled over budgeted sigma | | 1.130 | | 1.147 |
| 0 K intercept, mean (V) | 0.60224 | 0.602147 | 0.59724 | 0.597669 |
| 0 K intercept, sigma (mV) | 3.583 | 4.092 | 3.574 | 4.001 |
| odds of 40 of 40 within 50 ppm/K | 0.021 at 19.99 | 0.003 at 1.130 x 19.99 | 0.049 at 19.95 | 0.008 at 1.130 x 19.95 |

The flat samples are those of `signoff sim signoff/bandgap_sky130.toml tempco --corner tt --samples 40` at commit a91fe10, whose schematic and bench are those of this commit; the micro-binned ones are from commit 921e071, with the same schematic. Both sigmas lie within 25% of the budget's and both means within one budget sigma of its nominal. The ratio 1.130 is kept in the sizing input (kits/sky130.tcl, `sampled`) with the run that gave it, and the odds use it. A sigma from 40 samples carries about 11% of error, so the samples' excess of 13 to 15% is about one standard error.

The step takes about 2 minutes on three cores: two full tempco runs, two operating-point decks of the PNP units (nine points each) and 31 sensitivity decks of about 7 s each on one core.

## Supply current and area

The supply current at 27 C is 13.30 uA against the 20 uA row: MP1 to MP4 1.364 uA each, MP5, MPB and MSB 0.341 uA each, and MS1 and MS2 3.410 uA each.

The drawn area is 54,637 um2: resistors 12,598, transistors 24,553, PNP array 1,296 and capacitors 16,190, the area of the wanted capacitance. Routing, spacing and guard rings are not counted. This misses the 40,000 um2 stretch row, which gates nothing. The budget sets the transistor area and the loop sets the capacitors, which can be placed over other devices.

## Predicted curve

The prediction is made at mid-code at tt from -40 to 125 C in 5 C steps, with no simulation of the core, for each resistor set of the fit. The sizing set is the continuous resistance with the micro-binned tc, which the design is sized for. The micro-binned set is what the own tempco check will simulate, flat is what signoff simulates, and stated applies the -2471 ppm/K that the continuous card states and ngspice drops. V0 is the tangent intercept at 0 K of the 27 C tangent. For R1 I it is the reference paper's V_ref of section 2.

| set | Vref at 27 C (V) | TC (ppm/K) | V0 of Vref (V) | V0 of R1 I (V) | TC after exact trim (ppm/K) | V0 after trim (V) | A1 after trim |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sizing | 0.59953 | 3.96 | 0.59961 | 1.08124 | 1.64 | 0.59966 | 9.2433 |
| micro-binned | 0.60689 | 32.81 | 0.60034 | 1.08255 | 1.29 | 0.59960 | 9.2404 |
| flat | 0.59953 | 36.47 | 0.60529 | 1.09148 | 34.16 | 0.60534 | 9.2433 |
| stated | 0.59953 | 21.59 | 0.59589 | 1.07454 | 23.86 | 0.59594 | 9.2433 |

The TC after trim moves by -0.0219 ppm/K per ppm/K of tc1 between the micro-binned and the stated coefficient. Under signoff's flat resistors the trimmed curve reads 34.16 ppm/K, within the 50 ppm/K row but outside the 15 ppm/K stretch row, mostly as a slope that one trim at 27 C does not see.

| T (C) | sizing (V) | micro-binned (V) | flat (V) | stated (V) |
| --- | --- | --- | --- | --- |
| -40 | 0.59969 | 0.60555 | 0.60071 | 0.59913 |
| -25 | 0.59961 | 0.60581 | 0.60045 | 0.59914 |
| -10 | 0.59957 | 0.60611 | 0.60020 | 0.59920 |
| 5 | 0.59954 | 0.60642 | 0.59994 | 0.59930 |
| 20 | 0.59953 | 0.60674 | 0.59966 | 0.59945 |
| 35 | 0.59953 | 0.60707 | 0.59937 | 0.59963 |
| 50 | 0.59952 | 0.60739 | 0.59907 | 0.59985 |
| 65 | 0.59951 | 0.60771 | 0.59873 | 0.60009 |
| 80 | 0.59949 | 0.60801 | 0.59837 | 0.60035 |
| 95 | 0.59945 | 0.60830 | 0.59798 | 0.60064 |
| 110 | 0.59938 | 0.60856 | 0.59756 | 0.60094 |
| 125 | 0.59929 | 0.60880 | 0.59710 | 0.60127 |

The report prints every 5 C step. The prediction takes any PTAT conductance, so the acceptance step can predict at the trim code that the tempco bench chose.

The slope at 27 C is compared at one point with a closed form from the fitted Vg0 and eta: with the analytic junction alone, the R4 branch open, no resistor tc and no gds term, the slope is A2 (dVBE1/dT + A1 (k/q) ln N), with dVBE1/dT of eq. (11) at m = 1. The curve gives -120.520 uV/K and the closed form -120.520 uV/K. The step fails when they differ by more than 2%.

## Tempco bench

`bin/sourb netlist sky130` writes the tempco bench, build/sky130/benches/tempco.sp. Signoff runs it at the five corners and the 40 samples, and the own tempco check runs it at the five corners with the micro-binned resistors.

Trim scan. Code 0 is solved first at 27 C from the sizing's predicted nodes: V(A) and V(B) at V(A) of 25 C, the mirror gate, the three bias nets and Vref. Its solution then sets the nodesets of all 22 named nets of the block (a, b, cbias, d1 to d5, e2, e3, f1, f2, gate, nbias, nmir, pbias, s0 to s4 and tail) and of Vref, and every other code starts from it: code 31 first and, unless both ends miss 0.600 V by more than 1% on one side, codes 1 to 30. Vref must rise with the code. Each code of a pair that does not rise is solved once more, from its neighbour on the far side of the pair (an end code from its partner), and a scan still out of order voids the run, which then prints no figure. The code with the least |Vref - 0.600 V| is chosen, the first of equal misses in six printed digits.

Sweep. Both halves start at 27 C from the chosen code's own solution: 32, 37, ... 122 and 125 C up, 22, 17, ... -38 and -40 C down, 35 points with 27 C. Before each point the bench moves the nodesets to the solution of the point before it by alterparam and reset, and prints the point's Newton iteration count (`rusage totiter`, which counts from the reset). A point with no operating point or with Vref outside the supply is solved again from the same start at reltol 1e-5 and 0.01 K either side, as before.

Check. Every point is held against the line through its two neighbours, an end point against the line through the two points next to it, and against 10% of 0.600 V. The point furthest off is solved again from its other side (an end point from the point beyond its neighbour), and a point that stays off, or the 27 C point itself, voids the sweep: the bench then prints the trim figures but no tc_ppm, slope_ppm or intercept_v. A sweep that passes prints the largest distance it found. The tangent at 27 C is taken from the 22 and 32 C points of the sweep, so it passes the same check.

Figures. tc_ppm is the box TC, (max - min) / (0.600 V x 165 K). slope_ppm is the trimmed end slope, (Vref(125 C) - Vref(-40 C)) / (0.600 V x 165 K). intercept_v is Vref(27 C) - 300.15 K x (Vref(32 C) - Vref(22 C)) / 10 K.

Six of the 22 nets have a predicted voltage. The other 16 are tied by 1 Ohm to nodes of the bench that carry their nodesets; the tie is 1e15 Ohm while code 0 is solved from the prediction alone, and 1 Ohm from then on. Such a node carries only the 1e-14 S of rshunt once the nodesets are released, so the tie moves no figure. The nets inside the stacks of units are left to the solver, because they carry no name on an extracted netlist.

### What set the long Newton paths

The bench before this step solved every point afresh from nodesets on 7 nets, and a fresh point away from 27 C took 400 to 2,200 iterations (finding DR-37). The trials below were run on signoff's own deck of tt at commit 578e77b, on one core each unless the row says otherwise, with the bench's control section replaced by the trial.

| trial | result |
| --- | --- |
| `dc temp 27 125 5` at code 18 | 4,941 iterations for 19 steps, with dynamic gmin stepping |
| a diode and a resistor, `dc` in 0.1 mV steps, with and without `set ngbehavior=hs` | 14 iterations a step with hs, as many as a fresh operating point, and 6 without: under the kit's compatibility mode every dc step starts again from the junction guess |
| the whole bench with `.options klu` | 48.1 s against 48.3 s with Sparse |
| three operating points with every res_xhigh_po body replaced by a linear resistor (a probe, not the design) | matrix load 0.014 s against 0.549 s for the same 54 iterations: 97% of each iteration is the kit's behavioural resistor body |
| `dc vsupply` in 10 mV steps at reltol 1e-4, 1e-5 and 1e-6, and at abstol 1e-15 or vntol 1e-9 | 128 to 131 iterations for 6 points: the tolerance does not set the count |
| each point of the sweep from its neighbour's solution, after a reset, with nodesets on 6 nets (a, b, the mirror gate and the three bias nets) | 2,553 iterations for 34 points, 18 to 516 a point, with gmin stepping |
| the same on the 22 named nets | 399 iterations, 10 to 14 a point |
| the same on 44 nets, the nets inside the stacks of units added | 310 iterations, 7 to 10 a point |
| one point solved from its own solution, 22 nets | 10 iterations: the floor of an operating point from nodesets |
| ten resets in a row | 2.51 s, 0.25 s each |

The long paths therefore came from the start: 16 of the block's 22 named nets began at ngspice's junction guess, and away from 27 C the predicted 6 were off too, so direct Newton failed and gmin stepping took over. A start on all 22 nets from the neighbour's solution removes them, in the bench, with no change of tolerance. What remains is the floor of about 10 iterations, each 10 to 13 ms because of the resistor bodies, and a reset of 0.25 s before every point, since ngspice takes new nodesets only when it reads the circuit again.

### Time of one run

One run of the bench at tt under `signoff sim signoff/bandgap_sky130.toml tempco --corner tt --samples 0 -j 1`, held to one core by taskset, took 55.04 s with the bench of commit 578e77b and 18.63 s with that of commit 21cad96, the two run side by side; a second pair took 64.47 s and 25.43 s, and two more runs of the new bench 24.62 and 24.59 s. The speed of the machine moved by about a third between the pairs, but the new bench took 34 to 39% of the old one's time in each pair. In signoff's deck of tt at commit 21cad96 with three lines added that print the elapsed time, ngspice took 20.0 s: 0.9 s to load, 6.2 s for the trim scan (code 0 from the prediction, one reset, and 31 codes from code 0's solution at about 12 iterations each), and 12.9 s for the sweep and its check, of which about 8.5 s are the 34 resets. The goal of 15 s is missed, and the miss stands in signoff/pending as `sourb:bench:tempco`. At the floor, 34 points of 0.25 s and 10 iterations, 31 codes of 12 iterations and the load would still take about 17 s. Nodesets on the nets inside the stacks would save about 2 s but name nets that an extracted netlist does not have, a reset every second point (15.3 s for the sweep alone on 44 nets) would start half the points from two steps away, and the search window of the plan would save about 3 s where this step keeps the full scan.

### Figures before and after

Each bench was run by `signoff sim` at the five corners, the one of commit 578e77b and the one of commit 160438e (with one message of its trim scan still worded as before that commit), each copy with one line added that prints every point in microvolts. The points that both grids hold, -40, 22, 32 and 125 C, moved by 0.70 uV at most (22 C, ff_hot_lowv). Vref of the chosen code printed the same six digits at four corners and 1 uV more in the last digit at ss_reslow_hot_highv (0.600132 to 0.600133 V). The box TC, recomputed from the printed microvolts, moved by 0.0025 ppm/K at most. The printed intercept moved by 0 to 27 uV: it is 30 times the change of the 22 and 32 C points, and each point is converged only to about 1.6 uV (reltol 1e-6 of 0.6 V plus vntol 1 uV). A run of the new bench at tt with reltol 1e-8 and vntol 1e-9 gives 0.602243 V, 7 uV from the 0.602236 V that both benches print.

| corner | code | Vref at 27 C (V), before / after | TC (ppm/K), before / after | 0 K intercept (V), before / after |
| --- | --- | --- | --- | --- |
| tt | 18 | 0.600105 / 0.600105 | 16.2828 / 16.2793 | 0.602236 / 0.602236 |
| ss_cold_lowv | 17 | 0.599683 / 0.599683 | 17.7778 / 17.7778 | 0.602084 / 0.602069 |
| ff_hot_lowv | 19 | 0.599802 / 0.599802 | 14.2424 / 14.2454 | 0.601543 / 0.601516 |
| ss_reslow_hot_highv | 18 | 0.600132 / 0.600133 | 20.7778 / 20.7873 | 0.603103 / 0.603083 |
| ff_reshigh_cold_highv | 17 | 0.599794 / 0.599794 | 15.6566 / 15.6575 | 0.601835 / 0.601826 |

The TC before was taken from points printed in six digits, so it carries up to 0.01 ppm/K of rounding; from the same points in microvolts it reads 16.2781, 17.7759, 14.2440, 20.7849 and 15.6562 ppm/K, against 16.2792, 17.7778, 14.2454, 20.7874 and 15.6575 after. The own tempco check at the five corners (`bin/sourb check tempco sky130`, five jobs) printed 14.2121, 12.3434, 14.7879, 7.45455 and 10.5758 ppm/K with the bench of commit 578e77b and 14.2154, 12.344, 14.7831, 7.4472 and 10.5794 with that of commit 160438e, with the same codes and Vref; it took 77 s before and 27 s after. The rotation study printed the same table as at commit b39246e with the bench of 160438e.

On the nominal tt run every point lies within 5.14 uV of the line through its neighbours, at the 125 C end (the bench's line `tempco: every point lies within 0.00514383 mV ...` in the run of commit 21cad96 above), and the largest second difference of the curve at 5 K steps, from the microvolts of the run at commit 160438e, is 6.77 uV, at 117 C. The limit of 0.2 mV is 30 times that second difference.

## The schematic in signoff

`bin/sourb netlist sky130` writes the schematic of the block, `bandgap`, from build/sky130/size.tcl, and the tempco bench. `signoff run signoff/bandgap_sky130.toml` holds the schematic to the rows tc (five corners), tc_mismatch and accuracy (40 mismatch samples at tt). Until the layout exists, each row's schematic item carries its figure and the row itself stays open.

The figures below come from `.ci/run` on a fresh clone at commit 21cad96 with an empty HOME, held to two cores: signoff's columns from its signoff stage, which ended in SIGNOFF OPEN, and the own check's from its build stage, which runs `bin/sourb check tempco sky130` as `make check-tempco`. The run closed with `838 passed, 0 failed`. The schematic is the same as at commits 747eeb9, f88f3d0 and d2d24ad; the bench is the one of section Tempco bench, which moved the figures as that section shows (the TC by 0.01 ppm/K at most, the intercept by up to 27 uV). No point of the 45 signoff runs was solved again, each took 10 to 19 Newton iterations, and every point lay within 6.55 uV of the line through its neighbours (ff_reshigh_cold_highv).

The two columns judge different resistors. Signoff loads the kit's continuous res_xhigh_po, whose body ngspice keeps flat over temperature, so signoff's TC is that of a block whose resistors have no tc. The own check maps every res_xhigh_po to the micro-binned model, whose characterised tc ngspice applies (-1443.0 ppm/K for the body unit), so its TC is that of a block with the kit's resistor tc. Both must meet the rows, and `make` and CI fail when a corner of the own check passes 50 ppm/K or 0.25%.

| corner | code | Vref at 27 C (V) | error (%) | TC (ppm/K) | 0 K intercept (V) | own check: code | error (%) | TC (ppm/K) | 0 K intercept (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 18 | 0.600105 | 0.0175 | 16.28 | 0.60224 | 11 | 0.0847 | 14.22 | 0.5972 |
| ss_cold_lowv | 17 | 0.599683 | 0.0528 | 17.78 | 0.60207 | 11 | 0.0785 | 12.34 | 0.5975 |
| ff_hot_lowv | 19 | 0.599802 | 0.0330 | 14.25 | 0.60152 | 11 | 0.0345 | 14.78 | 0.5964 |
| ss_reslow_hot_highv | 18 | 0.600133 | 0.0222 | 20.79 | 0.60308 | 10 | 0.0373 | 7.45 | 0.5977 |
| ff_reshigh_cold_highv | 17 | 0.599794 | 0.0343 | 15.66 | 0.60183 | 10 | 0.0613 | 10.58 | 0.5971 |

The trimmed end slope that the bench now prints reads -20.79 to -14.25 ppm/K at the corners, equal to minus the TC, since each curve falls from -40 to 125 C, and -63.73 to 27.25 ppm/K in the 40 samples.

| row | limit | signoff on the schematic | own check |
| --- | --- | --- | --- |
| tc | 50 ppm/K | met, 14.25 to 20.79 ppm/K, worst at ss_reslow_hot_highv | met, 7.45 to 14.78 ppm/K, worst at ff_hot_lowv |
| tc_mismatch | 50 ppm/K, every sample | missed, 2 of 40 samples outside: 63.73 ppm/K at sample 9 and 50.42 ppm/K at sample 13; the others from 2.01 to 48.14 ppm/K, median 22.20 ppm/K | missed, 2 of 40 samples outside: 68.52 ppm/K at sample 10 and 52.54 ppm/K at sample 7; the others from 1.18 to 46.79 ppm/K, median 12.52 ppm/K (see Mismatch samples with the micro-binned resistor) |
| accuracy | 0.25 % | met, worst of 40 samples 0.0667 % at sample 34, least 0.0015 % at sample 24, median 0.0333 % | met at the five corners, 0.0345 to 0.0847 % |
| tc_stretch | 15 ppm/K (stretch) | missed at four corners, 20.79 ppm/K at worst | |

tc_mismatch is a miss of the design and stays in signoff/pending with these figures. It cannot be put down to the flat resistors, because the samples with the micro-binned resistor miss as well, nor to a false operating point: samples 9 and 13 were swept from their neighbours' solutions, no point was solved again, and every point lay within 6.55 uV of its neighbours' line. Signoff's nominal TC at tt under flat resistors, 16.28 ppm/K, already takes a third of the row before any mismatch.

The sizing step predicted, after an exact trim of A1 at tt, 1.64 ppm/K and a 0 K intercept of 0.59966 V with the micro-binned tc it is sized for, 1.29 ppm/K and 0.59960 V with the micro-binned resistance, and 34.16 ppm/K and 0.60534 V with the flat resistors that signoff simulates. The schematic reads 14.22 ppm/K and 0.5972 V in the own check and 16.28 ppm/K and 0.60224 V under signoff (run of commit 21cad96 above). The predicted TC therefore misses the simulated one by a factor of 2.1 with flat resistors and 11 with micro-binned ones, far past the acceptance's factor of 1.5, and the intercepts lie 3.1 mV and 2.4 mV away, past its 2 mV. The comparison stays open in `sourb:accept:prediction_sky130`.

Signoff's faults check caught all four faults in that run. `emitter_ratio_one` and `input_device_half_width` were caught by the schematic item of the accuracy row on all 40 samples, at 21.78 to 21.92 % and 58.31 to 60.39 %. With one Q2 unit or a halved input device no trim code reaches within 1% of 0.600 V. In 79 of the 80 sample runs both ends of the trim missed on the same side, so the bench tried only those two codes and skipped the sweep. In sample 2 of `input_device_half_width` it solved every code, found them in order, chose code 1 at 59.94 % and skipped the sweep. In the run at commit d2d24ad that sample was sample 23, since code 31 then started from the prediction and now starts from code 0's solution, which moves an end's Vref by microvolts.

The bench-side sink draws a share of the fault's current. With one Q2 unit the block rests at a Vref of 0.4685 to 0.4693 V, where the sink draws 0.618 to 0.729 uA from the mirror gate at the chosen code, against a branch current of 1.364 uA in the sized block. The accuracy figure of `emitter_ratio_one` therefore describes the block with that sink, and the start-up that replaces it may leave the faulted block in another state. With a halved input device Vref lies at 0.950 to 0.962 V and the sink draws under 1.2e-42 uA. At the five corners and the 40 clean samples it draws 2.6e-12 to 3.1e-12 uA. These figures are the bench's `sink_ua` lines in the run logs of the same signoff stage. `trim_on_output_scale` made `make check-rotation` exit with "past 50 ppm/K" (see Trim rotation study below), and `guard_ring_missing` made `make check-guard-ring` report one PNP group without a closed ring.

### Mismatch samples with the micro-binned resistor

`bin/sourb check tempco sky130 samples` runs the tempco bench on the 40 samples of tc_mismatch at tt with every res_xhigh_po mapped to the micro-binned model, as the own check maps the corners. Each deck carries signoff's settings of its sample: the kit's tt_mm models, in which MC_MM_SWITCH is 1 and every other switch and factor is as at tt, and `.option seed=N` for sample N. From the first resistor of the netlist onwards ngspice's draws no longer follow signoff's (Working on SOURB, section Simulation), so a sample of the check holds the PNP draws of signoff's sample of the same number but other MOS and MIM capacitor draws. The two columns of tc_mismatch above therefore compare two sets of 40 samples, not the samples one by one.

The run at commit 921e071 took 458 s on two cores (`taskset -c 3,4`, two jobs), 18.8 to 27.3 s a run. No point was solved again, no sweep was void, and every point lay within 5.88 uV of the line through its neighbours. The trim codes lie from 6 to 14, and 22 of the 40 curves rise from -40 to 125 C.

| figure | 40 samples, micro-binned resistor |
| --- | --- |
| end slope, mean | 9.017 ppm/K |
| end slope, sample sigma | 22.888 ppm/K |
| 0 K intercept, mean | 0.597669 V |
| 0 K intercept, sample sigma | 0.004001 V |
| worst TC | 68.52 ppm/K at sample 10 |
| within 50 ppm/K | 38 of 40 (sample 7 misses at 52.54 ppm/K) |

The sigma of the end slope lies within 15% of the 19.95 ppm/K per sigma of the budget as the kit draws it for this resistor set (section TC budget as the kit draws it). To see which draws set signoff's worst sample, signoff's own deck of sample 9 was run again with a copy of one model file in which that group's mismatch terms are multiplied by zero, so every other group keeps its draws. The run repeats signoff's 63.74 ppm/K.

| mismatch terms set to zero | code | TC (ppm/K) | end slope (ppm/K) |
| --- | --- | --- | --- |
| none | 14 | 63.74 | -63.74 |
| PNPs | 14 | 39.35 | -39.35 |
| resistors | 15 | 58.16 | -58.16 |
| MOS devices | 16 | 50.45 | -50.45 |

That deck prints no slope_ppm, so the end slope is taken from its printed points at -40 and 125 C as the bench takes it. The PNP draws move sample 9 by about 24 ppm/K, the MOS draws by 13 ppm/K and the resistor draws by 6 ppm/K, of its 47 ppm/K above the nominal 16.28 ppm/K. The budget as the kit draws it puts the PNP terms at 14.60 ppm/K per sigma against 13.65 ppm/K for the others.

### Cost of CI

`.ci/run` prints the time of each stage. The run above took 1145 s on two cores, held there by `taskset -c 4,5`. The run at commit 578e77b, the last before this step's bench, took 1863 s on `taskset -c 6,7`; the two overlapped for their first minutes, and other work ran on the other cores during the earlier one. The earlier runs are kept beside them. The run at commit f88f3d0 had 8 cores, and those at commits 482692b and d2d24ad two, held the same way. Signoff runs its checks side by side, so its parts add up to more than its own time.

| stage | 8 cores, f88f3d0 (s) | 2 cores, 482692b (s) | 2 cores, d2d24ad (s) | 2 cores, 578e77b (s) | 2 cores, 21cad96 (s) | 2 cores, d3289b2 (s) |
| --- | --- | --- | --- | --- | --- | --- |
| install and tools | 0 | 0 | 0 | 0 | 0 | 0 |
| build (`make clean all`, with the switch check and the rotation study, and from d2d24ad on the own tempco check at five corners) | 91 | 154 | 265 | 301 | 227 | 320 |
| fit of SG13G2 | 2 | 5 | 4 | 5 | 4 | 3 |
| test (`make test`) | 70 | 90 | 97 | 94 | 118 | 102 |
| signoff | 530 | 1630 | 1308 | 1463 | 796 | 875 |
| of which spec (45 tempco runs: 5 corners and 40 samples) | 250 | 996 | 772 | 866 | 441 | 378 |
| of which faults (the rotation study and the guard ring rule, each clean and patched, and 80 sample runs of two faults) | 278 | 634 | 536 | 597 | 354 | 496 |
| of which drc, lvs and pex of the PNP array | 101 | 120 | 118 | 113 | 64 | 54 |
| total | 693 | 1879 | 1674 | 1863 | 1145 | 1300 |

On two cores CI takes 19.1 minutes at commit 21cad96 and 21.7 minutes at commit d3289b2, inside the 45 minutes that finding DR-19 of the design review sets. The run at d3289b2 ran on `taskset -c 6,7` on a fresh clone with an empty HOME and closed with `1065 passed, 0 failed`; its build stage grew by the sizing's own runs of section TC budget as the kit draws it, and its faults check by the same runs, because the fault input_device_half_width rebuilds the sizing. It adds the samples stage, which takes under a second. At commit 21cad96 the spec check halved with the new bench, and the test stage grew by the bench's fixture cases. The time of a stage moves with the load of the machine, which is why the drc, lvs and pex checks, which neither step touched, took 64 s at 21cad96 against 113 s at 578e77b. The SG13G2 block, the other benches and the extracted netlist will each add runs of the same kind, so the budget must be measured again when each lands.

In the run at commit 21cad96 no point of the 45 signoff runs lay outside the supply or was solved again. In the runs at commits 747eeb9 and d2d24ad, whose bench solved every point afresh, seven operating points in six of the 45 runs settled outside the supply at first and were solved again, and none was left out.

## Trim rotation study

The trim changes A1 only, so one trim at 27 C should rotate the output curve about its 0 K point, as section 4 of "Smart voltage measurement systems and bandgap references" describes. `bin/sourb study rotation sky130` (also `make check-rotation`, part of `make all`) shows this on the built schematic. It writes a copy of the PNP array in which every emitter of Q1, the eight Q2 units and Q3 has a B source in series whose value is 20 mV x T/300 K. That raises each VBE as a saturation current scaled by exp(-20 mV/VT) at 300 K would, which is the VBE deviation of example 1. Each Q2 unit's source is lowered by (kT/q) ln 1.02, which is N changed by 2%, the 0.5 mV deviation of V_PTAT. Both raise Vref. `study-array-ngspice` of tests/study.test shows that ngspice raises VBE at 1 uA and 27 C by 20.010 mV for Q1 and by 19.498 mV for a Q2 unit.

The study runs at tt with the resistors mapped to the micro-binned res_xhigh_po__base, as the own tempco check does. Under signoff's flat resistors the clean block's TC at 125 C comes from the missing resistor tc and not from the trim. The block is set up from the tempco bench's set-up, with its predicted nodesets, start-up sink and options; V(A) and V(B) start from the value below at each temperature, the 16 other named nets start free, and no point starts from a neighbour's solution as in the bench. Every code is then solved at 27 C with the bench's retry of a point outside the supply, and the code nearest 0.600 V is taken, the first of equal misses, as the bench takes it. The deviated block starts from V(A) raised by Q1's source, because from the clean block's V(A) some codes settled at false states near 0.49 V and at kilovolts. The clean block is solved at 27 C and 125 C at its own code. The deviated block is solved at the same two temperatures at the clean block's code (untrimmed) and at its own code (trimmed). The TC at 125 C is (Vref(125 C) - Vref(27 C)) / (0.600 V x 98 K).

The study fails in each of these cases:

- the deviated block's trimmed TC at 125 C lies beyond ±50 ppm/K, the limit of the tc row,
- it lies more than 10 ppm/K from the clean curve rotated about 0 K to the trimmed output at 27 C, that is the clean TC plus (Vref_trimmed(27 C) - Vref_clean(27 C)) / (0.600 V x 300.15 K),
- no code brings either block within 1% of 0.600 V, the reach of the tempco bench,
- the untrimmed shift at 27 C lies more than 20% from the first-order hand figure A2 (20 mV x T/300 K + A1 (kT/q) ln 1.02).

The figures below come from `bin/sourb study rotation sky130` at commit b39246e, which took 26 s on 8 cores. The build stage of `.ci/run` at commit 21cad96, whose study starts from the bench's new set-up, printed the same table.

| block | code | Vref at 27 C (V) | Vref at 125 C (V) | TC at 125 C (ppm/K) | the paper, section 4 |
| --- | --- | --- | --- | --- | --- |
| clean, trimmed | 11 | 0.600508 | 0.601253 | 12.67 | |
| deviated, untrimmed | 11 | 0.613333 | 0.617852 | 76.85 | 74 ppm/K untrimmed (example 1) |
| deviated, trimmed | 0 | 0.601701 | 0.602900 | 20.39 | 7 ppm/K from 0.2% of A2 after calibration (example 3) |

The deviation alone adds 64.18 ppm/K at 125 C, beside the paper's 74 ppm/K for its deviation of 27.5 mV. The clean curve rotated to the trimmed output reads 19.29 ppm/K, and the trimmed block lies 1.10 ppm/K from it, so the trim rotates the curve about 0 K. The untrimmed shift at 27 C is 12.825 mV. The hand calculation gives A2 (20.01 mV + A1 x 0.512 mV) = 0.5545 x 24.846 mV = 13.778 mV at the micro-binned A1 of 9.442, so the simulation lies 6.9% below. The hand figure leaves out the R4 branch, in which Q1's current rises with the larger PTAT voltage and Q3's with the branch current, so VBE1 - VBE3 changes as well. The paper's 27.5 mV holds for its A of 15, and with A2 it would give 15.25 mV.

The deviated block trims at code 0, the end of the trim, and stays 0.284% above 0.600 V. The example-1 deviation raises Vref by 2.14%, while the trim reaches 2.24% below mid-code in the continuous resistors, and in the micro-binned resistors the clean block already needs code 11 of 16. The TC still holds, because the study judges the rotation, but such a block would miss the 0.25% accuracy row. The trim range is sized for 3.3 sigma of mismatch plus the corner spread (1.957%), not for the paper's worst case, so this is recorded as finding N-6 of the design review and not as a miss.

### Output-scale fault

The fault `trim_on_output_scale` (tests/faults/trim_on_output_scale.patch) patches the netlist writer. The five switched shunts leave R_PTAT and go across R_OUT, each switch between its shunt and VSS. The mid-code shunt stays fixed across R_PTAT, and R_OUT grows from 61 to 77 units so that the untrimmed block keeps its A1 and its output. Its `[[fault]]` entry rebuilds the netlist and runs `make check-rotation`, which must print "past 50 ppm/K". The figures below come from the study at commit b39246e on a copy with the patch applied.

| block | code | Vref at 27 C (V) | Vref at 125 C (V) | TC at 125 C (ppm/K) |
| --- | --- | --- | --- | --- |
| clean, trimmed | 13 | 0.597907 | 0.599582 | 28.49 |
| deviated, untrimmed | 13 | 0.610620 | 0.616034 | 92.07 |
| deviated, trimmed | 14 | 0.600548 | 0.605867 | 90.46 |

The trim now scales the deviated curve instead of rotating it. The trimmed block reads 90.46 ppm/K, past the limit of 50 ppm/K, and lies 47.31 ppm/K from the clean curve rotated about 0 K.

A probe of the study at commit b39246e on a netlist in which only the shunts were moved, without the fixed mid-code shunt or the longer R_OUT, shows why the patch keeps them. There the block loses the mid-code conductance of R_PTAT, the clean block reaches only 0.588985 V at code 0 (1.836% low), and the deviated block at code 0 reads 13.30 ppm/K. The study failed that netlist only because the clean block could not be trimmed, not on the rotation.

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

tests/netlist.test holds the netlist writer, the switch and capacitor sizing and the check of MP4 and MP5 against ngspice, which reads MP4/MP1 1.0118 and MP5/MP1 0.2468 at VGS 1.2665 V and VDS 0.32 V against a limit of 3%.
