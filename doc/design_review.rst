Design review
=============

The design review of the plan was made before any cell existed. The table gives, for each finding, the failing case, its severity, what the project does about it, and the test or run that covers it. Where that test or run is not built yet, the table says so and ``signoff/pending`` has its row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The printed C_neg of (19) has the wrong unit, and a Newton start from (20) diverges.
     - high
     - The derived form is coded in ``lib/equations.tcl``. The closed-form inversion comes with ``yneg``.
     - ``tests/equations.test`` checks the derived (19) against closed-form values at one point, and each limit of (20) in its own range. The inversion round trip is not built yet (pending ``norma:test:inversion``).
   * - F2
     - The plain form misses g_ds4, g_mb4, C_gs4, C_gd4 and the Cc path, and is 30% off in G_neg.
     - high
     - A second model form with those terms. The first schematic probe of ``norma_yneg`` gives -1.21 mS and -26 fF against -1.65 mS and -84 fF from the plain form, which confirms the case. The extracted cell gives -1.15 mS and +7 fF at tt, so the second form must also take the layout's parasitics into account.
     - The ``admittance`` deck runs on the extracted cell. The second form and its rows are not built yet (pending ``norma:model:yneg-second-form`` and both admittance rows).
   * - F3
     - A constant-gm loop with ``res_xhigh_po`` against ``res_high_po`` loads spreads the gain by 4.3 dB.
     - high
     - The beta multiplier uses ``res_high_po`` of the load's width.
     - ``gain_spread`` row and ``supply`` bench, not built yet (pending).
   * - F4
     - The hottest fast vertex carries about twice the typical current, and the plan had the cold one as worst.
     - high
     - A 4 mA budget at tt and a capped Yneg share. The first sizes give the cell 0.4 mA a side.
     - ``supply_current`` row, not built yet (pending). ``op`` branch currents, not built yet.
   * - F5
     - M4 leaves saturation at the hot fast vertex, the LO common mode moves the tail, and short mirrors follow the supply.
     - high
     - V_G4 of about 0.1 V through Rg, M5 at L = 0.5 um, and the LO common mode from a switch replica. ``norma_yneg`` has the gate bias pin ``vg4`` and long M5 units.
     - ``op`` headroom figures, not built yet (pending ``norma:command:op``).
   * - F6
     - The planned grid and faults exceed the CI time, and a size fault without a rebuild is never caught.
     - high
     - Rows at the four vertices, one IIP3 level, faults at tt. Every netlist and layout is made from ``design/sizes.tcl`` by ``make``.
     - ``.ci/run`` prints the sign-off wall time. The stage times on ``norma_yneg`` are in the design document (42 s for the whole sign-off on 2 cores). The faults are not built yet (pending).
   * - F7
     - The IM3 sits near the simulator's tolerances and its slope tends to 5 near the notch.
     - high
     - One tone level, fixed step, tight tolerances, no slope rule in CI.
     - IIP3 floor test, not built yet (pending ``norma:test:iip3-floor``).
   * - F8
     - M4 at half width still passes the 4 dB leakage row at tt.
     - medium
     - The fault targets a project row held to the 10 dB stretch figure. Until it fails, it is a listed miss with its figure.
     - Not built yet (pending ``norma:fault:m4-half-width``).
   * - F9
     - A self-biased PTAT loop stops at 1.6 and 1.8 V at the cold slow corner, and no bench exercises a stuck start-up.
     - high
     - A PTAT core with each PNP under its own pMOS source and an nMOS-input amplifier, and a ``startup`` bench.
     - Not built yet (pending ``norma:cell:norma_bias`` and ``norma:bench:startup``).
   * - F10
     - (13) is steep near cancellation, so a 20% G_neg error moves it by about 2 dB.
     - medium
     - ``gain_model`` evaluates (13) with the probed Y_neg, and the design document gives a G_neg tracking budget before α is chosen.
     - ``gain_model`` row, not built yet (pending).

Cases of the second review
--------------------------

A second review read the plan and the specification and raised two cases. Both held for the plan as written. Neither part is built yet, so each rule is written into the design document and each case has its row on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - Case
     - What the project does
   * - S1
     - The only start-up bench releases ``pd`` during the supply ramp and has no limit, so a start-up circuit that fires only on that edge passes while a parent that ties ``pd`` low sees a dead mixer.
     - ``startup`` becomes a project row with limits against a bias current known from an independent run, with ``pd`` held low through a fast and a slow ramp and a ``pd`` pulse at steady supply, at both extreme vertices. Pending ``norma:bench:startup``.
   * - S2
     - Stability is run at one trim code, yet a code near one end can raise the negative conductance at a hot or cold vertex until the tails oscillate.
     - ``stability`` decays a differential kick for all eight trim codes at the vertices of all five corners, several points per ngspice process. Pending ``norma:bench:stability``.

Cases of the review of the first cells
--------------------------------------

A review of the first landed cells copied the tree and changed one line of the product at a time. Each case below was repaired at its cause, and its test fails on the old code and passes on the repair. The last five rows are weaknesses that the repairs brought to light.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - Case
     - Repair
     - Test
   * - R1
     - A test file that errors while loading counted as a pass. With a syntax error in ``lib/equations.tcl`` 23 of 36 tests ran and the runner exited 0.
     - ``tests/all.tcl`` exits non-zero when ``runAllTests`` reports a file error or a failed test, counts each file that stopped while loading as a failure, and fails a run in which no test ran.
     - ``runner-1`` to ``runner-5`` run the runner in a copy with a syntax error in ``lib/equations.tcl``, one in ``lib/sizes.tcl``, a failing test, and no matching file.
   * - R2
     - No test reached what ``bench`` and ``tile`` run, so a bench that forgot a failed corner, ran only the first corner or ignored an exit status, and a tile that skipped ``make``, all passed.
     - None was needed in the commands. The tests now run them against stand-ins.
     - ``commands-1`` to ``commands-9`` put logging stand-ins of ``signoff`` and ``make`` first on ``PATH``, fail one named corner or step, and check the exit, the named corner, one call per corner in order, and an empty corner list.
   * - R3
     - ``-temps NaN`` and ``-temps 0x10`` passed the range check, and ``-temps "{27"`` or ``-corners "{tt"`` ended in a Tcl stack.
     - Temperatures must be finite decimal numbers, and bad list syntax is a plain error.
     - ``dispatch-11`` to ``dispatch-14``. Every dispatch test also checks that the output holds no internal error.
   * - R4
     - The corner reader searched to the end of the limits file, so a ``[[corner]]`` block without a name took the next block's name.
     - One reader of TOML blocks ends each block at the next table header, and fails on a block with no name, two names or an empty one, on a repeated name, and on a header with unpaired brackets. The bench list of the configuration uses the same reader.
     - ``readers-3`` (limits case), ``readers-4`` (configuration case), ``readers-7`` and ``readers-9``.
   * - R5
     - The limits of ``lib/sizes.tcl`` and ``lib/equations.tcl`` had no case just past them. The gate length case used 0.13 um and the α case 0.34.
     - Cases were added. No limit was changed.
     - ``netlist-8`` (0.149 and 0.16 um against 0.15, counts of 0, widths and lengths just past their range), ``netlist-9`` (values at each limit pass), ``equations-14`` to ``equations-18`` (α of 0.3333, 0.3334 and 1/3, C_neg of 0, g_m4 and gm1 of 0, the reach limit of the inversion), ``dispatch-5`` and ``dispatch-6`` (125.01 and -40.01 C).
   * - R6
     - ``layout/build.tcl`` read its sizes from ``NORMA_SIZES``, which ``make`` does not track, so the layout could be built from other sizes than the netlist.
     - The layout build reads ``design/sizes.tcl`` alone.
     - ``layout-1`` builds the layout in a copy whose sizes file has 10 M4 units with ``NORMA_SIZES`` pointing at the 12-unit file, and counts 24 ``leaf_pfet`` instances.
   * - R7
     - The admittance and enable stubs gave both sides equal currents, so a figure that read the wrong side passed.
     - Both stubs are unequal on every element. The admittance bench prints the M4 current of each side.
     - ``admittance-1`` to ``admittance-3`` and ``enable-1`` check each figure against its side.
   * - R8
     - The admittance figures were called the admittance between the tails. They are Y_dm = Y_float + Y_cm/2, the admittance each tail sees under a balanced drive.
     - The design document and the bench say so, and the bench also prints the common-mode admittance of one tail (``g_cm_ms``, ``c_cm_ff``).
     - ``admittance-2`` and ``admittance-3`` against the hand-calculated stub values, and ``admittance-4`` and ``admittance-5`` against a two-port simulation of the schematic cell at tt.
   * - R9
     - A count of ``010`` in the sizes file was read as octal 8, and ``0x8`` as 8.
     - Counts and lengths are read as decimal numbers, and a hexadecimal one fails.
     - ``netlist-10`` and ``netlist-11``.
   * - R10
     - The equations took NaN and Inf as numbers and failed later with a bare Tcl message, and several inputs were not checked at all.
     - Every input of the equations must be a finite decimal number.
     - ``equations-19`` and ``equations-20``.
   * - R11
     - The temperature check compared ``0200`` with 125 as a string and let it pass.
     - The range is checked on the scanned value.
     - ``dispatch-13``.
   * - R12
     - The kit was read from any line of the limits file, including one inside a block.
     - The kit is read from the lines before the first table.
     - ``readers-6``.
   * - R13
     - The bench list took a bench's name only from the line right after ``[[bench]]``, so a bench with its name further down was silently missing.
     - The shared block reader takes the name from anywhere in the block.
     - ``readers-5``.

Findings of the independent check worked on the schematic top
-------------------------------------------------------------

The leak bench, the null search and the design point answer four findings of the revised plan's review. The figures are those of the design document's sections "The leak bench", "The leakage null" and "Design point".

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - Case
     - What the project does
     - Test or run
   * - F18
     - (9) misplaces the leakage null: the flicker-goal cell at the current of (9) sits past its null, and the present cell far short of it.
     - ``yneg -goal flicker`` keeps (9) as its start and then brackets the sign change of the leak bench's projected output in bounded rounds of runs side by side, below the M3 current, and prints the start, the null, their ratio and the reduction at each. The present cell's null at tt, 27 C, 1.8 V is 0.898 mA, 52.5% of the M3 current, with 50 dB there.
     - ``null-1`` to ``null-16`` on synthetic functions (one sign change, two, none, both orders, an exact root, the cap); ``leak-1`` to ``leak-18`` for the bin against ``fourier``, the projection and bad bench output; ``leak_search-1`` to ``leak_search-8`` for the run decks, the printed figures and the start; the design document's null search at tt and the null table.
   * - F21
     - The LO common-mode stand-in subtracted the Yneg share in both states of the enable, so the cell-off reference moved the tail.
     - The stand-in reads the Yneg share from M5 units behind a copy of the cell's enable switch. Every deck includes the same stand-ins, and the leak bench prints the tail in both states. The null search stays under 0.95 of the M3 current.
     - ``standins-1`` (ff, 125 C, 2.0 V: the two tails within 20 mV, 47 mV apart with the first stand-in), ``standins-2`` to ``standins-4``; ``null-6``, ``null-7`` and ``null-15`` for the cap.
   * - F22
     - A cell on its null gives a wide spread in dB over mismatch, and the 40-sample statistic fails.
     - The stand-ins' reference puts the present cell at 0.58 of its tt null, where the statistic is best over seven fractions from 0.43 to 0.75. The replicas of the stand-ins are four units, since one-unit replicas dominated the spread.
     - The sign-off's ``leakage_reduction_mc`` on the schematic, 4.02 dB; the design document's table of the statistic against the fraction. The half-width M4 fault stays a listed miss at 6.26 dB, since the design point gives 9.07 dB, under the 10 dB that its project row would hold.
   * - F22
     - The reference chosen at tt leaves the cell under 0.30 of its null at ff, -40 C, 1.6 V.
     - The sign-off samples that vertex too, and the bias block's trim must lift it.
     - ``leakage_reduction_mc_cold_fast``, 3.80 dB, pending.
   * - F26
     - The null rises over temperature far faster than (9) with a fixed α predicts.
     - ``yneg -null grid`` runs the search at the 25 points into ``build/yneg/null_table.csv``, and ``benches/null_law.tcl`` sets the cell's G_dm at each null beside (9) with a fixed α and with the pair's own steering fraction. The pair's α grows from 0.16 to 0.30, but (9) with it swings twice as far as the simulated law, so α is not the cause. The G_dm at the null moves only 1.23 times at tt while the current moves 3.3 times, because the present cell's G_dm grows as about the 0.4th power of its current and falls with temperature. ``yneg`` keeps a fixed α, and the cell, not the equation, is what the next change of the core must address.
     - The null table and the temperature law in the design document (23 nulls, none at ff, 125 C under 0.90 of the M3 current), and the leakage rows at every vertex, pending where unmet with the figure.

Findings answered by the iip3 and gain benches and the core decision
--------------------------------------------------------------------

The iip3 and gain benches, the IM3 study and the core change answer five findings of the revised plan's review. The figures are those of the design document's sections "The gain bench", "The iip3 bench", "The IM3 study" and "The core decision".

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - Case
     - What the project does
     - Test or run
   * - F19
     - With the real cell IM3 has no null, and the IIP3 row keeps about half a dB at the flicker null.
     - An ideal linear Y_neg, a bench-only element, was swept around (18) at tt. In the cell's DC state it gives a null within about 10% of (18) in G and 25% in C, 18 to 21 dB deep and narrow. With the cell off and the element alone there is none. A linear element of the same gain as the real cell beats the cell by 2.0 to 5.8 dB of IIP3 at tt, so the IM3 of the cell-on mixer is the cell's own. The core was then changed (16 switch units, 6 load segments, M3 on a fixed current) for IIP3 and leakage margin together.
     - ``benches/im3_study.tcl`` (tables in the design document); the ``iip3`` row at the 20 vertices of every corner on the schematic top; ``iip3-1`` to ``iip3-18``.
   * - F20
     - The null rose 3.5 times from tt nominal to ff, 125 C, 2.0 V.
     - The null follows about the square of the M3 current, which the constant-gm bias raised 1.8 times there. M3 now takes a fixed current that follows only the load resistor's corner, and the cell's PTAT reference follows the null.
     - The null table of the new core in the design document; the leakage rows at every vertex.
   * - F23
     - The null law is steeper than any blend of PTAT and constant-gm current.
     - Six changes of the M3 side, the cell, the switches and the LO left the law at 3.1 to 4.1 times, with a blend weight of 2.8 to over 4.2 on the constant-gm current. Raising M3's drain margin lowered g_ds3 by 27% and moved the null by 3%, so the margin was not the cause. A fixed M3 current flattened the law, and the cell's reference stays PTAT.
     - The attempts table and the null table of the design document; the ``leakage_reduction`` row at every vertex.
   * - F24
     - IIP3 is expected worst at ss, -40 C, 1.6 V, because the constant-gm bias lowers M3's overdrive in the cold.
     - IIP3 was measured at every vertex before the change. The first core was worst at ff, 125 C, 1.6 V (-2.73 dBm), where the load drop put the switches in triode, and 0.26 dBm at ss, -40 C, 1.6 V. Source degeneration was tried and gave about 4 dB of IIP3 for 4.5 dB of gain, and it was not taken, since the load and bias change gives IIP3 margin at both vertices with the gain to spare.
     - The ``iip3`` row at the 20 vertices; the first core's table in the design document.
   * - F25
     - With a 10 ps step the iip3 rows would not fit the CI time.
     - The 20 ps step is qualified on the iip3 bench: within 0.01 dB of 5 ps at tt and 0.11 dB low at ss, -40 C, 1.6 V, with the error toward failure. The settle is 300 ns, since 200 ns read 0.1 dB low there.
     - ``benches/iip3_sensitivity.tcl`` (table in the design document); the measured CI stage times.
