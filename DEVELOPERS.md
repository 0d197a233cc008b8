# Working on SOURB

## Repository

| path | content |
| --- | --- |
| bin/sourb | the command |
| lib/sourb/ | the Tcl package: kit loading, junction model, paper figures, ngspice runner, device fit, gm/ID tables and mismatch, core equations (core.tcl), sizing from the tables (transistor.tcl, amplifier.tcl, size.tcl), the trim switch check (switch.tcl), tile plan, layout step, netlist writer, own checks |
| kits/ | one Tcl file per kit: model files, device names, fit decks and card values, unit-cell interface, sizing input |
| layout/sky130/ | Magic Tcl leaf cells and the tiler |
| rules/ | the project's own KLayout DRC runsets |
| cells/KIT/, benches/KIT/ | committed copies of build/KIT/cells/ and build/KIT/benches/, made by `make commit-generated` and compared by signoff's [[rebuilt]] check |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | tcltest files; tests/cases/ holds own inputs, tests/fixtures/ files from elsewhere, tests/faults/ the fault patches |
| doc/ | user guide, the device fit report and the design review table |

Each step writes its results to build/KIT/ and the next step reads them, so a step can be rerun alone. Nothing under build/ is committed.

## Generated files

The tool writes generated files only into build/KIT/, and signoff judges those built files. To commit them, run `make commit-generated`, which copies build/KIT/cells/*.spice into cells/KIT/ and build/KIT/benches/*.sp into benches/KIT/ and is never run by `make all` or CI.

## Simulation

sourb::spice::run writes each deck with its own .spiceinit into a fresh run folder and runs `ngspice -b` there with one thread. It reads only `name = value` lines and fails on a non-zero exit, on any line that starts with `Error`, on a line that says the simulation was aborted, and on a missing, repeated, garbled or non-finite value, because ngspice exits 0 after many errors. A deck that prints a sweep prints one scalar per point (for example `value_12 = ...`) from a `while` loop in its control block, so no column format has to be parsed. SOURB_NGSPICE names another ngspice program.

The continuous res_xhigh_po that signoff loads writes its body as an expression of the terminal voltages, so ngspice applies no tc1 or tc2 to it and the resistors stay flat over temperature. `bin/sourb check tempco KIT` therefore runs the tempco bench on a copy of the cells in which every instance is the micro-binned sky130_fd_pr__res_xhigh_po__base of the same nodes, w and l. Its model lines follow the continuous files in the deck, because ngspice keeps the first definition of a subcircuit. The mapping fails on any line that names the resistor in another form. `make check` runs the check at the five corners, so `make` and CI fail when a corner passes the tc or accuracy limit with the resistor tc that the chip will have, while signoff judges the same rows with flat resistors.

`bin/sourb check tempco KIT samples` runs the same mapped bench on the mismatch samples of the tc_mismatch row, 40 at tt, in build/KIT/check/samples/. Signoff's deck of a sample differs from its nominal deck in two lines only: `.param MC_MM_SWITCH=1` in place of 0, written both ahead of the models and again in the parameters after the bench, and `.option seed=N`, where N is the number of the sample. The nominal deck carries seed 1, so sample 1 differs in the switch alone. MC_PR_SWITCH, corner_factor, process_mc_factor, mismatch_factor and the cells stay as in the nominal deck. The check's deck of a sample therefore loads the kit's tt_mm section, which differs from tt only in the switch, and adds the seed line after the resistor lines. The resistor lines set mc_mm_switch too, and in a sample they must set it to 1, because ngspice keeps the last .param of a name for every device and a 0 there turns off the mismatch of the whole block.

The micro-binned subcircuit draws two terms per instance: its body with a sigma of 0.0347/sqrt(W L) and its lumped contact resistance with 0.0472/sqrt(W). The continuous one draws its body with 0.0464/sqrt(W L) and one head term, shared by both heads, with 0.063/sqrt(W). ngspice draws the AGAUSS terms instance by instance in deck order, and a mapped resistor leaves the generator in another state than the continuous one, so a sample of the check is not signoff's sample with other resistors. With seed 9 the 25 PNP units, which come before every resistor in the netlist, draw the same values as in signoff's sample 9, while all 65 MOS devices and all 40 MIM capacitors draw other values. A run keeps its draws across `reset`, so the trim scan and the sweep of a sample see one instance of the block.

The command fails on a run that fails and on a trim_code, tc_ppm, slope_ppm or intercept_v that is missing or garbled. It writes every sample's figures, the mean and sample sigma of slope_ppm and intercept_v, the worst tc_ppm and the count of samples within the limit to build/KIT/check/samples.tcl, and then fails when a sample misses the limit. Neither `make` nor CI runs it (`make check-samples` does).

sourb::study::rotation runs on copies of the built cells in build/KIT/study/rotation/. It takes the tempco bench between its title and its `.control` line as the set-up, so the study starts the block from the bench's predicted nodesets, with V(A) and V(B) set for each temperature and the 16 other named nets left free, and solves each point with the bench's retry. It does not start a point from a neighbour's solution as the bench's scan and sweep do. It adds its own control block: every code by `alter` at 27 C, then the chosen codes by `alterparam` and `reset` at 27 C and 125 C. The code is chosen in Tcl from the printed outputs (sourb::study::choose), the first of equal misses. The deviated array is written by sourb::study::array, which puts a B source with `temper` in series with each emitter, so a change of the array's form fails there.

## Sizing

sourb::core solves the branch equations at one temperature with a secant on Q1's current, a Newton step for Q2's and a damped Newton step for Q3's VBE, so every figure of the prediction, the budget and the margins comes from one solver. A design is a dictionary of resistors as {R27 tc1 tc2}, the PTAT members in parallel with a scale, the mismatch terms (vos, e21, e31, e41) and the gds term. sourb::core::level scales the PTAT conductance for zero slope at 27 C and sourb::core::trim for the nominal output, which is an exact trim of A1.

The junction that the solver calls is the analytic Vg0 and eta model plus the fit's correction table, a natural spline in ln IE of a cubic in T, so each PNP unit is read at its own emitter current. Build a junction only through sourb::core::junction and never change one afterwards, because vbe reads a flat copy of its terms. The sizing fails when a unit current at any corner leaves the table's range.

sourb::amplifier::corner reads every device first at its role's VDS and then at the VDS where it works, from the core's node voltages and the VGS of the other devices, until the VGS settle. The gds term of the mirrors and the budget's cascode terms come from those working points, and sourb::size::sized repeats the sizing pass until the gds term settles within 1%.

sourb::transistor reads the gm/ID tables once per run and interpolates a length between two table lengths at the same ID/W times L, in ln L. A VDS between two sweeps of a table is read from both sweeps at the same ID/W, linear in VDS for VGS, gm/ID and Vdsat and linear in ln gds/ID, whatever order the sweeps have in the file. A VDS outside the swept span fails. Change a kit's gm/ID lengths or VDS grid and the sizing reads the new tables on its next run.

sourb::switch checks the drawn trim switches after the sizing, one deck per corner in build/KIT/size/switch/, with the node voltages of the sizing's own state at that corner. Each deck reads Ron with the gate at VDD and the drain a small drop above V(e2), then alters every source for the off state, since a second copy of the switches would not be the drawn instances. ngspice places its gmin of 1e-12 S across each junction, so at tt and the cold corners the off current is mostly that 1 pS times V(B), 0.7 to 0.8 pA, and the figure errs high.

sourb::budget holds the budget as the kit draws it after the sizing, in build/KIT/size/. It writes the draft cells and tempco bench from the sizing file's lines before they are saved, runs the bench at tt with signoff's flat resistors and with the micro-binned ones (sourb::check::deck), and takes each run's tc_ppm as the fixed part of that set. A design's key pnp holds a VBE offset per device (q1, q2 for the group, q3) as the coefficients {a b c d} of kq T (a + b ln(T/Tnom) + c (T - Tr) + d (T - Tr)^2), which sourb::core::offset adds inside the solver; the IS and XTI moves fill a and b, and the BF and ISE moves a parabola through the shares of IB/IE that sourb::budget::ratios reads from ngspice at each device's current and -40, 27 and 125 C. The mismatch file's pnp `draws` says whether the card's variables move together (joint) or apart (separate); ngspice re-draws every use of a subcircuit parameter that holds AGAUSS, so the SKY130 kit says separate. sourb::budget::moves pairs each term with its move of the schematic for sourb::sensitivity, and sourb::budget::checks records each verdict in the sizing file under `checks`, which the `size-sensitivity-check-*` cases of tests/size.test read. A term that misses its second run enters the budget at the second run's size.

## Netlist and benches

sourb::netlist::bandgap writes the block from the sizing's instance table (`instances` in build/KIT/size.tcl), which holds every MOS instance with its own size, so a fault of the sizing can change one instance. Each resistor is a chain of unit instances and each capacitor an array of unit instances. A stacked device is a chain of equal units from the drain down, its inner nets named after the instance.

A bench is a plain deck with a title line and no models or cells. sourb::bench::compose writes a run deck as signoff does: the title, the corner's models and parameters, the cells and the rest of the bench.

Under the kit's compatibility mode (`set ngbehavior=hsa`) ngspice solves every step of a DC sweep afresh from the junction guess, so `dc temp` carries nothing from one temperature to the next, and the block has operating points near 0 V and 0.2 V of Vref besides its own at several corners and temperatures. The tempco bench therefore runs one operating point per temperature and starts each from nodesets that it moves with `alterparam` and `reset`, since ngspice reads new nodesets only when it reads the circuit again. sourb::netlist::nets lists the 22 named nets of the block that the bench starts: every net of the wiring, the core and the trim, without the ports and the nets inside stacks and strings. The sizing predicts six of them (V(A) and V(B), the mirror gate and the three bias nets), and those carry nodesets from the start. The other 16 are tied by a resistor `link` to bench nodes that carry their nodesets; the tie is 1e15 Ohm until code 0 has been solved from the prediction and 1 Ohm after, and carries no current once the nodesets are released. After code 0 every code and every temperature point starts from a solution the bench has kept in vectors: the scan from code 0's, a code solved again from its neighbour's, and each point of the sweep from the point before it, outwards from 27 C. `rusage totiter` after each point prints its Newton iterations, counted from the reset.

The bench checks what it solved. Vref must rise with the trim code, and each point of the sweep must lie within 0.2 mV of the line through its two neighbours and within 10% of 0.600 V. A code or a point that fails is solved again once from its other side, and a scan or a sweep that still fails is void: a void scan prints no figure, a void sweep only the trim figures. The kit's netlist settings (`trim`, `step`, `tangent`, `band`, `line`, `link`) set these numbers.

Until the start-up exists, the bench also sinks current from the mirror gate through a B-source that falls with exp(-(Vref - 0.45 V)/5 mV). It draws about 3e-18 A at 0.600 V but 0.5 uA at 0.47 V, which a faulted block can settle at, so the bench prints its current at the chosen code as `sink_ua`.

Every node of the bench has a shunt of 1e14 Ohm (`rshunt`), without which some operating points end on a singular matrix. A point can still settle at a Vref of kilovolts, where the voltage coefficient of the continuous res_xhigh_po body lets the chain hold any voltage, and an operating point can fail, which the bench records as 1e3 V. Such a point is solved again from the same start at a tolerance of 1e-5 and then 0.01 K higher and lower before the check sees it. The bench tries both ends of the trim first, and when both miss 0.600 V by more than 1% on one side it tries no other code and skips the sweep, which keeps a broken block's run (for example under a fault) to two operating points. The bench prints each point of the sweep as `tempco: T C V V`, a line that signoff does not read as a figure.

## Sensitivity runs

Each sensitivity of the TC budget (the change of the trimmed end slope per sigma of one matched group) can be checked in ngspice with sourb::sensitivity. You pass the moves and the sizing, and the package runs the schematic at tt once unmoved and once per move, each trimmed exactly at 27 C.

| proc | result |
| --- | --- |
| `copy text move` | the bandgap netlist text with one group moved |
| `deck kit size netlist codes` | the run deck of one netlist at two trim codes |
| `trimmed values codes nominal` | the figures of one run's printout after an exact trim |
| `run kit size netlist codes moves folder` | `{unmoved FIGURES moves {NAME FIGURES ...}}`, each move with `slope_change_ppm` and `intercept_change_v` |

A move is a dictionary `{kind K instances {PATTERN ...} value V ?terminal NET?}`. The patterns are globs of instance names, matched without regard to case, and every pattern must match an instance. The terminal of a series or emitter move is named by the net that the instance connects to it.

| kind | instances | what the copy holds |
| --- | --- | --- |
| gate | one or more MOS instances | each gate on the net OLD_move, with `vmove_OLD OLD_move OLD dc V`, so V(new) = V(old) + V |
| width | one or more instances with w= | w= scaled by (1 + V), every other parameter kept |
| series | exactly one, for a string its first unit | `rmove_NAME NET NET_name V`, V in Ohm between the net and the instance's terminal |
| emitter | exactly one instance of pnp_array (XQ, with Q1 on a, the Q2 group on e2 and Q3 on e3) | the port on NET_xq and a unity E source from it to NET, driven by a B source of V, an expression of `temper` in C |

A B source in series with the emitter takes hundreds of Newton iterations a point below 27 C, so the emitter move drives the series E source from a B source on a node of its own (`move_xq`), which converges as the unmoved block does. Every added element is written before the `.ends` of its subcircuit, in the copy only. The runner writes each copy beside its deck as folder/NAME/bandgap.spice.

The deck loads the models of the kit's sensitivity corner as the tempco bench does, with the kit's PNP array unless the netlist defines one, and takes the tempco bench's set-up (sourb::netlist::setup). For each code it solves 27 C from the sizing's predicted start with the 16 tied nets free, then walks to 125 C and to -40 C in steps of the kit's sensitivity `step`, each point from its neighbour's solution. It prints `vref_CODE_m40`, `vref_CODE_27` and `vref_CODE_125` for each code and `void`, the count of points that failed or lay outside 10% of 0.600 V. A void point stops the walk, and the reduction fails on a void count other than 0. The figures are printed by `print`, since `echo` gives six digits.

The reduction interpolates linearly between the two codes so that Vref at 27 C is exactly the nominal output, and fails when the nominal lies further outside them than their own span. The sizing step takes the codes `spread` either side of the code that its nominal run chose (kit setting of the sensitivity section), because a move of one sigma shifts the trim by up to two codes; the trim is binary in conductance, so Vref is close to linear in the code over that span. The slope is (V(125 C) - V(-40 C)) / (nominal x 165 K), and the intercept is taken at 0 K on the tangent at 27 C of the parabola through the three points.

The step was chosen on the unmoved block at tt, codes 18 and 19, each deck on one core:

| step | iterations a point | time of one deck |
| --- | --- | --- |
| 5 K | 10 to 18 | 24.2 s |
| 10 K | 11 to 18 | 13.3 s |
| 15 K | 11 to 18 | 8.8 s |
| 20 K | 11 to 18 | 7.4 s |
| 30 K | 11 to 18 | 6.3 s |
| 40 K | 13 to 756 (27 C to -13 C) | 15.6 s |
| direct | 18 to 367 (27 C to -40 C) | 6.9 s |

Every step printed the same Vref within 0.4 uV, and with 5, 20 and 30 K the changes of four moves agreed within 0.0001 ppm/K. The kit keeps 20 K, half the step at which the first point below 27 C stops converging directly.

## Layout

A leaf cell is one Magic Tcl file of explicit `box` and `paint` commands. No kit layout is copied and Magic's device generators are not used. The tile plan carries every position, wire, via and port label in um on the 0.005 um grid, so the tiler only paints what the plan lists. The same plan will drive the KLayout placement on SG13G2.

The guard ring rule (rules/sky130_guard_ring.drc) looks for a hole in the ring material (p-tap, local interconnect and metal1 together) that contains each device group and lies within 2.0 um of it. A guard ring must therefore stand apart from the devices' own taps and join them in metal only, because a ring joined to the collector taps on all three layers has no such hole and fails. The rule recognizes PNP units by their PNPID marker. Matched MOS groups are not recognized yet; they join the rule with the matched pair cell.

Magic loads a stale .mag from its working folder in place of a new cell, so `bin/sourb layout` empties build/KIT/mag/ before every run. Magic also exits 0 after a Tcl error, so the layout step looks for the tiler's closing line and its output files.

## Tests

`make test` runs every tests/*.test file in its own tclsh and ends with the line `N passed, N failed`. Scratch files go to build/test/. Every own check has cases just past each limit, on both sides of a two-sided one, unequal values in both orders where it picks a worst, and a missing or garbled input, which must fail.

A case that fails stays in and gets a `miss:` row in signoff/pending. It is never replaced by one that passes. The runner excuses a listed miss only when tcltest reports that the case missed its expected result or output. A listed case that raises an error, a file that crashes and a listed case that no file runs all count as failed, and so does a listed case that passes. `tclsh tests/all.tcl -directory DIR -pending FILE` runs the files of another folder against another list, which tests/runner.test does on the fixture folders of tests/cases/runner/.

## Faults

A fault is a patch in tests/faults/ whose first lines say that it is a deliberate test bug, added with the part it tests. It has a `[[fault]]` entry in the signoff configuration. Signoff plants it in a copy of the project and expects the named check or command to fail, so a patch that no longer applies shows up as a fault not caught.

## Pending list

signoff/pending is a narrowing of the locked list. Add a row for every figure that is not met and for every cell, bench or fault that is not built, and remove a row only when its item passes. Start a row's reason with `tool:` when `signoff` itself is wrong or cannot serve the design.

## Rules of the house

Put no `m=` on an own subcircuit, because ngspice can drop it silently; repeat the instance. Compile nothing with `-march=native`. Run ngspice with one thread per run and fixed seeds.
