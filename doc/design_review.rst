Design review
=============

The findings below come from the design review of the plan, made before any design work. Each finding gives the case that fails, its severity, the fix taken or the reason for none, and the test or run that covers it. Where the covering test belongs to a later step of the order of work, the row names that step and the pending row that holds the item until the test exists. A finding is closed only when its covering test runs in CI.

Step numbers follow the order of work: 1 PNP array and SKY130 signoff, 2 paper figures and device fit, 3 gm/ID tables, sizing and schematic benches, 4 amplifier, trim and start-up, 5 remaining leaf cells, whole layout and extraction, 6 views and datasheet, 7 SG13G2.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Current injected into node B from the zero state drives the mirror gate to VDD, and the amplifier tail, a copy of the core current, carries nothing, so Vref stays at 0 V at every ramp. A second state exists at -40 C below about 0.9 uA.
     - high
     - The injector sinks at least 5 uA from the mirror gate until a mirror copy of the core current crosses a threshold between that state and the operating current. The start-up study runs with the amplifier offset forced to each sign.
     - Step 4. Open in ``sourb:size:startup``, ``sourb:bench:startup``, ``sourb:fault:startup_injector_removed`` and ``bandgap_sky130:spec:startup``.
   * - DR-2
     - Cancelling the slope of VBE1 alone gives A1 = 10.40 instead of 10.01, and leaving out the resistors' tc1 moves the 0 K point by 11 to 18 mV, so the trimmed TC is 29 ppm/K on SKY130 and 51 ppm/K on SG13G2.
     - high
     - A1 is solved for zero slope of the whole branch expression with the kit's resistor coefficients, and R_OUT is set from the resulting 0 K point. The device fit records tc1 and tc2 of each resistor width.
     - In part on SKY130: ``bin/sourb size sky130`` solves A1 for zero slope of the whole branch expression with each unit's tc1 and tc2, Q1's current through R_PTAT(T) and the gds term, and sets R_OUT from it (doc/sizing_sky130.md). ``size-a1-closed-form``, ``size-a1-tc1`` and ``size-a1-tc1-sign`` of tests/size.test hold A1 against the closed form and against a change of tc1, and step 2 records tc1 and tc2 of every width (tests/fit.test, doc/device_fit.md). The comparison with a simulation is open in ``sourb:accept:prediction_sky130`` and ``bandgap_sky130:spec:tc``, and SG13G2 in ``bandgap_sg13g2:*``.
   * - DR-3
     - MP1 and MP2 drain at VBE1 and MP3 at 0.600 V, so the output current moves by (gds/ID)(VBE1 - Vref), about 20 ppm/K per 0.01 per volt after trim.
     - high
     - Every mirror branch is cascoded on SKY130. SG13G2 uses long L with gds/ID under 0.003 per volt. The tool adds the remaining term to A1 and to the TC prediction.
     - In part: every SKY130 mirror branch is cascoded in ``bin/sourb size sky130``, which adds the remaining term (3.29e-05 per volt at the tt working point since DR-28, commit 5923137) to A1 and to the prediction, and ``size-gds-term`` of tests/size.test holds the tilt of 0.01 per volt against its closed form. The comparison with a simulation is open in ``sourb:accept:prediction_sky130``, and SG13G2 in ``bandgap_sg13g2:*``.
   * - DR-4
     - The 40-sample TC row needs about 3.2 sigma. With sigma(Vos) of 0.5 mV only 11% of seed sets pass, and a 0.35 um res_xhigh_po gives 0.97% in R_OUT/R1, which is 32 ppm/K.
     - high
     - The budget of the plan (sigma(Vos) 0.19 mV, MP1/MP2 0.11%, MP3/MP1 0.15%, R_OUT/R1 0.15%). The tool prints the sum per sigma before it writes a netlist.
     - In part: ``bin/sourb size sky130`` prints the budget term by term and derives each matched area from the measured coefficients (49.74 ppm/K at 3.3 sigma at commit 5923137 in doc/sizing_sky130.md, with R1A to R1B, cascode and folded-cascode terms that the plan's table lacks), and ``size-budget-*`` of tests/size.test cover the sum. Signoff runs the Monte Carlo as 40 fixed-seed samples at tt on the schematic for the tc_mismatch and accuracy rows. tc_mismatch misses there (2 of 40 samples past 50 ppm/K, section The schematic in signoff of Sizing on SKY130) and stays open in ``bandgap_sky130:spec:tc_mismatch/schematic``, and the laid-out groups in ``sourb:cell:sky130_resistor_string``, ``sourb:cell:sky130_matched_pair`` and ``bandgap_sky130:spec:tc_mismatch``.
   * - DR-5
     - Switches in series with R_PTAT vary by two orders of magnitude over the corners, so with a 20 um switch the MSB segment halves at -40 C and the TC at ss_cold_lowv is about 180 ppm/K.
     - high
     - Shunt resistors of 128 to 8 times R_PTAT, each with its own switch in series, binary in conductance. Every switch is checked against 0.5% of its shunt at every corner.
     - In part: ``bin/sourb size sky130`` checks every drawn switch at the five corners with an ngspice operating point at its own source and fails at 0.5% of its shunt or 0.05% of the branch current. At commit d076eb0 the worst figures were 0.133% (bit 0 at ss_cold_lowv) and 0.0033% (bit 4 at ff_hot_lowv), in the section Switch check of Sizing on SKY130. ``switch-ron-*``, ``switch-leakage-*`` and ``switch-worst-*`` of tests/switch.test put a switch either side of each limit and pick the worst corner in both orders, ``switch-ron-gds`` holds Ron against 1/gds of a second ngspice run, ``switch-leakage-terminals`` holds the off current read at the drain equal to the sum of the other terminal currents, and ``switch-leakage-gmin-ff_hot_lowv`` and ``switch-leakage-gmin-tt`` split it into gmin and the device's own leakage (finding P-3). The trim sweep over temperature is open in ``sourb:bench:trim_sweep``.
   * - DR-6
     - With about 20 pF on the mirror gate, the amplifier tail alone needs about 23 us to pull it 0.75 V after a 1 us ramp.
     - high
     - The injector sinks at least 5 uA from the gate (about 3 us) and the tail is about 3 uA. The supply budget becomes about 13.5 uA.
     - Step 4. Open in ``sourb:size:startup`` and ``bandgap_sky130:spec:startup``.
   * - DR-7
     - On the 1 ms ramp Vref is in its band before the ramp ends, so the last exit lies before the end of the ramp and the bench prints about -250 us.
     - medium
     - Exits are searched only after the end of the ramp, and the figure is 0 when Vref is already in the band. Tests put the last exit before, at and after the end of the ramp.
     - Step 3. Open in ``sourb:bench:startup``.
   * - DR-8
     - With N = 1 in the sizing input, ln N = 0 and R_PTAT rounds to zero units, so the build stops and signoff counts the crash as no catch.
     - medium
     - The fault will patch the netlist writer and the array wiring after sizing, so one Q2 unit stays connected and seven become dummies. The tile plan keeps each unit's role apart from its geometry, and the role decides the emitter net, so the patch changes roles only. An emitter ratio of 1 or less, or one that does not fill an odd square block around Q1, is rejected as a garbled input.
     - In full: the rejection is covered by the ``roles-ratio-*`` cases of tests/plan.test and by ``size-ratio-*`` and ``size-design-n-one`` of tests/size.test. The ``[[fault]]`` entry ``emitter_ratio_one`` of signoff/bandgap_sky130.toml patches the roles of the tile plan, from which both the netlist writer and the tiler take each unit's emitter net, rebuilds the plan, layout and netlist and must fail ``spec:accuracy/schematic``, the schematic item of the accuracy row until the layout exists. Its figures are in the section The schematic in signoff of Sizing on SKY130.
   * - DR-9
     - A constant 20 mV source in series with the emitter is no rotation about 0 K, so the trim rotation study fails the clean design and passes the fault.
     - medium
     - The deviation is emulated by a source of 20 mV times T/300 K in series with each emitter, and N changed by 2%.
     - In full: ``bin/sourb study rotation sky130``, run by ``make all`` as ``make check-rotation``, puts a source of 20 mV x T/300 K in series with every emitter and (kT/q) ln 1.02 against each Q2 unit. At commit b39246e the trimmed TC at 125 C was 20.39 ppm/K, 1.10 ppm/K from the clean curve rotated about 0 K, and the ``[[fault]]`` ``trim_on_output_scale`` read 90.46 ppm/K (section Trim rotation study of Sizing on SKY130). ``study-array-ngspice`` of tests/study.test holds the sources against ngspice, and ``study-verdict-*`` put each limit of the study either side.
   * - DR-10
     - About 140 uVrms at the 37 kHz loop bandwidth that settling needs, against a stretch row of 50 uVrms.
     - medium
     - None for the circuit, because 50 uVrms needs a bandwidth under 1.1 kHz, which costs PSRR at 10 kHz, or 13 times the current. The tool predicts the noise, the bench measures it, and the row stays printed as unmet.
     - Step 3. Open in ``sourb:bench:noise``. The noise row is a stretch row and gates nothing.
   * - DR-11
     - One SKY130 signoff run starts about 230 ngspice processes, and SG13G2 adds more, which leaves little of the 60-minute CI limit on 2 cores.
     - medium
     - The R_PTAT short fault targets spec:tc, the trim sweep runs in ``make test`` at tt only, and CI prints the time of each stage.
     - In part: .ci/run prints the time of each stage. With the 40-sample rows, the four faults and the rotation study in place, it took 693 s on 8 cores at commit f88f3d0 and 1879 s on two cores (``taskset -c 6,7``) at commit 482692b, of which signoff's spec check took 996 s and its faults check 634 s. With the own tempco check added to the build stage it took 1674 s on two cores at commit d2d24ad (section Cost of CI of Sizing on SKY130). The R_PTAT short fault, the trim sweep and SG13G2 are not built yet, so their cost is open with ``sourb:fault:ptat_resistor_short``, ``sourb:bench:trim_sweep`` and ``bandgap_sg13g2:*``.

Second review
-------------

The second review read the plan and the specification and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - At -40 C, with the amplifier offset at its bad sign and a start-up threshold below the low-current state, the core stays near 0.9 uA and Vref settles near 0.27 V. The 1% band about Vref's own DC value is then met, so the start-up row, the tempco bench and the start-up study can all pass on a reference in the wrong state.
     - high
     - The startup bench and the start-up study fail any run whose DC value lies outside 10% of 0.600 V. Nothing was simulated for this case, because neither the core nor the bench exists yet.
     - Step 4. The rule stands in the reasons of ``sourb:bench:startup`` and ``sourb:size:startup`` until the bench and the study exist.

Third review
------------

The third review covers the mirror areas, the output scale, the acceptance comparison, the fault plumbing and the model sets. Its figures for DR-12 to DR-16 and DR-18 to DR-22 are hand calculations from the plan. DR-17, DR-23 and DR-24 rest on one-device ngspice decks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - A SKY130 pfet at 2 uA and gm/ID of 8 has W/L of about 1.1 to 2.1, so the 1,300 um2 of MP1 and MP2 needs L of 25 to 34 um. Tables that end at L = 8 um give only 70 to 135 um2 at gm/ID of 8, and the budget check fails near 75 ppm/K.
     - high
     - The tables reach 100 um. The continuous MOS models bin L only up to 20.2 um, so every L above 20 um is a series stack of 20 um units with one W, and Vdsat of a stack is that of its top unit plus the top unit's source voltage.
     - In full: ``gmid-budget-reached`` and ``gmid-budget-short`` of tests/gmid.test, and the budget lines of ``bin/sourb gmid sky130`` (L of 34.0, 25.3 and 26.9 um for the three mirror areas in doc/device_tables_sky130.md).
   * - DR-13
     - With a 20 kOhm unit, R1 rounds from 27.5 to 28 units and R_OUT from 13.9 to 14, so A2 is 0.73% high and the trim leaves about 27 ppm/K at tt.
     - high
     - The unit counts of R1 and R_OUT are chosen together as the best rational approximation of A2, and the sizing fails above 0.05% of A2 error. The A2 error, the curvature residue and half a trim step join the mismatch sum.
     - In part: ``bin/sourb size sky130`` chooses R1 and R_OUT together (99/179, +0.0115% at commit 5923137) and adds the A2 error, the curvature residue and half a trim step to the budget, and ``size-a2-under``, ``size-a2-past`` and ``size-a2-past-low`` of tests/size.test put the error either side of 0.05%. The simulated TC is open in ``bandgap_sky130:spec:tc``.
   * - DR-14
     - The tempco bench printed no 0 K intercept, so acceptance failed on a missing value, and a prediction with an exact trim differed from a bench on one of 32 codes by up to a factor of 2 in TC.
     - medium
     - The bench prints intercept_v, and the prediction is made at the code that the bench chose.
     - In part: the tempco bench prints intercept_v, the 0 K intercept of the tangent taken from operating points at 22 and 32 C, and ``tempco-intercept-ctat`` and ``tempco-intercept-ptat`` of tests/tempco.test hold it against straight lines of known intercept. The comparison with a prediction at the chosen code is open in ``sourb:accept:prediction_sky130``.
   * - DR-15
     - Only cells were compared with their committed copies, so a changed bench writer could land unseen, and a copy target inside ``make all`` would compare each file with itself.
     - medium
     - ``[[rebuilt]]`` compares the committed copies with the built files, and the copy target ``make commit-generated`` is run by neither ``make`` nor CI.
     - In full: the two ``[[rebuilt]]`` entries of signoff/bandgap_sky130.toml hold cells/sky130/*.spice and benches/sky130/*.sp equal to the built files in every ``signoff run``, and ``netlist-write-build`` of tests/plan.test shows that the netlist step writes its cells and its bench into build/sky130/ only. ``make commit-generated`` copies both and is run by neither ``make`` nor CI.
   * - DR-16
     - The emitter-ratio, input-device and trim faults were planned for a step after their parts.
     - medium
     - Each fault comes with the part it tests, and the trim fault's command is the rotation study with both deviations of example 1 in the same sense.
     - In full: ``emitter_ratio_one`` and ``input_device_half_width`` landed with the core netlist, and ``trim_on_output_scale`` with the rotation study, whose command it runs. The fault adds both deviations of example 1 in the same sense through the study.
   * - DR-17
     - At 125 C the common mode is about 0.48 V, and a standard nfet_01v8 pair leaves its source within 0.06 V of ground, so the tail has no headroom. A pfet_01v8_lvt pair would need its source above the 1.62 V supply at ss and -40 C.
     - high
     - The SKY130 input pair is nfet_01v8_lvt, whose gm/ID tables and mismatch are measured beside the other devices. The sizing prints the tail margin at every corner and fails below zero.
     - In part: ``bin/sourb size sky130`` prints the tail margin at every corner and fails below zero (56.6 mV at ss_reslow_hot_highv at commit 5923137, without the pair's body effect, in doc/sizing_sky130.md), and ``size-tail-above``, ``size-tail-below`` and ``size-tail-vdsat`` of tests/size.test put it either side of zero. No bench prints the simulated margin yet, which is open in ``sourb:size:amplifier``.
   * - DR-18
     - Signoff simulated the committed netlist while a fault's build rewrote only build/sky130/, so faults on the generator could never be caught.
     - high
     - Every ``[[cell]]`` schematic points at build/sky130/cells/, and a fault's build reruns the generator steps that its patch touches.
     - In full: the ``[[cell]]`` schematics and the ``[[bench]]`` deck of signoff/bandgap_sky130.toml name build/sky130/, and the builds of ``emitter_ratio_one`` (``make plan layout netlist``) and ``input_device_half_width`` (``make size netlist``) rerun the generator steps that their patches touch. Signoff's catch of both is recorded in the section The schematic in signoff of Sizing on SKY130.
   * - DR-19
     - The emitter-ratio and input-device faults target the 40-sample accuracy row, about 20 minutes of CI on 2 cores for the pair.
     - medium
     - Not changed, because the specification names those rows. The cost is measured with the CI stages.
     - In full: both faults run on the 40 samples of the accuracy row's schematic item. The tempco bench tries both ends of the trim first and skips the other codes and the sweep when both ends miss 0.600 V by more than 1% on one side, so a faulted sample costs two operating points. The measured time is in the section The schematic in signoff of Sizing on SKY130.
   * - DR-20
     - The planned mismatch terms and fixed terms add to about 56 ppm/K, so the sizing step would stop the build.
     - high
     - The fixed terms are taken first and the remainder over 3.3 sigma is shared among the mismatch terms, from which the areas follow. The area is printed against the stretch row.
     - In full: ``bin/sourb size sky130`` takes the fixed terms first and derives the areas from the room, and fails only when the fixed terms leave no room or the drawn sizes pass 50 ppm/K. ``size-budget-no-room`` and ``size-allocate*`` of tests/size.test cover it, and the drawn area (61,131 um2 at commit 5923137) is printed with whether it meets the stretch row, which it misses.
   * - DR-21
     - Acceptance compared an intercept of R1 I that no bench prints.
     - medium
     - Acceptance compares intercept_v and tc_ppm and prints the R1 I intercept as a prediction only.
     - Open in ``sourb:accept:prediction_sky130``.
   * - DR-22
     - One step held the whole core netlist, the switch checks, the 32-code bench, three faults and a recorded signoff run.
     - medium
     - The work is split into two steps, each fault with its part, and the compensation capacitor is sized from the settling bandwidth and the phase margin.
     - Planning only. The core netlist and its trim landed in the first of the two steps (DR-5 and DR-9 name their coverage), and the trim sweep is open in ``sourb:bench:trim_sweep``.
   * - DR-23
     - The tool's decks loaded the micro-binned models under libs.tech/ngspice while signoff simulates the continuous set under libs.tech/combined, so tables, mismatch and fit would describe other models than the ones judged.
     - high
     - Every MOS and PNP deck of the tool loads the section of the corner from libs.tech/combined/sky130.lib.spice, written out as its .param and .include lines, with the same .spiceinit settings as signoff. The finding expected the continuous models to take any size. They bin L only up to 20.2 um, so long devices are stacks (DR-12).
     - In full: ``kit-section-*`` and ``kit-sky130-*`` of tests/kit.test, ``fit-junction-deck-models`` of tests/fit.test, ``gmid-deck-stack`` of tests/gmid.test and ``deck-seed-pairs`` of tests/mismatch.test (the mismatch decks load section tt_mm as signoff does for a sample). The fit figures moved slightly with the hsa behaviour, as doc/device_fit.md records.
   * - DR-24
     - ngspice applies no tc1 or tc2 to the continuous res_xhigh_po body, so under signoff it is flat over temperature, against -1470 ppm/K in the micro-binned set and -2470 ppm/K stated by the continuous card.
     - high
     - The fit keeps all three sets. The sizing uses -1470 ppm/K, and the predictions are made with each set and compared with their own simulations.
     - In part: ``fit-run-sky130-resistors``, ``fit-stated-*`` and ``fit-move-tc*`` of tests/fit.test and the three resistor tables of the device fit report. ``bin/sourb check tempco sky130``, which ``make check`` and so CI run (finding P-1), runs the built tempco bench at the five corners with every res_xhigh_po mapped to the micro-binned sky130_fd_pr__res_xhigh_po__base, and tests/check.test holds its verdict, its mapping and one mapped unit against the fit at 27 and 125 C. Its figures beside signoff's are in the section The schematic in signoff of Sizing on SKY130. The predictions are open in ``sourb:accept:prediction_sky130``.

Findings of the SKY130 sizing
-----------------------------

The sizing step of SKY130 (``bin/sourb size sky130`` at commit cc5d890) found these cases in the plan. Each rests on the tool's own equations, its gm/ID tables and its measured mismatch, and nothing of the core was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S-1
     - The plan's five-transistor OTA drives the core mirror gate, which sits at 0.24 V at 1.62 V, ss and -40 C, while the source of the lvt input pair sits near 0.30 V there. The input pair's drain lies below its source, by 53 mV of margin in a sizing with that OTA.
     - high
     - The amplifier is the folded cascode of Figure 14(b) of the reference paper (section 5.2), whose input drains sit near VDD and whose NMOS mirror drives the gate.
     - The ``input``, ``source``, ``fold_*`` and ``load_out`` margins of ``bin/sourb size sky130`` at five corners (doc/sizing_sky130.md), and ``size-margin-*`` and ``size-worst-*`` of tests/size.test. The amplifier is simulated inside the block by the tempco bench in signoff and in the own tempco check, and its simulated margins are open in ``sourb:size:amplifier``.
   * - S-2
     - The textbook R1/R4 = (eta - m1)/(m1 - m3) leaves 7.74 ppm/K after an exact trim, because the R4 currents take 15 to 21% of Q3's bias and make it more PTAT as R4 falls.
     - medium
     - The step starts from the textbook ratio and takes the R1/R4 where the trimmed curve is flattest (6.99, 5.08 ppm/K).
     - ``size-textbook`` of tests/size.test shows the textbook ratio holds once Q3's bias dwarfs the R4 currents. The simulated curvature is open in ``sourb:accept:prediction_sky130``.
   * - S-3
     - A difference between R1A and R1B splits the current between Q1 and Q2 as an offset does, at 48 ppm/K per %, and the plan's budget had no such term. The measured Pelgrom coefficients are also larger than the plan's, so the areas reach 58,069 um2 against the 40,000 um2 stretch row.
     - medium
     - The budget holds R1A to R1B and R4A to R4B beside the plan's terms, and the area is printed against the stretch row, which gates nothing.
     - The budget lines of ``bin/sourb size sky130``. Signoff runs the Monte Carlo as 40 fixed-seed samples at tt on the schematic for the tc_mismatch and accuracy rows. tc_mismatch misses there (2 of 40 samples past 50 ppm/K, section The schematic in signoff of Sizing on SKY130) and stays open in ``bandgap_sky130:spec:tc_mismatch/schematic``.
   * - S-4
     - The mirror areas that the budget asks for put over 100 pF on the mirror gate, and the unity-gain frequency falls to 13 kHz at hot corners, under the 36.6 kHz that settling in 20 us needs. The input gates on node B, whose impedance is twice node A's, cost up to 15 degrees of phase margin.
     - high
     - The mirror area is capped where the slowest corner reaches 40.3 kHz, the other terms take the rest of the room, and a capacitor from node A to VSS balances the two nodes' time constants.
     - ``size-loop-*`` of tests/size.test and the loop lines of ``bin/sourb size sky130``. The loop bench is open in ``bandgap_sky130:spec:startup`` and ``sourb:bench:startup``.


Findings of the SKY130 netlist
------------------------------

The first schematic of the SKY130 block (``bin/sourb netlist sky130``) and its operating points in ngspice found N-1 to N-4 in the sizing and in the simulation itself. The switch check and the trim rotation study of the next step found N-5 to N-8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N-1
     - The unmatched copies MP4 and MP5 were the mirror scaled in W and L, drawn in fingers of other widths. ID/W of the kit's pfet depends on the finger width, and a shorter device of the same W/L carries more, so MP5 carried more than a quarter of the branch current and every bias current of the amplifier followed it.
     - high
     - Each copy is drawn in whole fingers of the mirror's own finger width, at the length where they carry its current at the mirror's VGS. The reference cascode is drawn the same way at the cascode's VGS.
     - ``netlist-copies-ngspice`` of tests/netlist.test holds MP4 and MP5 against MP1 in an ngspice operating point within 3%.
   * - N-2
     - The PMOS cascodes had their bulk at VDD, so their VGS rose with the body effect that the tables (VSB = 0) leave out, and the mirrors sat at the edge of saturation instead of 0.1 V above it.
     - medium
     - The cascodes MC1 to MC5 and the folded cascodes MF1 and MF2 have their bulk on their own source, each in its own well.
     - ``netlist-cascode-bulk`` of tests/netlist.test. The wells are open with the layout in ``sourb:layout:sky130_bandgap``.
   * - N-3
     - The cascode bias diode MPB was drawn in fingers of 0.5 um, whose VT differs from the tables' 4 um width, so its VGS and with it the mirrors' VDS missed the sizing.
     - medium
     - A diode whose fingers would fall under 2 um is made a whole multiple of its length longer.
     - The device lines of ``bin/sourb size sky130`` (MPB 4.44 um in fingers of 2.22 um). No own test holds the rule yet.
   * - N-4
     - The block has operating points near 0 V and 0.2 V of Vref besides its own at several corners and temperatures, ngspice-45 solves every point of a DC sweep as from scratch, and a few operating points settle at a Vref of kilovolts, where the voltage coefficient of the continuous res_xhigh_po body lets a resistor chain hold any voltage.
     - high
     - Until the start-up exists, the tempco bench starts every operating point from the sizing's predicted nodes, sinks current from the mirror gate while Vref lies below 0.45 V, shunts every node by 1e14 Ohm, and solves a point outside the supply again at a looser tolerance and 0.01 K either side. A point that stays outside is left out, and the bench then prints no TC.
     - ``tempco-retry-once``, ``tempco-retry-twice`` and ``tempco-short-sweep`` of tests/tempco.test. The start-up is open in ``sourb:size:startup``.
   * - N-5
     - Moving only the five switched shunts from R_PTAT onto R_OUT also takes the mid-code conductance off R_PTAT. The clean block then reaches only 0.588985 V at code 0, and the deviated block of the rotation study reads 13.30 ppm/K at 125 C, inside the 50 ppm/K limit, because the lost A1 and the deviation nearly cancel. The study would catch such a fault only through the clean block's trim.
     - high
     - The fault ``trim_on_output_scale`` keeps the mid-code shunt fixed across R_PTAT and lengthens R_OUT from 61 to 77 units, so the untrimmed block keeps its A1 and its output and the trim acts on A2 alone. The study also fails a trimmed TC more than 10 ppm/K from the clean curve rotated about 0 K, and a clean or deviated block that no code brings within 1% of 0.600 V.
     - The ``[[fault]]`` entry ``trim_on_output_scale`` (90.46 ppm/K, 47.31 ppm/K from the rotated curve, at commit b39246e), and ``study-verdict-rotation-*`` and ``study-verdict-reach-*`` of tests/study.test.
   * - N-6
     - The deviation of example 1 raises Vref by 2.14%, and in the micro-binned resistors the clean block already trims at code 11 of 16. The deviated block therefore trims at code 0, the end of the trim, and stays 0.284% above 0.600 V, past the 0.25% accuracy row.
     - low
     - None in this step. The trim range is sized for 3.3 sigma of mismatch plus the corner spread, 1.957% of Vref, and the TC after trim holds at 20.39 ppm/K. The study prints a note whenever the deviated block trims at an end code.
     - The note line of ``bin/sourb study rotation sky130`` (commit b39246e).
   * - N-7
     - Started from the clean block's V(A), some trim codes of the deviated block settled at a false state near 0.49 V and at kilovolts, and the first search chose a code from them.
     - medium
     - The study starts the deviated block from V(A) raised by Q1's series source, and solves every code with the tempco bench's retry of a point outside the supply.
     - ``study-search-deck`` and ``study-point-deck`` of tests/study.test.
   * - N-8
     - The switch sizing reads Ron from the gm/ID tables at VDS 0.1 V, where a switch with 0.1 V of overdrive nears saturation, and ngspice reads 2.3 to 3.4 times less at 10 mV. Every switch is wider than its 0.25% share needs, which costs leakage and area but no figure.
     - low
     - None yet. The sizing would need the tables at a smaller VDS or an ngspice operating point in the sizing loop.
     - ``switch-ron-table`` of tests/switch.test fails at a ratio of 0.434 and is listed in ``miss:switch-ron-table``.


Fourth review
-------------

The fourth review read the folded-cascode sizing and its report. It used the tool's own solver at the five corners, one-device ngspice decks on the continuous models and a behavioural start-up deck, and simulated no design netlist, so its start-up figures describe that deck and not the design. DR-29 also rests on a simulation of the sized core with the kit's PNPs and resistors and an ideal amplifier and mirrors.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-25
     - Below VBE both core nodes charge through R1 alone, but the balance capacitor puts 40.3 pF on node A against 21.2 pF on node B, so V(B) runs 40 to 70 mV ahead of V(A) during start-up. The amplifier then lowers the mirror current against the injector, and the core hangs near the injector's release threshold for about 14 us (settling 24.1 us after a 1 us ramp at tt, 34.3 us at -40 C and 1.62 V).
     - high
     - The loop is to be stabilised without a large-signal difference between the two nodes' time constants, or node A held to node B until the injector lets go. The sizing estimates the start-up time of its own design, and the start-up bench measures it at every corner and both offset signs.
     - Open, in the start-up step: ``sourb:size:startup``, ``sourb:bench:startup`` and ``bandgap_sky130:spec:startup``. The balance capacitor is still in the sizing.
   * - DR-26
     - The mirror gate carries about 52 pF, not the 20 pF that DR-6 assumed, so a 5 uA injector takes about 10 us to pull it 1 V and the core settles 36.1 us after a 1 us ramp.
     - high
     - The injector is sized from the gate capacitance that the sizing prints, for a slew of 2 us or less (30 uA or more for 52 pF), and draws nothing once the core runs.
     - Open, in the start-up step: ``sourb:size:startup`` and ``bandgap_sky130:spec:startup``.
   * - DR-27
     - At 40.2 kHz of unity gain (ss_reslow_hot_highv), linear settling to 1% from a full step takes 18.2 us and leaves 1.8 us of the 20 us for slewing.
     - high
     - The sizing budgets settling as the slew time plus ln(e0/0.01)/(2 pi f_u) at the slowest corner, with e0 the error at which the injector hands over, and fails above 20 us.
     - Open, in the start-up step: ``sourb:size:startup`` and ``sourb:bench:startup``.
   * - DR-28
     - The budget left out the core cascodes and the folded cascodes, whose VT mismatch reaches the output through the gds of the devices below them, and it read the mirrors' gds at VDS of 0.2 V, below where they work. The gds term added to A1 was 0.00278 per volt for that reason, against 3.29e-05 per volt at the tt working point of the present sizing.
     - medium
     - The gm/ID tables hold VDS from 0.1 to 1.8 V and are read between sweeps, every device is read at the VDS where it works at each corner, the gds term is taken at the tt working point, and the budget holds MC1 to MC4 and MF1 and MF2 (with MP4) beside its other terms, each at the greatest gds/ID over the corners. The cascodes and folded cascodes are sized by the budget like the other matched devices.
     - In full for the sizing: ``bin/sourb size sky130`` at commit 5923137 prints each device's working VDS and gds/ID at five corners, and the budget closes at 6.08 + 3.3 x 13.23 = 49.74 ppm/K with MC1 to MC2 at 0.65, MC3 to MC1 at 0.35, MC4 to MC1 at 0.01 and MF1 to MF2 at 0.49 ppm/K (doc/sizing_sky130.md). ``size-budget-cascode-under``, ``size-budget-cascode-past``, ``size-gds-worst-*``, ``size-drains``, ``size-gds-term-cascode`` and ``size-fold-ratio`` of tests/size.test and the ``transistor-*`` cases of tests/transistor.test cover it, MP1's gds/ID among them against an ngspice operating point. Signoff runs the Monte Carlo as 40 fixed-seed samples at tt on the schematic for the tc_mismatch and accuracy rows. tc_mismatch misses there (2 of 40 samples past 50 ppm/K, section The schematic in signoff of Sizing on SKY130) and stays open in ``bandgap_sky130:spec:tc_mismatch/schematic``, and on the layout in ``bandgap_sky130:spec:tc_mismatch``.
   * - DR-29
     - At the sized currents the kit's PNP gives VBE1 - VBE2 about 0.64 mV above (kT/q) ln 8 at 27 C, because the recombination part of the base current weighs more in the Q2 units, and the junction model took the difference as exactly (kT/q) ln N.
     - high
     - The fit sweeps the PNP from 10 nA to 10 uA and describes the remainder over the analytic junction as a table in ln I and a cubic in T, fails when its residue passes 0.1 mV, and the sizing solves the core with it. The sizing prints VBE1 - VBE2 from the model beside (kT/q) ln N and compares the model with an ngspice operating point of two units at Q1's and one Q2 unit's current.
     - In full for the sizing: the corrected junction lies within 0.0148 mV of ngspice from 10 nA to 10 uA (``bin/sourb fit sky130`` at commit 8d0517a, doc/device_fit.md), and ``bin/sourb size sky130`` at commit 5923137 prints VBE1 - VBE2 0.51 to 0.95 mV above (kT/q) ln N at -40 to 125 C, 0.02 uV from an ngspice operating point at 27 C. The ``fit-*`` current-table cases of tests/fit.test and ``size-pair-*`` and ``size-coverage-*`` of tests/size.test cover it. The comparison with a simulated core is open in ``sourb:accept:prediction_sky130``.
   * - DR-30
     - The plan said that node A carries the negative feedback. The amplifier raises the mirror gate when V(B) rises, so node B, with the higher impedance, carries the negative feedback and node A the positive one.
     - medium
     - The plan is corrected, and the sizing report and doc/sizing_sky130.md follow it. The loop bench is to break the loop at the mirror gate and fail when the low-frequency loop gain is positive feedback.
     - The loop check of ``bin/sourb size sky130`` fails when node B's impedance is not above node A's (``size-loop-*`` of tests/size.test). The loop bench is open with the supply and loop benches of a later step.
   * - DR-31
     - The sizing report gave the input devices 1.594 uA each against the tool's 3.187 uA, called 58,069 um2 a pass of the 40,000 um2 stretch row, and printed the load-mirror pole in rad/s under a kHz label.
     - medium
     - doc/sizing_sky130.md is written again from the printout of one named run. The tool prints whether the area meets or misses the stretch row, read from the specification, and prints the pole in kHz.
     - doc/sizing_sky130.md is written from ``bin/sourb size sky130`` at commit 5923137. ``size-area-meets``, ``size-area-misses`` and ``size-area-garbled`` of tests/size.test and ``kit-spec-max*`` of tests/kit.test cover the area verdict.


Findings of a read against the project's rules
----------------------------------------------

A read of the landed project at commit 895017a against its own rules found P-1 to P-4. The cases of each two-sided bound that were added at the same time found P-5 and P-6 in the tool itself. None of them changes the design, and the sizing at commit d2d24ad writes the same build/sky130/size.tcl as at 895017a.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P-1
     - Signoff loads the kit's continuous models, in which ngspice applies no tc1 or tc2 to the res_xhigh_po body, so signoff's tc row judges resistors that are flat over temperature. The own tempco check, which maps every res_xhigh_po to the micro-binned model whose tc ngspice applies, ran outside make and CI, so no gate held the tc row with the kit's characterised resistor tc.
     - high
     - ``make check`` runs ``bin/sourb check tempco sky130`` as ``make check-tempco`` inside ``make all``, so the build stage of CI fails when a corner passes the tc or accuracy limit or a run cannot be read. README.md and Sizing on SKY130 say which resistor each of the two figures judges.
     - The build stage of ``.ci/run`` at commit d2d24ad on two cores, which printed 7.45 to 14.79 ppm/K (worst at ff_hot_lowv) and at most 0.0847% (tt) at the five corners. The verdict of the check is held by tests/check.test.
   * - P-2
     - tests/all.tcl excused every failure of a case that signoff/pending lists as a miss, so a listed case that raised an error read as the expected miss, and a listed case in a file that crashed was reported as not run.
     - medium
     - The runner excuses a listed miss only when tcltest reports that the case missed its expected result or output. An error, a setup or cleanup failure, a wrong return code and a crash count as failed. The runner takes another folder and pending list as options.
     - ``runner-miss-assertion``, ``runner-miss-error``, ``runner-unlisted``, ``runner-miss-passes``, ``runner-miss-crash``, ``runner-garbled-option`` and ``runner-failures-kinds`` of tests/runner.test, on the fixture folders of tests/cases/runner/.
   * - P-3
     - The case that was meant to hold the switches' off current against a second run checked that the drain current of the off switch equals the sum of its other terminal currents, which Kirchhoff's law makes true of any figure, and nothing said how much of the off current is ngspice's gmin.
     - low
     - The case is named ``switch-leakage-terminals`` for what it checks. Two cases run the check's deck again at gmin = 1e-15 S and hold the fall of the off current of bit 4 within 1% of (1e-12 - 1e-15) S times V(B).
     - ``switch-leakage-gmin-ff_hot_lowv`` and ``switch-leakage-gmin-tt`` of tests/switch.test. In ``make test`` of ``.ci/run`` at commit d2d24ad, gmin is 0.4833 pA of 60.4241 pA (0.8%) at ff_hot_lowv and 0.6670 pA of 0.6731 pA (99.1%) at tt (section Switch check of Sizing on SKY130).
   * - P-4
     - The tempco bench sinks current from the mirror gate until the block has a start-up. Its comment said that the sink draws current only near 0 V, which holds at 0.600 V, but at a Vref near 0.47 V, where a faulted block can rest, it draws about 0.5 uA, so a fault's figure is partly the bench's.
     - medium
     - The bench prints the sink's current at the chosen code as ``sink_ua``, and the account of each fault in Sizing on SKY130 states it. The sink and the nodesets stay open in ``sourb:bench:startup`` until the start-up replaces them.
     - ``tempco-sink`` of tests/tempco.test holds sink_ua at 0.47031 V against the hand figure 30 uA / (1 + exp(20.31 mV / 5 mV)) = 0.5077 uA. In the signoff stage of ``.ci/run`` at commit d2d24ad the sink drew 0.618 to 0.748 uA at the chosen code in the 40 samples of ``emitter_ratio_one``, at a Vref of 0.4683 to 0.4693 V, and 2.6e-12 to 3.1e-12 uA at the five corners and the 40 clean samples (section The schematic in signoff of Sizing on SKY130).
   * - P-5
     - ``sourb::size::sized`` set the gds term to the last pass's result before it left its loop of six passes, and then compared that term with itself, so a term that never settled passed and the sizing was written at a term that no pass had used.
     - medium
     - The loop fails on the sixth pass that has not settled, before it takes the new term.
     - ``size-gds-settle-*`` of tests/size.test put the sixth term 1% and 1e-7 /V either side of the fifth. The four cases past a bound failed before the fix.
   * - P-6
     - ``sourb::transistor::density_at_vgs`` read a VGS on the first point of a sweep's grid but refused one on the last point as outside the sweep.
     - low
     - A VGS on the last grid point is read from the last interval.
     - ``transistor-vgs-at-high`` of tests/transistor.test, beside the cases just inside and past both ends.


Review of the mismatch budget and the repairs: the tempco bench
---------------------------------------------------------------

The review of the mismatch budget and the repairs raised DR-34 to DR-39. The step on the tempco bench takes DR-34 and DR-37, and the part of DR-38 that the bench's own time sets. The rest of DR-38 (a three-temperature deck for the budget's sensitivity runs, and resistor area by unit size rather than count) and DR-35, DR-36 and DR-39 belong to the budget step and the core sized again, and stay open there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-34
     - The bench solved each temperature afresh from the sizing's predicted nodes, and the only guard rejected a Vref outside the supply. A point that Newton carried into a false state inside the supply became a figure: in the review's rerun of tt sample 2 with only the PNP mismatch kept, the 75 C point settled at 1.656 V and the sample read 10,673 ppm/K, while its neighbours lay within 0.1 mV of 0.600 V.
     - high
     - Each point starts from its neighbour's solution. Every point is then held against the line through its two neighbours (an end point against the line through the two points next to it) and against 10% of 0.600 V. The point furthest off is solved again from its other side, and a point that stays off, or the 27 C point, voids the sweep, so the bench prints no tc_ppm, slope_ppm or intercept_v. The tangent points 22 and 32 C are points of the sweep and pass the same check.
     - ``tempco-lone-point`` (1.656 V at 77 C among points at 0.600 V), ``tempco-point-recovers``, ``tempco-point-stays``, ``tempco-line-high-inside``, ``tempco-line-high-past``, ``tempco-line-low-inside``, ``tempco-line-low-past``, ``tempco-line-parabola``, ``tempco-worst-cold``, ``tempco-worst-hot``, ``tempco-trim-point``, ``tempco-tangent-bad``, ``tempco-short-sweep`` and ``tempco-retry-twice`` of tests/tempco.test. Runs: the signoff stage of ``.ci/run`` at commit 21cad96 on two cores, in which no point of the 45 runs (five corners and 40 samples) was solved again, each point took 10 to 19 iterations, and every point lay within 6.55 uV of the line through its neighbours (Sizing on SKY130, section The schematic in signoff). Samples 9 and 13 miss tc_mismatch there at 63.73 and 50.42 ppm/K on smooth curves, so that miss is the design's.
   * - DR-37
     - Under the kit's compatibility mode ``ngbehavior=hs``, ngspice solves every step of a dc sweep afresh from the junction guess (a diode and a resistor swept in 0.1 mV steps took 14 iterations a step, as many as a fresh operating point, against 6 without hs), so ``dc temp`` is no continuation. The bench's operating points had nodesets on 7 of about 1,900 nodes; the 16 other named nets of the block began at the junction guess, and away from 27 C even the 7 were off, so Newton failed and dynamic gmin stepping took 400 to 2,200 iterations. The 32 trim codes were solved afresh each, and a false state at the best code could hand the trim to a neighbour within 1%.
     - high
     - Both halves of the sweep start at 27 C from the chosen code's own solution and go in 5 K steps to 125 and -40 C. Before each point the bench sets nodesets on all 22 named nets of the block and on Vref from the neighbour's solution, by alterparam and reset. The 6 nets that the sizing predicts carry nodesets directly; the 16 others are tied through 1 Ohm to nodes of the bench that carry theirs, and that tie is 1e15 Ohm until code 0 is solved. In the trim scan every code starts from code 0's solution, Vref must rise with the code, each code of a pair that breaks the order is solved again from its neighbour, and a scan still out of order voids the run. Each point's Newton iteration count is printed.
     - ``tempco-scan-recovers``, ``tempco-scan-stays`` and ``tempco-scan-best`` of tests/tempco.test; ``netlist-tempco-codes``, ``netlist-tempco-nets``, ``netlist-grid``, ``netlist-grid-even``, ``netlist-grid-below``, ``netlist-grid-above``, ``netlist-grid-step``, ``netlist-nodes-short``, ``netlist-nodes-unequal`` and ``netlist-tangent-off-grid`` of tests/netlist.test. The trials and their counts are in section Tempco bench of Sizing on SKY130.
   * - DR-38
     - One tempco run at tt took 45.6 s in the review's measurement, and 55.04 to 64.47 s in ``signoff sim`` on one core with the bench of commit 578e77b, so the 45 tempco runs of the spec check took 866 s of the 1863 s of a two-core CI.
     - medium
     - The neighbour's start takes 10 to 19 iterations a point where a fresh point took hundreds. One tt run takes 18.63 to 25.43 s on one core with the bench of commit 21cad96, 34 to 39% of the old bench's time beside it, and past the goal of 15 s: the 34 resets alone take about 8.5 s. The miss stands in ``sourb:bench:tempco`` with its figure, and the trials in section Tempco bench of Sizing on SKY130.
     - ``signoff sim`` of tt on one core with the benches of commits 578e77b and 21cad96 side by side, and ``.ci/run`` on two cores at 578e77b (1863 s, spec check 866 s) and at 21cad96 (1145 s, spec check 441 s), README section CI. The parts of DR-38 that belong to the budget step stay open there.


Review of the mismatch budget and the repairs: the budget against the kit's Monte Carlo
---------------------------------------------------------------------------------------

The budget step takes DR-32, DR-33, DR-35, DR-39 and the part of DR-38 that the budget's own runs set. It sizes nothing again, so the core still misses tc_mismatch, and DR-36 stays with the core sized again after the start-up step.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-32
     - The budget held every MOS and resistor pair but no PNP, while the kit's continuous pnp_05v5_W3p40L3p40 card draws a mismatch of IS and XTI (0.216%) and one of BF, ISE and VAF (2.49%) for every unit, and Q1 and Q3 are single units. Its sigma of 13.34 ppm/K stood against an end slope sigma of 22.6 ppm/K over signoff's 40 tt samples. The device step's Monte Carlo then showed that ngspice draws each use of a subcircuit parameter that holds AGAUSS afresh, so IS and XTI, and BF and ISE, move apart and not together as the card's text suggests: at -40 C the IS draw alone gives a pair sigma of 108 uV, where the joint form predicts 19 uV.
     - high
     - The budget takes four terms for Q1, the Q2 group (at 1/sqrt(8) of a unit's sigma) and Q3: IS alone, XTI alone, and the shares of IB/IE that BF and ISE carry, read at each device's own emitter current and temperature from an ngspice operating point of the kit's unit. The sigmas and NF, XTI and tref are read from the card. XTI alone shifts VBE by -NF (kT/q) delta XTI ln(T/Tnom), a slope and curvature that one trim at 27 C leaves, and Q1's XTI is the largest term of the budget at 13.41 ppm/K per sigma. The PNP terms come to 14.60 ppm/K per sigma and the rest to 13.65, 19.99 ppm/K in all.
     - The PNP Monte Carlo of ``bin/sourb gmid sky130`` (18 runs of 200 pairs at Q1's and a Q2 unit's current, -40, 27 and 125 C, both draws, IS alone, BF alone, each within 3 standard errors of the separate-draw form; Device tables on SKY130, section PNP mismatch), ``size-is-shift-ngspice-m40`` and ``size-is-shift-ngspice-125`` (the IS and XTI shift against a plain PNP card in ngspice within 2%), ``size-is-offset``, ``size-is-offset-separate``, ``size-beta-offset``, ``size-bf-ise-offset``, ``size-pnp-kinds``, ``size-drawn-pnp-under`` and ``size-drawn-pnp-past`` of tests/size.test, and the second runs of every PNP term in ``bin/sourb size sky130`` (Sizing on SKY130, section TC budget as the kit draws it).
   * - DR-33
     - The budget's fixed part was the predicted trimmed TC, 5.60 ppm/K, while the tempco bench reads 16.28 ppm/K with signoff's flat resistors and 14.22 ppm/K with the micro-binned ones at tt.
     - high
     - ``bin/sourb size sky130`` writes its own draft netlist and tempco bench into build/sky130/size/draft/, runs the bench at tt with each resistor set, and takes the simulated TC at the bench's own code as the fixed part of that set's budget. It prints the predicted and the simulated nominal side by side, and fails on a missing or garbled figure of either run. Every term of the budget is also held against a second run of the flat draft at tt with only that group moved by one sigma and trimmed exactly at 27 C, within 20% where either reaches 1 ppm/K per sigma. The folded cascode's term (0.51 against 1.36 ppm/K) and MC1 to MC2 (0.68 against 1.27 ppm/K) miss, so the budget takes those two at their second runs' size, and both misses stand in signoff/pending.
     - ``size-nominal-read``, ``size-nominal-missing``, ``size-nominal-garbled``, ``size-sensitivity-inside-high``, ``size-sensitivity-past-high``, ``size-sensitivity-inside-low``, ``size-sensitivity-past-low``, ``size-sensitivity-sign``, ``size-sensitivity-garbled``, the ``size-verdict-*`` cases and one ``size-sensitivity-check-*`` case per term of tests/size.test, which read the checks of the last build; ``size-sensitivity-check-fold`` and ``size-sensitivity-check-c21`` fail and are listed misses. tests/sensitivity.test covers the copies, the deck and the exact trim.
   * - DR-35
     - A sizing step that read its nominal or the samples from a signoff run would fail on a clean clone, where CI builds before it judges, and in a fault's copy, whose build runs after signoff has emptied build/signoff/.
     - high
     - The sizing step simulates its own nominal and reads nothing from signoff. The comparison with the samples is its own command, ``bin/sourb samples sky130``, which CI runs after ``signoff run`` on that run's report.json and the run logs of its tt samples. The fault input_device_half_width now halves MI1 in the sizing file after the sizing's own draft has run, so its build still succeeds and signoff's accuracy row still sees the halved device.
     - The samples stage of ``.ci/run`` and tests/samples.test (a missing report, one with no spec check, no tt samples, a missing sample and a garbled value each fail); the faults check of the signoff stage of ``.ci/run``.
   * - DR-38
     - One sensitivity run per group on the whole tempco bench would add about 40 runs of 20 s to every build and to the fault that rebuilds the sizing.
     - medium
     - The second runs use a deck of two trim codes at 27 C walked to 125 and -40 C in 20 K steps, about 7 s a run on one core, and the two nominal runs are full tempco benches. The sizing step takes about 2 minutes on three cores with its 35 runs (two nominal tempco runs, two PNP operating-point decks and 31 sensitivity decks), and the 2-core CI took 1300 s at commit d3289b2 against 1145 s at 21cad96. Resistor area by unit size rather than count belongs to the core sized again (DR-36).
     - The build stage of ``.ci/run`` and section TC budget as the kit draws it of Sizing on SKY130.
   * - DR-39
     - A sigma from 40 samples carries about 11% of error, so agreement within 25% does not make 40 of 40 likely.
     - medium
     - The sizing input holds the sampled-to-budgeted ratio with the run that gave it (1.130, signoff's 40 tt samples at a91fe10), and the sizing prints the odds of 40 of 40 at the budget's sigma and at the raised one for both resistor sets. ``bin/sourb samples sky130`` prints the same odds from each signoff run. Closing the budget at 3.3 times the raised sigma belongs to the core sized again.
     - ``size-drawn-odds`` and ``size-drawn-no-room`` of tests/size.test, and the odds cases of tests/samples.test.

Review of the start-up against the built core
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-40
     - The cascode bias (MC5, MN0, MNB, MPB) holds its own zero-current state, so a sink at the mirror gate alone leaves the core off from a supply ramp.
     - high
     - The start-up must also start the cascode bias.
     - ``sourb:size:startup``.
