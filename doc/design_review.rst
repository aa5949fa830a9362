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
