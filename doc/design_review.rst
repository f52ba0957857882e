Design review
=============

The design under review is ``bgr_0v6``, a current-mode (Banba) reference that
Giarb sizes for a VREF of 0.60 V from a 1.08 to 1.32 V supply over -40 to
125 C on SKY130. Its core is a 3x3 pnp array at a ratio of 8, res_xhigh_po
resistors R1, R2A, R2B and R3, three lvt PMOS current sources and a
five-transistor error amplifier. The review was made on the plan (Giarb
architecture) before any of it was built.

Each row gives a case that breaks the plan as first written, its severity,
what the plan now does about it, and the test or run that will catch it if it
comes back. The project skeleton, the characterisation tables, the sized
schematic with its benches, the leaf cells, the 3x3 pnp array and the matched
tiles exist so far. Where the covering test is not written yet, the row names the step of
the plan's order of work (Giarb architecture, section Order of work) that
adds it.

First review
------------

The thirteen findings are those of Design review of the plan. Their figures
were read from that document and were not run again for this one, except the
flat resistance in finding 2, which ``tests/cases/kit_resistor_temp.sp``
reproduces.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At tt, 27 C and 10 pF the pnp shot and base-current flicker noise was
       missing from the budget. Q1 adds about 85 uVrms and Q2 about 60, so
       the total is 160 to 177 uVrms against 150. Raising every current by
       the 1.36 that the supply row allows only reaches 151 uVrms.
     - high
     - The budget carries pnp and R2 lines, with gains of 0.55 R3 at ``va``
       and 1.55 R3 at ``vb``. Giarb characterises both pnp units and picks
       one by noise. The small unit has about 14 times less noise current at
       10 Hz.
     - The pnp choice, ``choice-1.1`` in ``tests/characterisation.test``,
       which picks the small unit for ``bgr_0v6``. Giarb's noise budget
       carries Q1 and Q2 (21.7 and 18.8 uVrms in the sizing report of
       d8b92f7), and ``tests/noise.test`` checks its integration and sum.
       The ``noise`` row, met on the schematic at 101.7 uVrms (CI run of
       d8b92f7), against 97.3 from the budget. The per-source comparison
       with ``.noise`` comes with step 4.
   * - 2
     - ngspice drops the temperature coefficient of res_xhigh_po. A
       0.69 x 100 um segment reads 315.4 kOhm at -40, 27 and 125 C, so the
       hot current rise that silicon will show never appears in simulation.
     - high
     - Giarb sizes from what the simulator does, keeps R(T) in its tables and
       reports a second supply-current estimate with the kit's coefficient on
       plain resistors. The datasheet states this.
     - ``tests/kit_resistor.test``. The R(T) tables, held flat against the
       kit's coefficient by ``res-1.2`` in ``tests/characterisation.test``.
       The sizing report's current estimate with the kit's coefficient
       (7.40 uA at most) and the ``idd_kit`` row, met on the schematic at
       8.38 uA (CI run of d8b92f7).
   * - 3
     - The first-cut R2 was 7.7 % high, because the VBE slope at the PTAT
       current is about -1.81 mV/K and not -1.95. R2/R1 of 10.88 gives 110 to
       116 ppm/C at every corner, against 12 to 15 ppm/C at 10.10.
     - medium
     - The first cut now has R2 of about 1.09 MOhm and R3 of about 540 kOhm.
       The TC budget has lines for the ratio, the mirror ratio and the offset
       drift.
     - ``solve-1.1`` to ``solve-1.5`` in ``tests/core.test`` (R1, R2/R1 and
       R3/R1 against a hand calculation at tt and 27 C). The ``tc`` row, met
       on the schematic at every corner (50.8 ppm/C at most, signoff run on
       daff4da).
   * - 4
     - M1 and M2 sit at VDD - VBE1 and M3 at VDD - VREF. With L = 4 um the
       ratio I3/I1 moves 2.2 % over temperature at 1.08 V (about 130 ppm/C).
       At ss_cold_low PSRR is 38.4 dB with matched devices and 29.4 dB with
       only M3 cascoded. L = 16 um gives the same gds as L = 8 um.
     - high
     - M1 to M3 are matched, the ratio term enters the core solve and the TC
       prediction, and low-voltage cascodes go on all three where needed. The
       OTA load runs at the current density of M1 to M3. PSRR is predicted
       from both terms.
     - The ``tc`` row at every corner, with the mirror ratio term in the
       solver's prediction (``giarb::core::Point``). The mirrors are long
       (L = 8 um). The corner spread that stops ``tc_kit`` is listed as
       ``bgr_0v6:spec:tc_kit/schematic``. Giarb's PSRR prediction from
       R3 |gds3 - gds12| (``psrr-1.2`` in ``tests/levers.test``) gives 27.5
       dB at fs_cold_low, and the ``psrr`` row measures 27.5 dB there (CI run
       of d8b92f7), missed. Cascodes on all three were sized and run in a
       scratch copy and gave 25.3 dB, because M1 and its cascode share
       0.244 V at 1.08 V and -40 C, so they were not kept. The three attempts
       stand in ``bgr_0v6:spec:psrr/schematic`` and ``doc/sizing.md``.
   * - 5
     - At ss and sf, -40 C and 1.08 V the output-side input device of the
       amplifier has a VDS of 0.013 to 0.08 V. The 2 to 5 mV of offset that
       follows moves VREF by 12 to 28 mV at the cold end only.
     - high
     - The headroom report holds every amplifier device to 4 VT plus a margin
       at every corner, temperature and supply that the rows run, with
       VSG(M1) at most about 0.70 V. A level shift or a second stage is the
       fallback.
     - ``headroom-1.1`` to ``headroom-1.5`` in ``tests/core.test``, with a
       case just past the margin. The sizer takes its inputs from taps of R2A
       and R2B at 0.79 and stops on a negative margin. The ``tc`` and
       ``start`` rows at the cold corners, met on the schematic.
   * - 6
     - Cutting the input-pair area to an eighth may leave the noise row
       passing. A 100 um2 pair gives 23 uVrms of flicker, and the faulted
       total is about 146 uVrms.
     - high
     - Giarb predicts the faulted noise, and the fault gets a second entry on
       Giarb's per-source check. It stays listed if the honest design does not
       reveal it.
     - The sizing report predicts the faulted noise (101.5 uVrms on the kit
       netlist at d8b92f7), and a scratch ``signoff sim`` of the faulted
       netlist read 105.8 uVrms, under 150, so the ``noise`` row does not
       reveal it. The ``pair_area_eighth`` entries, with the per-source
       check, come with step 7 (``giarb:build:fault_pair``).
   * - 7
     - At -40 C with high resistors R3 CL is about 7.4 us, which takes 34 us
       to reach 1 %. With a 20 kHz loop the total is 51 to 60 us before
       start-up is counted.
     - medium
     - The loop crossover stays above about 100 kHz at tt. A narrower loop is
       no longer used to lower noise.
     - The ``settle`` row at -40 and 125 C, every corner: 30.7 us at most
       on the schematic (sf_hot_low, -40 C). Cc is sized for a 150 kHz
       crossover at tt.
   * - 8
     - The gates of M1 to M4 put 2.4 to 5 pF on ``vg``. With Cc of 2 pF the
       margin is about 59 degrees at tt and 46 at ss_cold_low. With Cc above
       about 25 pF a cut to a quarter still leaves it above 60.
     - medium
     - The phase margin is computed with the gate capacitance at the worst
       corner and predicted with Cc cut to a quarter.
     - The ``pm`` row, met on the schematic at 62.8 deg (ss_cold_high, CI
       run of d8b92f7) with Cc of 28.0 pF against 8.5 pF of gates. A
       scratch ``signoff sim`` of the ``stb`` bench with Cc cut to a
       quarter read 33.3 deg at fs_cold_low and under 60 at six corners,
       so the row reveals the fault. Giarb's own model reads high (84.8
       deg at tt against 69.4), listed as ``giarb:predict:pm``. The
       ``ccomp_quarter`` entry comes with step 7.
   * - 9
     - A start-up that senses ``va`` releases inside the dead zone. At ss and
       -40 C, with the pnps off, Za equals Zb and the error signal is 4.5 uV at
       ``va`` of 0.51 V, so the core can stop near a ``vref`` of 0.29 V.
     - medium
     - The start-up senses ``vref``. Giarb checks its release point against
       the dead-zone edge at the cold and hot corners.
     - The ``start`` row at -40 and 125 C, every corner: 0.596 V at least on
       the schematic. The start-up check of the sizing report (release at
       0.400 and 0.390 V against dead-zone edges of 0.374 and 0.215 V at
       ss_cold_low and ff_hot_high). The ``startup_removed`` fault (step 7).
   * - 10
     - The views step read sign-off figures before the sign-off run had
       written them. On a clean checkout the datasheet and the Verilog-A fit
       read nothing, or the previous landing's figures.
     - medium
     - The symbol and LEF are built before sign-off. The model and datasheet
       are built after ``signoff run`` in the same CI job, from its report.
     - CI order, and a datasheet that names the run behind each figure
       (step 8).
   * - 11
     - CI did not fit 60 minutes on 2 cores. Two to four times the 21 to
       31 minutes on 8 cores, plus one rebuild for each planted fault, comes
       to 75 to 115 minutes.
     - medium
     - The first issue times a whole CI run and gives each step a budget. The
       table grid is cut to what the sizer reads, and tables may be committed
       with their generator and checked by regenerating a fixed subset.
     - The step times of ``.ci/run`` in ``doc/ci.md``, on this machine and
       on two cores (step 1).
   * - 12
     - The kit's library header swaps the meaning of sf and fs. In the models
       sf moves pfet_01v8_lvt vth0 by -0.149 V and nfet_01v8_lvt by
       -0.027 V, which is fast NMOS and slow PMOS.
     - low
     - Corners keep the kit's section names, and the documents describe them
       by behaviour.
     - ``corner-1.1`` in ``tests/characterisation.test``, which finds sf
       fast for the nfet and slow for the pfet, and the corner table of
       ``doc/characterisation.md``.
   * - 13
     - A transistor-level sketch (small pnp, taps at 0.8, five-transistor
       OTA, 5.9 uA, tt, 27 C) gave 182 uVrms. Twice the current gave 167,
       four times 143, and a 40 pF load 106. Each weak-inversion source
       integrates to about q VREF / (2 C), whatever its current. The sketch
       also showed 53 ppm/C at tt and a false operating point at -40 C.
     - high
     - Capacitance at ``vref`` comes first, bounded by settling (R3 C under
       about 8 us), then degeneration of M1 to M3, then current.
     - Giarb's budget and levers in the sizing report, with
       ``tests/noise.test`` and ``tests/levers.test``: 23 MIM units at
       ``vref`` to an R3 C of 10.9 us and the tail at twice M4's current
       take the budget from 174.2 to 140.0 uVrms with the resistor bodies.
       The ``noise_body`` row, met on the schematic at 143.6 uVrms, the
       ``settle`` row at 45.6 us and the ``start`` row at 0.596 V (CI run of
       d8b92f7).

Second review
-------------

A second review of the plan raised two cases about the kit resistor. Both
were run with ngspice 45 on the kit's combined library at tt, each deck in its
own folder with ``set ngbehavior=hsa`` and ``set num_threads=1``, and both
hold. The two decks are kept as ``tests/cases/kit_resistor_temp.sp`` and
``tests/cases/kit_resistor_noise.sp``. You can run them again with
``tclsh tests/kit_resistor.test``, which checks what ngspice does today so that
a kit or simulator update is noticed. It does not claim that this behaviour is
correct physics.

.. list-table::
   :header-rows: 1
   :widths: 3 40 7 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``kit_resistor_temp.sp`` printed 315.449, 315.454 and 315.423 kOhm
       at -40, 27 and 125 C, so sign-off sees flat resistors. Silicon follows
       the kit's coefficient, which moves R1 and with it the PTAT current in
       each pnp. VBE1 then shifts against the flat case and VREF, through
       R3/R2, gains about 5.8 mV over the range (58 ppm/C) against a 5.9 mV
       box. The TC row can pass in sign-off and fail on silicon.
     - high
     - Repeat the ``tc`` bench at every corner with plain resistors that
       carry the kit's coefficient, and choose R2/R1 so that both results
       meet the specification's TC row.
     - ``tests/kit_resistor.test`` and ``res-1.2`` in
       ``tests/characterisation.test`` for the simulator's behaviour. The
       ``tc_kit`` and ``op_kit`` command benches (``tests/command_bench.test``
       holds the replacement against the kit device's own ``.op``). On the
       schematic ``idd_kit`` is met (7.03 uA at most) and ``tc_kit`` is not
       (76.0 ppm/C at ff_hot_high, signoff run on daff4da), so the case
       stands as ``bgr_0v6:spec:tc_kit/schematic``.
   * - 2
     - ngspice turns the body of res_xhigh_po into a behavioural source
       (``b.xkit.x0.brbody``), which has no thermal noise.
       ``kit_resistor_noise.sp`` printed 1.746 nV/rtHz for a 315.45 kOhm
       segment, which is the noise of its two 92.07 Ohm heads (1.747 by
       hand), against 72.31 nV/rtHz for a plain resistor of the same value
       (72.31 from 4kTR). The resistor lines of the plan's budget (R3 18,
       R1 44, R2A and R2B 21 uVrms, about 52 uVrms in power) are missing
       from the simulated ``noise`` row.
     - high
     - A check that runs ``.noise`` with each kit resistor replaced by a
       plain resistor of equal value, held to the specification's noise row.
     - ``tests/kit_resistor.test`` for the simulator's behaviour. The
       ``noise_body`` command bench, which ``tests/command_bench.test``
       holds to 4kTR through one pole, measures 143.6 uVrms at tt on the
       schematic (CI run of d8b92f7), met, so ``giarb:miss:noise_resistor_body``
       is closed. The row stays open for the extracted block.

The figures of case 1 follow from the kit's own coefficients for the
res_xhigh_po body at the tt sheet resistance of 2000 Ohm, tc1 = -2.47e-3 and
tc2 = 2.7e-6 per K with tnom at 25 C. Against 27 C they give R(125)/R(27) =
0.780 / 0.9951 = 0.784 and R(-40)/R(27) = 1.1720 / 0.9951 = 1.178. With VT of
34.31 mV at 125 C and 20.09 mV at -40 C, VBE1 moves by
34.31 mV x ln(1 / 0.784) = +8.4 mV hot and 20.09 mV x ln(1 / 1.178) = -3.3 mV
cold. With R3/R2 of 0.495 (540 kOhm over 1.09 MOhm) VREF gains
0.495 x 11.6 mV = 5.8 mV over the range, or 58 ppm/C, against the 60 ppm/C
limit. The case as first raised used tc1 alone (0.755 and 1.17), which gives
+9.6 and -3.1 mV and 64 ppm/C. Its steps are right but its resistor ratio is
high by the tc2 term. A single-device run of the small pnp unit at 0.5 uA
times T / 300.15 K, not kept in the project, gave +8.96 mV at 125 C and
-3.43 mV at -40 C for the same current ratios, which brings the shift to about
62 ppm/C. Either way the shift alone fills the box, so any TC left over from
the flat-resistor sizing takes silicon past the limit.

The same run confirmed that ngspice applies tc1 and tc2 to a plain resistor
(0.784 and 1.178 of its 27 C value), so the fix for case 1 can be simulated.

Review of the noise issue's change
----------------------------------

The amplifier sizing against the noise budget first added low-voltage
cascodes on M1 to M3 (biased from a PMOS diode fed by a sink from ``nb``),
the tail at twice M4's current with a 64-finger pair and 16-finger loads, Cc
of 143 MIM units and 12 MIM units at ``vref``. A review helper that had no
part in the design was given the requirements and that change, and worked
cases at the worst corners with ngspice, each deck in its own folder. Its
netlist carried an emitter bug that the review found (row 10), so its figures
for supply current and TC are of that netlist. The cascodes were then dropped
and the pair returned to 32 fingers, which is the design that landed. The
last column says what covers each row in the landed design.

.. list-table::
   :header-rows: 1
   :widths: 3 34 7 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``idd`` of 10.19 uA at ff_hot_high, 27 C, 1.32 V, and 10.01 to 10.11
       at ss_cold_high, against 10.
     - high
     - Most of it came from row 10. The cascode bias and the doubled tail
       add the rest. The landed design has no cascode bias.
     - The ``idd`` and ``idd_kit`` rows, met on the schematic at 6.64 and
       8.38 uA (CI run of d8b92f7). The sizer holds its predicted current
       under a share of the limit (``supply-1.1`` and ``supply-1.2`` in
       ``tests/levers.test``).
   * - 2
     - ``pm`` of 45.9 deg at ss_cold_high and 48.2 at fs_cold_low. The
       64-finger pair's gate capacitance on the taps (about 170 kOhm) costs
       most of it, and the cascodes about 5 deg.
     - high
     - The landed pair has 32 fingers a side, and the cascodes are gone.
     - The ``pm`` row, met at 62.8 deg at ss_cold_high (CI run of d8b92f7).
       The margin is thin, and Giarb's model leaves out the taps' pole
       (``giarb:predict:pm``).
   * - 3
     - ``psrr`` of 25.3 dB at fs_cold_low with the cascodes. The cascode of
       M1 kept 96 mV against a VDSAT of 87 mV, and M1's drain voltage grew by
       126 mV per volt of supply against 14 mV on M3. Resizing the bias gave
       25.5 to 28.3 dB. 40 dB needs about 60 mV more between VDD and ``va``
       at -40 C.
     - high
     - A change of topology, not a resize: more room between VDD and
       ``va`` at -40 C, or a loop that makes M3's drain follow M1's.
     - ``bgr_0v6:spec:psrr/schematic``, with the attempts in
       ``doc/sizing.md``. The same cascodes with the emitter bug mended gave
       31.8 dB at fs_cold_low and 38.1 at ss_cold_low (scratch
       ``signoff sim``).
   * - 4
     - ``noise_body`` of 150.5 uVrms at tt.
     - high
     - The capacitor at ``vref`` is bounded at 11 us instead of 8.9 us.
     - The ``noise_body`` row, met at 143.6 uVrms (CI run of d8b92f7).
   * - 5
     - The cascode split missed its own margin at fs, low resistors, 1.08 V
       and -40 C (89.7 mV against 90.4).
     - medium
     - No cascode in the landed design.
     - None needed.
   * - 6
     - At ss_cold_low and -40 C the start-up fired twice. After the first
       release the core fell to ``va`` of 0.60 V with the tail at 0.056 V,
       the pair under its common-mode range, and with the second kick
       disabled the block stayed at ``vref`` of 0.163 V.
     - medium
     - Not needed for the landed design, checked below. A start-up that
       releases on the OTA's input range, or a floor current in the tail,
       is the fix if it comes back.
     - The ``start`` and ``settle`` rows at -40 and 125 C. A start-up run of
       the landed netlist at ss_cold_low and at sf_hot_low, -40 C, saving
       ``su`` and ``tail``, showed one pulse of the start-up each and the
       tail at 0.19 V or more after 15 us. Mismatch was not run on the
       start-up.
   * - 7
     - With Cc cut to a quarter the ``stb`` bench printed 90.9 deg at tt at a
       point where ``vref`` was 0.49 V, so a block away from its working
       point could pass.
     - medium
     - ``stb`` now fails when ``vref`` is under the ``start`` row's floor at
       the point that it linearises, or when ``vref`` swings by more than
       1 mV over the second half of the run after that point.
     - ``command_bench-4.7`` and ``4.8`` (an output just over and just
       under the floor) and ``command_bench-7.1`` to ``7.5`` (a swing just
       under and just over 1 mV, rising and falling) in
       ``tests/command_bench.test``.
   * - 8
     - ``vref`` overshot to 0.991 V at sf_hot_low, -40 C, during start-up.
     - low
     - None in this issue.
     - The landed netlist peaks at 0.738 V there (the start-up run above).
       No row bounds the overshoot.
   * - 9
     - The tail sits at its VDSAT at 125 C and 1.08 V, and the output-side
       input device keeps 79 to 84 mV at sf, 1.08 V, -40 C, under the
       90 mV of 4 VT plus 10 mV, without a row failing.
     - low
     - None in this issue. The headroom report predicts these two devices
       at their limit (margins of 0.2 and 1.9 mV), so the prediction reads
       up to about 10 mV high.
     - The headroom report, and a comparison with the operating point that
       comes with the predictions (``giarb:build:prediction_check``).
   * - 10
     - Every resistor segment of the reviewed netlist was 8 um instead of
       the sizing's 11.13 um, so every branch carried about 1.4 times its
       current.
     - high
     - The cascode block of the emitter reused the variable that held the
       segment length for the bias diode's length. The block was removed
       with the cascodes.
     - ``netlist-1.1`` in ``tests/levers.test``, which holds every resistor
       segment of the emitted netlist to the sizing's length.

Review of the drain equaliser
-----------------------------

The drain equaliser holds the drain of M3 (``d3``) at ``va`` with a PMOS
series device between M3 and ``vref`` (8 fingers of W 4 and L 0.5 um, in its
own n-well on ``d3``) and an auxiliary amplifier on its gate (``sg``). The
amplifier's NMOS pair drains its ``d3`` side to ``vdd`` and folds its ``va``
side through a PMOS cascode into an NMOS diode, which an output device on
``sg`` mirrors against a pull-up. Its reference, fold source and pull-up are
copies of M1 on ``vg``. Five MIM units loaded ``sg`` in the reviewed netlist
(four since finding 4), and the start-up also
pulls ``sg`` to ground while ``vref`` is low. With the equaliser the core was
solved again, which lowered R2/R1 from 9.58 to 9.04 and raised the branch
current, so the sizer took a pair of 64 fingers a side at twice M4's current.

A review helper that had no part in the design was given the requirements,
the plan, the emitted netlist and the sizing report of that design, and
worked the cases of the issue with ngspice, three runs at a time in a scratch
folder. It found five faults. The first was also measured by the project's
own ``signoff run`` of the same netlist (51.2 deg at ss_cold_high), and its
fix changes the architecture: capacitors across R2A and R2B above the taps.
The helper simulated its own version of that fix (22 MIM units a side) at
the three cold corners and at tt, and the project's version (Giarb's matched
value, 14 units a side) was run through ``signoff run`` whole. No second
review was made of the capacitors alone.

.. list-table::
   :header-rows: 1
   :widths: 3 34 7 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The main loop's phase margin was 51.2 deg at ss_cold_high, 55.4 at
       fs_cold_low and 57.2 at ss_cold_low (all -40 C, 10 pF). The 64-finger
       pair puts about 1.5 pF on each tap, about 0.27 MOhm, a pole near the
       crossover. Without the equaliser the same core read 54.0 deg, so the
       equaliser itself cost 2.8 deg.
     - high
     - A capacitor above each tap (``va`` to ``ta``, ``vb`` to ``tb``) makes
       the divider flat in frequency: Giarb sizes it to the pair's gate
       capacitance times tap / (1 - tap), 14 MIM units a side. Cc alone was
       tried first: 200 units gave 59.5 deg (scratch run).
     - The ``pm`` row, met at 64.7 deg at ss_cold_high (CI run of
       9c78b33). ``lead-1.1`` and ``lead-1.3`` in
       ``tests/levers.test`` hold the capacitor to the hand formula and to
       the netlist.
   * - 2
     - PSRR at 100 Hz read 39.96 dB at sf, -40 C, 1.08 V with typical
       passives, a point that is not one of the specification's corners.
       The main amplifier's output-side input device keeps 0.100 V there
       against the 0.090 V it needs, so ``va`` moves by 0.81 mV/V. The
       equaliser adds about 0.3 mV/V.
     - medium
     - None in this change. More room for that device (wider M1 to M3, a
       lower tap) fails other corners today (``doc/sizing.md``).
     - Listed as ``giarb:miss:psrr_sf_cold`` in ``signoff/pending``, for the
       crossing study (``giarb:build:crossings``).
   * - 3
     - The series device has about zero margin over 4 VT at 27 C (-1.4 mV at
       fs_cold_low, 1.08 V), and the sizing report left it out of its
       headroom table.
     - low
     - The device need not saturate: the amplifier holds ``d3`` at ``va``
       while it conducts. The report now prints its drain voltage at -40,
       27 and 125 C at every corner in a table of its own, and says why it
       is not held to 4 VT.
     - The sizing report's section on the series device's drain voltage,
       and ``series-1.1`` and ``simulated-1.1`` in
       ``tests/equaliser.test``.
   * - 4
     - The report's predictions read high: the equaliser's DC gain 35.8 dB
       against 33.5 dB and its crossover 269 kHz against 209 kHz at tt,
       because ``d3`` follows ``sg`` with a gain of 0.84, not one. The supply
       current with the kit's coefficient read 7.82 uA against 9.18 uA at
       ff_hot_high, 125 C, 1.32 V, which leaves 0.8 uA to the limit, not the
       1.6 uA of the plan. PSRR read 58.5 dB against 52.1 dB at ss_cold_low.
     - low
     - The loop gain and crossover now carry the follower's gain from the
       series device's and M3's table figures, which took the MIM units on
       ``sg`` from five to four (the ``pm_aux`` row then read 72.0 deg at
       ff_hot_high, -40 C in the CI run of 9c78b33). The predicted DC loop gain
       and crossover at tt now read 47.8 and 269 kHz against 47.3 and
       258 kHz from a probe run. The PSRR prediction carries
       the equaliser's systematic offset, which leaves a mirror term at the
       cold corners (49.8 dB predicted at ss_cold_low). The supply-current
       prediction is unchanged and stays 12 to 16 % under the benches.
     - ``simulated-1.4`` and ``1.6`` (DC loop gain and crossover against a
       probe run, within 40 %) and ``simulated-1.7`` (the follower by hand)
       in ``tests/equaliser.test``. The comparison of every prediction with
       ngspice is ``giarb:build:prediction_check``.
   * - 5
     - A ``.dc temp`` sweep at tt, 1.08 V read VREF 0.6228 V at 80 C, where a
       transient start gives 0.5998 V.
     - low
     - None needed: ``tc`` and ``tc_kit`` already find each temperature by
       the transient operating point and void a run under the ``start``
       floor.
     - The ``tc`` and ``tc_kit`` rows.

The helper also ran, with no fault: the headroom of every other equaliser
device (78 mV or more at the worst point), the hand-over from 80 to 110 C at
1.08 and 1.32 V (I3/I1 of 0.9989 or more, no dip or step, the equaliser loop
at 104 deg at 90 C), start-up at ss -40 C, sf 125 C and ff 125 C (44.1, 39.7
and 27.1 us), the same with ``sg`` forced high at the start (``xs4`` pulls it
down before the core starts), the equaliser loop at 75.5 deg with 10 pF and
the same with 20 pF, the supply current, the noise (the equaliser adds
1.7 uVrms to 98.7), the settling (47.1 us at ss_cold_low, 125 C), and the
offset of ``d3`` against ``va`` (4.4 mV at most, moving VREF by 0.29 mV). It
did not run Monte Carlo, the ``tc``, ``tc_kit``, ``noise_body`` and ``line``
rows, other supply ramps or PSRR away from 100 Hz.

The five findings of the plan's third review that this change answers are
covered as follows, with the figures of the ``signoff run`` inside
``.ci/run`` on a clean clone of commit 9c78b33.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - What the design does
     - Covering test or run
   * - 16
     - The drain equaliser replaces the cascodes on M1 to M3.
     - The ``psrr`` row at every corner (52.1 dB at ss_cold_low, 54.6 at
       fs_cold_low) and the project's ``pm_aux`` row of the equaliser's loop
       (72.0 deg at ff_hot_high, -40 C).
   * - 17
     - Giarb solves R2/R1 again with the mirror ratio at one below the
       hand-over.
     - The ``tc`` and ``tc_kit`` rows at every corner (59.1 ppm/C at
       ss_cold_low and 58.6 ppm/C at sf_hot_low).
   * - 18
     - The amplifier has two stages (the folded pair and the common-source
       NMOS output), and the series device sits in its own n-well on ``d3``.
       Every device of the equaliser is in the headroom table at -40, 27 and
       125 C at every corner.
     - ``headroom-2.1`` to ``2.5`` in ``tests/equaliser.test``; the ``psrr``,
       ``start`` and ``settle`` rows.
   * - 19
     - The TC prediction carries the ratio in two pieces, from the tables,
       at 1.08 and 1.32 V.
     - ``ratio-1.1`` to ``1.4`` in ``tests/equaliser.test`` (both orders of
       VBE1 against VREF); the ``tc`` and ``tc_kit`` rows.
   * - 20
     - The amplifier takes a sixteenth to an eighth of a branch a leg and
       is counted in the supply-current prediction.
     - ``fingers-1.2`` and ``1.3`` (half a branch a leg, and one finger
       more) in ``tests/equaliser.test``; the ``idd`` and ``idd_kit`` rows
       (7.28 and 9.19 uA at ff_hot_high, 125 C, 1.32 V) and ``settle``
       (46.2 us at ss_cold_low, 125 C).

Fourth review, of the block's layout
------------------------------------

The plan's fourth review (Design review of the plan, section Fourth review)
was made on the schematic of f41a75e with the extracted pnp tile. Its
findings 21 to 23 and 25 concern the room for extraction, and are answered
as follows. Finding 24, the shrunk-pair fault, belongs to the planted faults
and stays open as ``giarb:build:fault_pair``. The figures are from
``signoff sim`` of the ``tc``, ``tc_kit`` and ``psrr`` benches at the seven
corners and the 15 crossings, on the emitted netlist of 14b9326 with the
access resistors of the extracted pnp tile added, without mismatch samples
(doc/sizing.md, section Temperature coefficient).

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Finding
     - Failing case
     - What the design does
     - Covering test or run
   * - 21
     - The extracted pnp tile takes about 143 Ohm out of R1, which took
       ``tc_kit`` to 60.78 ppm/C at sf_hot_low, and one step of R2/R1 on the
       segment grid was 0.23 %, wider than the window in which both TC rows
       held.
     - ``tclsh giarb/giarb.tcl access`` extracts the tile with resistance
       (163.5 Ohm to Q1 and 170.1 Ohm to each Q2 unit) and Giarb sets R1 for
       them. The core takes each corner's own resistors and the pnp's own
       VBE at that passive corner. R2/R1 is chosen over every transistor and
       passive corner at both supplies with the amplifier's offset, and the
       tap strings take groups of up to eight segments in parallel, which
       builds it within 0.01 %. The specification's corners set R2/R1,
       held with the access resistance and without it. On the schematic
       the rows hold at the seven corners (``tc`` 58.94 ppm/C at
       ss_cold_low, ``tc_kit`` 58.15 at sf_hot_low), but with the access
       resistors ``tc_kit`` reads 60.56 ppm/C at sf_hot_low, Giarb's own
       margin of 57 ppm/C is not reached, and ``tc_kit`` reads 63.54 ppm/C
       at the crossing sf_hot_low_rlow. These stay open
       (``giarb:miss:tc_room_extraction``, ``giarb:miss:tc_margin``,
       ``giarb:miss:tc_kit_sf_hot_rlow``) with three attempts in
       doc/sizing.md.
     - ``access-1.1`` to ``1.3`` and ``ptat-1.1``, ``1.2`` and ``pnp-1.1``
       in ``tests/tc_budget.test``; ``access-1.1`` and ``1.2`` in
       ``tests/pnp_array.test``; the ``tc`` and ``tc_kit`` rows at every
       corner.
   * - 22
     - With the nine extracted emitter resistors, optran at tt, 1.2 V and
       -40 C finished at ``va`` of -74 kV and VREF of 2.19 V, which the
       ``tc`` bench accepted.
     - Every bench that finds a working point ramps its supply, holds
       ``vref``, ``va``, ``vb``, ``vg``, ``ta`` and ``tb`` between -0.1 V
       and the supply plus 0.1 V, finds a point outside them once more with
       a finer step and a faster ramp, and then voids the run. On the
       nine-resistor netlist the ``tc`` bench reads 52.0 ppm/C from points
       inside the rails.
     - ``rails-1.*`` to ``rails-5.*``, ``emit-1.4`` and ``block-1.1`` in
       ``tests/benches.test``, on ``tests/cases/benches/bgr_0v6_emitter_r.spice``;
       ``command_bench-4.10`` and ``4.11`` in ``tests/command_bench.test``.
   * - 23
     - With R2A and R2B 20 % high VREF runs at 0.53 V, and the ``tc`` bench
       voided the run at the start floor, so the fault gave no figure.
     - ``tc`` and ``line`` void a run only when the block draws under a
       tenth of the ``idd`` row's max or its taps are more than 50 mV apart.
       With R2 20 % high ``tc`` reads 234 ppm/C.
     - ``started-1.*`` to ``started-4.1`` and ``block-1.2`` in
       ``tests/benches.test``. The fault's own entry stays open as
       ``giarb:build:fault_r2``.
   * - 25
     - ``e1`` left the pnp tile on metal3 from a via2 at its centre, where
       the MIM arrays must sit.
     - ``e1`` leaves on metal1 under the metal2 ``e8`` loop and hops to
       metal2 only over the p-tap ring's metal1. The tile holds nothing
       above metal2, and its access resistance was extracted again after
       the change (0.4 Ohm less on Q1).
     - ``route-1.1`` to ``route-1.6`` in ``tests/pnp_array.test``; the
       tile's DRC, LVS and extraction in ``signoff run``.
   * - tiles
     - The extracted resistor, pair and mirror tiles in the top level take
       ``pm`` under 60 deg at ss_cold_high; with the kit's resistor
       coefficient, ``settle`` fails at ss_cold_low.
     - Open; the block's layout must mend both.
     - Rows ``pm`` and ``settle`` of signoff/pending.
