# SOURB

SOURB (Sizing Of Unit-cell Reference Bandgaps) sizes a curvature-corrected, current-mode CMOS bandgap reference from equations, writes its netlists and testbenches, and tiles its layout from leaf cells drawn in Magic Tcl. The core is a Banba-style current-mode reference with Malcovati-style curvature correction and a nominal output of 0.600 V, after "Smart voltage measurement systems and bandgap references" (G.C.M. Meijer), sections 2 to 5. The tool serves SKY130 now and SG13G2 later.

## What is built

The first central cell of the SKY130 reference is the PNP array. It holds 25 units of sky130_fd_pr__pnp_05v5_W3p40L3p40 on a 7.2 um pitch, each with its own n-tap base ring and p-tap collector ring:

| position | device | emitter net |
| --- | --- | --- |
| centre of the inner 3 x 3 | Q1, one unit | e1 |
| other 8 of the inner 3 x 3 | Q2, eight units in parallel | e2 |
| middle of the bottom edge | Q3, one unit | e3 |
| the other 15 positions | dummies, emitter tied to base and collector | vss |

Base and collector of every unit are at vss. A closed substrate tap ring (tap, local interconnect and metal1) surrounds the array 1.0 um from its edge. The emitters reach three metal3 buses below the ring through metal2 tracks that run over every column.

| port | layer | function |
| --- | --- | --- |
| e1 | metal3 | emitter of Q1 |
| e2 | metal3 | emitters of Q2 |
| e3 | metal3 | emitter of Q3 |
| vss | metal1 | bases, collectors, dummies and guard ring |

The first step of the tool reproduces the junction model of the reference paper to its printed digits, reduces each kit's junction to Vg0 and eta with a table that corrects VBE over the emitter current, and measures the temperature coefficients of the kit's high-resistance poly at each width. The figures and the method are in doc/device_fit.md.

The device step extracts gm/ID tables of the SKY130 MOS devices from the kit's own models and measures the kit's mismatch by a fixed-seed Monte Carlo, for the sizing step that follows. Its figures are in doc/device_tables_sky130.md.

The sizing step derives every value of the SKY130 core, its trim shunts, the folded-cascode amplifier and the cascoded mirrors from these figures. It solves the core with the junction at each PNP's own emitter current, reads every mirror, cascode, source and load at the VDS where it works at each of the five corners, and holds every matched device whose mismatch reaches the output in a TC budget that must close at 50 ppm/K and 3.3 sigma. It predicts the output curve before any netlist exists. It then holds a second budget that describes the kit's own Monte Carlo, with terms for the PNP array and its fixed part simulated on the sizing's own draft, checks every term against a second ngspice run, and prints the odds that all 40 mismatch samples pass. Its figures are in doc/sizing_sky130.md.

The netlist step writes the schematic of the whole reference except the start-up, the cell `bandgap`, with its 5-bit trim network, and the tempco bench. Signoff holds the schematic to the TC and accuracy rows at the five corners and over 40 mismatch samples. Its figures are in doc/sizing_sky130.md.

Two runs judge the tc row, and they simulate different resistors. Signoff loads the kit's continuous models, in which ngspice applies no tc1 or tc2 to the res_xhigh_po body, so signoff's tc figure is the TC of the block with resistors that are flat over temperature. The own tempco check, `bin/sourb check tempco sky130`, runs the same bench at the five corners with every res_xhigh_po swapped for the kit's micro-binned model, whose characterised tc ngspice applies, so its tc figure is the TC with that resistor tc. `make` runs the check and fails, and CI with it, when a corner of the check passes the tc or accuracy limit. Both must pass. Signoff judges the 40 mismatch samples, and `bin/sourb check tempco sky130 samples` runs the same 40 samples with the micro-binned resistor for a report, outside `make` and CI.

| port | function |
| --- | --- |
| vdd | supply, 1.62 to 1.98 V |
| vss | ground |
| vref | output, 0.600 V after trim, for a load of 1 pF and no DC current |
| trim4 to trim0 | trim code, trim4 the top bit, high at VDD; mid-code 16 is nominal |

The start-up, the layout of `bandgap` (its resistor string, matched MOS groups and capacitors) and the other benches are not built yet. The core does not start without it, and a sink at the mirror gate alone does not start it, because the cascode bias (cbias, nbias) holds a zero-current state of its own that keeps every cascode off. Until the start-up exists, the tempco bench starts its first operating point from the node voltages that the sizing predicts and every later one from a neighbouring solution, and sinks current from the mirror gate while Vref lies below 0.45 V. Every part that is missing is listed in signoff/pending.

## Tools

You need these tools on PATH:

| tool | use |
| --- | --- |
| tclsh 8.6 with tcllib | the tool and its tests |
| Magic 8.3 | leaf cells, tiling, extraction |
| netgen | LVS |
| KLayout 0.30 | the kit's DRC and the project's own rules |
| ngspice 45 | simulation |
| GNU parallel | runs the device sweeps, one ngspice thread a job (Debian package parallel) |
| xschem | symbols (later steps) |
| OpenVAF | the Verilog-A view (later steps) |
| `signoff` | the project's sign-off command |

The SKY130 and SG13G2 kits must be installed under `$PDK_ROOT` (sky130A and ihp-sg13g2).

## Set-up

Recompute the paper figures, fit the SKY130 devices, extract their gm/ID tables and mismatch, build every netlist and layout for SKY130 and run the project's own checks (the centroid, the guard ring, the trim rotation study and the tempco check with the micro-binned resistor):

    make

Run the tests:

    make test

Then judge the block:

    signoff run signoff/bandgap_sky130.toml

Only a run whose last line is `SIGNOFF PASS` is signed off. Today the run ends in `SIGNOFF OPEN`, because the rows of the specification that need the whole reference are still open.

## Commands

| command | result |
| --- | --- |
| `bin/sourb paper` | recomputes the model figures of section 2 of the reference paper, and fails unless they agree with the printed digits; needs no kit |
| `bin/sourb fit sky130` | build/sky130/fit.tcl, Vg0 and eta of the PNP, the correction table of its VBE from 10 nA to 10 uA (fails when the corrected VBE misses ngspice by more than 0.1 mV), and tc1 and tc2 of each res_xhigh_po width; the current sweeps run as one job list for GNU parallel |
| `bin/sourb fit sg13g2` | build/sg13g2/fit.tcl, Vg0 and eta of npn13G2, the correction table of its VBE from 10 nA to 10 uA, and tc1 and tc2 of each rhigh width |
| `bin/sourb gmid sky130` | build/sky130/gmid/*.tab, one gm/ID table per device, L and corner, and build/sky130/mismatch.tcl, the Pelgrom coefficients from the Monte Carlo |
| `bin/sourb size sky130` | build/sky130/size.tcl, every value of the core, trim, amplifier and mirrors, the trim switches and capacitor units, the margins and working VDS at the five corners, the TC budget, VBE1 - VBE2 against (kT/q) ln N and an ngspice operating point, the predicted curve, and the budget as the kit draws it in build/sky130/size/ (the draft's simulated nominal with both resistor sets, the PNP terms, each term against its second run, the odds of 40 of 40); fails when a run of the draft fails or prints a garbled figure, A2 is off by more than 0.05%, the budget passes 50 ppm/K, a margin falls below zero, the loop misses its bandwidth or phase margin, the pair differs from ngspice by more than 20 uV or a PNP unit's current leaves the junction table |
| `bin/sourb plan sky130` | build/sky130/plan.tcl, the tile plan of the PNP array |
| `bin/sourb layout sky130` | build/sky130/mag/*.mag and pnp_array.gds, tiled by Magic |
| `bin/sourb netlist sky130` | build/sky130/cells/pnp_array.spice and bandgap.spice, the schematics that LVS compares and signoff simulates, and build/sky130/benches/tempco.sp, the tempco bench |
| `bin/sourb check tempco sky130` | runs the built tempco bench at every corner of the specification in build/sky130/check/tempco/, on a copy of the netlist in which each res_xhigh_po is the micro-binned model whose tc ngspice applies, and fails when a corner misses the tc or accuracy limit; `make check-tempco` runs it inside `make all` |
| `bin/sourb check tempco sky130 samples` | runs the built tempco bench on the 40 mismatch samples at tt in build/sky130/check/samples/, with signoff's seeds and mismatch switch and the micro-binned resistor, prints each sample, the mean and sample sigma of the end slope and the 0 K intercept, the worst TC and the count within 50 ppm/K, writes them to build/sky130/check/samples.tcl, and fails on a missing or garbled figure or a sample past the limit; `make check-samples` runs it, `make all` and CI do not |
| `bin/sourb study rotation sky130` | adds the deviation of example 1 of section 4 of the reference paper to a copy of the built schematic (20 mV x T/300 K in series with every emitter and N changed by 2%), trims at 27 C at tt as the tempco bench does, prints the untrimmed and trimmed TC at 125 C beside the paper's figures, and fails past 50 ppm/K, 10 ppm/K away from the clean curve rotated about 0 K, or 20% away from the hand figure of the untrimmed shift; `make check-rotation` runs it inside `make all` |
| `bin/sourb samples sky130` | compares the mean and sigma of slope_ppm and intercept_v over the tt mismatch samples of the last signoff run with the figures that the TC budget expects (`samples flat` in build/sky130/size.tcl), prints the odds that 40 of 40 samples pass 50 ppm/K at both sigmas, and fails when a sampled sigma lies outside 0.75 to 1.25 of the budget's or a sampled mean more than one budget sigma from the budget's, unless signoff/pending lists the miss as `miss:budget-samples`; CI runs it after signoff |
| `make commit-generated` | copies the generated schematics and benches from build/sky130/ into cells/sky130/ and benches/sky130/ for a commit |
| `bin/sourb centroid PLAN` | fails unless Q1 and Q2 share their centroid within one 0.005 um grid step |
| `make check-guard-ring` | fails unless every PNP group lies in a closed substrate tap ring |

The tool writes generated files into build/KIT/ only, and signoff judges those. The committed copies in cells/sky130/ are refreshed by `make commit-generated`, which neither `make` nor CI runs, and signoff fails when they differ from the built ones. The layout is built from source and never committed.

## Device sweeps on several hosts

The gm/ID sweeps and the Monte Carlo runs of `bin/sourb gmid` form one job list, build/KIT/devices.jobs, that GNU parallel runs with one job a core. SOURB_JOBS sets another number of jobs, and SOURB_PARALLEL adds options to parallel. The command then reads every run folder and writes the tables itself, in one tclsh process on the local host. To spread the list over several hosts that share the working tree at the same path and have ngspice, GNU parallel and the kit installed, list the hosts in a file, one `user@host` a line (`8/user@host` limits a host to 8 jobs, and `:` is the local host), and run:

    SOURB_PARALLEL="--sshloginfile $PWD/hosts --workdir ." bin/sourb gmid sky130

The path of the hosts file must be absolute, because parallel starts in build/KIT/. Each job changes into its own run folder there, so the folders must be visible to every host. This form has been run here only with a hosts file that names the local host (`3/:`).

## Status

The figures below come from `.ci/run` on a fresh clone at commit 21cad96 with an empty HOME, held to two cores. Its signoff stage ended in SIGNOFF OPEN, and the run closed with `843 passed, 0 failed`.

| check | result |
| --- | --- |
| drc of pnp_array (kit KLayout deck and Magic full rules) | pass |
| lvs of pnp_array (netgen: circuits match uniquely; port order) | pass |
| pex of pnp_array | pass |
| rebuilt (committed cells and benches equal to the built ones) | pass |
| faults guard_ring_missing, emitter_ratio_one, input_device_half_width, trim_on_output_scale | all four caught |

| row | signoff on the schematic, flat resistors | own tempco check, micro-binned resistors |
| --- | --- | --- |
| tc, five corners | met, 14.25 to 20.79 ppm/K | met, 7.45 to 14.78 ppm/K |
| tc_mismatch, 40 samples at tt | missed, 2 of 40 past 50 ppm/K (63.73 ppm/K at worst) | missed, 2 of 40 past 50 ppm/K (68.52 ppm/K at worst), from `bin/sourb check tempco sky130 samples` at commit 921e071 outside CI |
| accuracy, 40 samples at tt | met, 0.0667 % at worst | met at the five corners, 0.0847 % at worst |

The rows tc, tc_mismatch and accuracy stay open until the block is laid out and its extracted netlist is simulated, and tc_mismatch also misses on the schematic. The rows idd, line, psrr and startup are open because their benches and the top cell do not exist yet. The open items are in signoff/pending, which CI prints after every run. The findings of the design review and the test that covers each are in doc/design_review.rst, and the figures of each row by corner and sample are in doc/sizing_sky130.md.

## CI

`.ci/run` prints the time of each stage. On two cores, held there by taskset while other work ran on the other cores, it took 1863 s (31.1 minutes) at commit 578e77b, 1145 s (19.1 minutes) at commit 21cad96, where the tempco bench starts every point from its neighbour's solution, and 1300 s (21.7 minutes) at commit d3289b2, whose sizing step runs its own draft and the budget's second runs. Its spec check, 45 tempco runs, fell from 866 s to 441 s. The earlier runs took 1674 s at commit d2d24ad and 1879 s at commit 482692b. The stage times are in the section Cost of CI of Sizing on SKY130, and they move with the load of the machine.

One tempco run at tt, `signoff sim signoff/bandgap_sky130.toml tempco --corner tt --samples 0 -j 1` held to one core, took 55.04 s with the bench of commit 578e77b and 18.63 s with that of commit 21cad96, the two run side by side on two cores; a second such pair took 64.47 s and 25.43 s, and two more runs of the new bench 24.62 and 24.59 s, so the machine's speed moved by about a third between them. The goal of 15 s is missed in every run and stays in signoff/pending as `sourb:bench:tempco`; the section Tempco bench of Sizing on SKY130 gives where the time goes.