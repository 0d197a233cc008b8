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
     - Step 2 records tc1 and tc2 of every res_xhigh_po and rhigh width in build/KIT/fit.tcl (``bin/sourb fit``, the ``resistor-*`` cases of tests/fit.test, figures in doc/device_fit.md). The A1 expression belongs to step 3 and is open in ``sourb:size:ptat_gain``, ``sourb:accept:prediction_sky130`` and ``bandgap_sky130:spec:tc``.
   * - DR-3
     - MP1 and MP2 drain at VBE1 and MP3 at 0.600 V, so the output current moves by (gds/ID)(VBE1 - Vref), about 20 ppm/K per 0.01 per volt after trim.
     - high
     - Every mirror branch is cascoded on SKY130. SG13G2 uses long L with gds/ID under 0.003 per volt. The tool adds the remaining term to A1 and to the TC prediction.
     - Steps 3 and 4. Open in ``sourb:gmid:sky130``, ``sourb:size:amplifier`` and ``sourb:accept:prediction_sky130``.
   * - DR-4
     - The 40-sample TC row needs about 3.2 sigma. With sigma(Vos) of 0.5 mV only 11% of seed sets pass, and a 0.35 um res_xhigh_po gives 0.97% in R_OUT/R1, which is 32 ppm/K.
     - high
     - The budget of the plan (sigma(Vos) 0.19 mV, MP1/MP2 0.11%, MP3/MP1 0.15%, R_OUT/R1 0.15%). The tool prints the sum per sigma before it writes a netlist.
     - Steps 3 to 5. Open in ``sourb:size:amplifier``, ``sourb:bench:montecarlo``, ``sourb:cell:sky130_resistor_string``, ``sourb:cell:sky130_matched_pair`` and ``bandgap_sky130:spec:tc_mismatch``.
   * - DR-5
     - Switches in series with R_PTAT vary by two orders of magnitude over the corners, so with a 20 um switch the MSB segment halves at -40 C and the TC at ss_cold_lowv is about 180 ppm/K.
     - high
     - Shunt resistors of 128 to 8 times R_PTAT, each with its own switch in series, binary in conductance. Every switch is checked against 0.5% of its shunt at every corner.
     - Step 4. Open in ``sourb:size:trim`` and ``sourb:bench:trim_sweep``.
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
     - The rejection is covered now by the ``roles-ratio-*`` cases of tests/plan.test. The fault belongs to step 4 and is open in ``sourb:fault:emitter_ratio_one`` and ``sourb:size:emitter_ratio``.
   * - DR-9
     - A constant 20 mV source in series with the emitter is no rotation about 0 K, so the trim rotation study fails the clean design and passes the fault.
     - medium
     - The deviation is emulated by a source of 20 mV times T/300 K in series with each emitter, and N changed by 2%.
     - Step 4. Open in ``sourb:fault:trim_on_output_scale``.
   * - DR-10
     - About 140 uVrms at the 37 kHz loop bandwidth that settling needs, against a stretch row of 50 uVrms.
     - medium
     - None for the circuit, because 50 uVrms needs a bandwidth under 1.1 kHz, which costs PSRR at 10 kHz, or 13 times the current. The tool predicts the noise, the bench measures it, and the row stays printed as unmet.
     - Step 3. Open in ``sourb:bench:noise``. The noise row is a stretch row and gates nothing.
   * - DR-11
     - One SKY130 signoff run starts about 230 ngspice processes, and SG13G2 adds more, which leaves little of the 60-minute CI limit on 2 cores.
     - medium
     - The R_PTAT short fault targets spec:tc, the trim sweep runs in ``make test`` at tt only, and CI prints the time of each stage.
     - .ci/run prints the time of each stage from step 1. The fault and bench choices belong to steps 3 to 5.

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
