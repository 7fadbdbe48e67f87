Design review
=============

A design review of the plan came before any design work, a review of the generator change followed the first part of release step 3, and a review of the budget change followed the whole of it. A fourth set of cases came from our reading of the plan and the specification. Each table holds the findings, what was done about them and the test or run that covers each. A finding whose test belongs to a later release keeps a row in ``signoff/pending`` until that test exists.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 26 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Release
   * - 1
     - The sum cells are non-unate in every input. With a single-rail carry, ``S = E ^ (G | T&C)`` waits for an internal inverter in half of all operand states, and arcs given to ``E`` alone leave "C rise to S fall" missing.
     - high
     - Every arc's sense and ``when`` come from the function. ``ling_sumsel`` and ``ling_sum0`` take the carry in both polarities and are declared with ``legal = "C ^ C_N"``.
     - signoff ``logic``, ``liberty`` and ``arcs`` on ``ling_sumsel_1`` with its ``legal`` line, and ``tests/test_arcs.py``. For ``ling_sum0`` and the adder, the stage-depth test and rows ``cell:ling_sum0_1`` and ``block:ling_add32``.
     - 2, 4
   * - 2
     - Characterisation of 19 cells at 25 points and 2 corners, with a search over up to 240 side states, comes to about 36 minutes on 2 cores and CI to about 77.
     - high
     - One ngspice process runs all 25 points of one side state, with every output of the cell in one transient. Side states were first chosen from the networks, three candidates at most. Since the budget change every sensitising state is screened once per cell and corner, and the budget is the plan's Budgets table (findings 18 to 22).
     - The 2-core CI step times of the four central cells and their projection to the plan's 23 cells, in the CI time notes. The projection misses 60 minutes, so row ``measure:ci-time`` stands.
     - 3
   * - 3
     - ``ling_mandf`` with ``A = CI`` and the early ``T_N`` on its slow inputs puts ``D[2]`` at stage 4 and the sums at 7 or 8.
     - high
     - ``QN[0]`` comes from ``ling_tg`` with ``CI`` on its fourth pair. ``ling_mandf`` is used only where its true input is the latest signal.
     - The stage-depth test of the generated netlist, and OpenSTA's critical path. Row ``block:ling_add32``.
     - 6
   * - 4
     - ``D[2]`` drove ten inputs, about 80 fF, from one X1 gate: 476 ps rise.
     - high
     - Two copies of ``D[2]``, no net above eight inputs, no ``D[8]`` driver.
     - The fan-out test of the generated netlist and OpenSTA's fan-out report. Row ``block:ling_add32``.
     - 6
   * - 5
     - With ``P`` built from the ``T_N`` node of ``ling_pg``, 20 fF on ``T_N`` slows ``A`` to ``P`` from 183 ps to 308 ps at the slow corner, while signoff's ``arcs`` retries with other outputs unloaded.
     - high
     - Done in ``ling_pg_1``: the XOR has its own first stage (the inner ``TN``), 18 transistors in all. ``tests/test_generator.py`` counts them.
     - The spec row ``pg_load`` at both corners. Its bench loads ``G_N`` and ``T_N`` of one cell with 20 fF and holds each of the eight delays to ``P`` within 5% of the same delay in an unloaded cell. The fault ``pg_shared_tn`` builds ``P`` from ``T_N`` again, and the row refuses it.
     - 1, 3
   * - 6
     - Kit glue (``nor3_1``, ``a21oi``, ``o21ai``) stood on paths as deep as the one through ``H``. ``nor3_1`` alone took 287 ps at 20 fF.
     - medium
     - ``ling_lac3o`` and ``ling_lac3a`` join the library. The group-transmit NORs are X2, counted in the stage budget and measured for pin access.
     - The stage-depth test, and signoff's bench ``pins``, which counts the access points of ``sg13g2_buf_1`` and ``sg13g2_inv_1`` beside ours on the test block. The group-transmit NORs are counted once the adder is routed. Rows ``cell:ling_lac3o_1``, ``cell:ling_lac3a_1``, ``measure:pin-access-adder``.
     - 4, 7
   * - 7
     - The flow's resizer may swap ``ling_X_1`` for ``ling_X_2`` or remove cells, so ``routed`` fails and the comparison measures the resizer.
     - medium
     - Every ``ling`` instance is ``dont_touch``. The reference adder is compared with timing repair on and off.
     - signoff ``routed``, and a test that the routed adder's ``ling`` instances equal the netlist's. Row ``block:ling_add32``.
     - 6
   * - 8
     - Release 1 had no Liberty and no routed design, so ``logic`` could not pass and the first fault could not be caught.
     - medium
     - Done: release 1 writes Liberty with functions, areas and measured pin capacitances. Release 2 places and routes a test block with every cell, in an R0 and an MX row between kit cells, as the ``[routed]`` design.
     - The CI run of release 1, whose ``signoff run`` ends OPEN with only ``arcs``, the Liberty tables and ``routed`` pending, and the ``mand_swap`` fault caught by ``logic``. Since release 2, signoff ``routed`` on the test block.
     - 1, 2
   * - 9
     - One 1.12 um finger per device makes the five-high PMOS stack five times ``inv_1``'s pull-up, against a rule of two.
     - medium
     - Done: devices have several fingers. ``ling_mand_1`` folds each device of its NOR5 pull-up into three fingers, ``ling_pg_1`` gives one device of each two-high stack a second finger, ``ling_h_1`` puts every pull-up device and the pull-down devices of its four-high paths in two fingers, and ``ling_sumsel_1`` gives two fingers to every device on its four-high pull-up paths and on its three-high pull-down paths, whose NMOS row is 0.64 um wide.
     - ``tests/test_sizing.py`` computes each network's worst series resistance against ``inv_1`` and fails just past the factor of two.
     - 1, 2
   * - 10
     - The template drew nSD over the VDD tap, which no kit cell does.
     - low
     - Done: the template draws pSD only.
     - ``tests/test_template.py`` compares our cells and five kit cells with the template and fails on any nSD.
     - 1

Review of the generator change
------------------------------

In the changed plan the generator places and routes every cell from its networks and a drive factor, places the pins before the wires, and counts a pin-access point only where it lies on the grid in both directions. One reviewer who had no part in the change read the requirements and the whole plan. Three issues of release step 4 build the generator, and each row names the issues that take its finding.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 26 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Release
   * - 11
     - At 31 sites ``ling_h_1`` has no room for pins on two on-grid points, because the row's inner tracks are off the 0.42 um grid. Between the N contact track at y 1.07 um and the P contact track at 2.33 um the Metal1 grid points are 1.26, 1.68 and 2.10 um. A Via1 pad at 1.26 overlaps the N contact metal, one at 2.10 is 5 nm from the P metal and one at 1.68 is 15 nm from the lower middle track. Four nets cross Metal2 track 20 besides ``A1``, and ``A1`` reaches no on-grid point today.
     - high
     - Not built yet. The generator's horizontal tracks lie on the 0.42 um grid, pins are fixed before routing and the tracks they block count in the placement, and a pin may be a horizontal bar. The hand-drawn widths become a goal, and the cells that come out wider are listed.
     - The issues "The generator routes ling_pg_1 and ling_mand_1: pins first on the 0.42 um grid, and a negotiated-congestion router for GatPoly and Metal1" and "The generator routes ling_h_1 and ling_sumsel_1, and no hand-written wire is left", with a table of the generated widths beside the hand-drawn ones. The spec row ``pin_access`` on every landing.
     - 4
   * - 12
     - ``gates()`` of ``ling.network`` returns a set, and the pull-down of ``ling_h`` came out in four orders under ``PYTHONHASHSEED`` 0 to 3. The pull-up of ``ling_h`` at X2 has about 2.4e7 gate orders per row, so a search bounded by a count finds a placement that depends on the visiting order, and ``rebuilt`` fails at random.
     - medium
     - Not built yet. Every set is visited in sorted order, a final tie goes to the first column string, and ``PYTHONHASHSEED`` is fixed in the Makefile and in CI.
     - The issue "The generator places: column orders and folding from the networks and a drive factor, and the central cells at X2", with a test that builds the cells under two hash seeds and compares the GDS. signoff ``rebuilt`` on every landing.
     - 4
   * - 13
     - ``mand_swap.patch`` changes the N and P row strings and the routing of ``ling_mand_1``, and ``h_drop_p2g1.patch`` rewrites the N row of ``ling_h_1`` and deletes one of its wires. Once the hand-written lists are gone ``patch`` rejects the hunks, signoff counts the crash as no catch, and ``faults`` fails for both locked entries.
     - medium
     - Not built yet. The change that removes a list rewrites the patches it breaks at the same paths, touching only the stages.
     - The three generator issues, each for the lists it removes: "The generator routes ling_pg_1 and ling_mand_1: pins first on the 0.42 um grid, and a negotiated-congestion router for GatPoly and Metal1" for the routing of ``ling_mand_1``, "The generator routes ling_h_1 and ling_sumsel_1, and no hand-written wire is left" for the wire of ``ling_h_1`` and "The generator places: column orders and folding from the networks and a drive factor, and the central cells at X2" for the row strings. signoff ``faults`` on every landing. A test that applies each patch to a copy is not written yet.
     - 4
   * - 14
     - The platform's track file puts Metal1 at 0.48 um in y and Metal2 at 0.42 um in x. A pin over two 0.42 um Metal1 tracks holds at most one 0.48 um y. The 3.78 um row is 7.875 of those pitches, so the grid shifts by 0.06 um from row to row, and a given x lies on a 0.42 um track in one site position of seven.
     - low
     - Done. ``make pins-platform`` replaces the tracks of the routed block with the platform's file and counts the on-grid points of each cell and its two kit neighbours at all 56 phases, in both orientations, with the worst and the best count.
     - The table of both track files in the pin-access notes, from ``make pins-platform``, which CI leaves out for its length. Tests of the phases and of the worst and best in ``tests/test_pin_access.py``.
     - 3
   * - 15
     - The input bars of ``ling_h_1`` and ``ling_mand_1`` run from 1.33 to 1.89 um and hold only the pad at 1.68 um, so they count one on-grid point, and ``A1`` counts none. The spec row ``pin_access`` fails from release step 3 until step 4.
     - low
     - In part. Ten pins were lengthened over two Metal1 tracks where the hand-drawn routing left room. Twelve pins still reach one on-grid point, or none for ``A1``, and stand on a pending row that names them until the generator places the pins.
     - The pending row ``ling:spec:pin_access``, which names every pin below two on-grid points.
     - 3, 4

Review of the budget change
---------------------------

After release step 3 the characterisation of the four central cells took 10 to 11 minutes of CI on 2 cores and CI as a whole 25 to 29 minutes, so the plan's budget and its characterisation levers were rewritten from measurements. One reviewer who had no part in the change read the requirements and the whole plan and recomputed the budget. The issue "Characterisation, screens and benches at a quarter of today's time per point, and CI measured against the budget" takes these findings.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 26 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Release
   * - 18
     - Today's four cells take 614 to 678 s of characterisation. Steps set by the truncation error and only the windows that a table uses together halve that, and the library has about six times today's decks, so 31 to 34 minutes. CI as a whole then comes to about 68 minutes.
     - high
     - In part. Steps set by the truncation error, only the windows that a table uses, windows that end at settling, and operating points that go straight to gmin stepping are in the characteriser. The four measured levers of the plan's Characterisation section are not built yet. The budget is measured again with each CI step's time and projected from our own counts of decks, screened states and cells.
     - The 2-core CI step times and their projection in the CI time notes. Row ``measure:ci-time`` stands while the projection misses 60 minutes.
     - 3
   * - 19
     - A window cut at settling and followed at once by the opposite edge hands that edge a half-charged PMOS stack. On ``ling_h_1`` at the typical corner, 0.0186 ns and 1 fF, such a rise is 6 to 17% faster than one from the settled state.
     - high
     - Done. Every edge is a transient of its own from the operating point of the state before it, whatever the length of the window before.
     - ``test_an_edge_right_after_a_cut_window_would_be_fast`` runs the ``A0`` to ``H_N`` rise both ways and shows the back-to-back edge more than 5% and 2 ps faster. signoff ``arcs``.
     - 3
   * - 20
     - A fixed energy span long enough for the slow corner at 1.0 ns and 0.1 pF keeps every light window running to its end, so the early end saves nothing. A shorter span drops the tail charge of the heavy points.
     - medium
     - Done. The energy of a window is the supply charge up to its own settled end, less the leakage over the same time.
     - ``test_energy_does_not_depend_on_how_long_the_window_runs`` holds one arc's energy within 2% between a window cut at settling and one twice as long. ``test_energy_is_the_charge_to_the_settled_end_less_leakage`` holds the arithmetic to a hand calculation.
     - 3
   * - 21
     - signoff's input vectors grow 4.3 times and its per-cell checks with 23 cells against 4, while the tests took 189 s with four cells against a row of 180 s. The side-state screen grows from 271 to about 1,100 states.
     - medium
     - Done for the screen. The characteriser screens every sensitising state once per cell and corner and writes the result, and the side-state tests read it and simulate nothing. The rows of signoff and the tests are set again from per-cell rates at release 5.
     - ``tests/test_side_states.py`` on the screen file, and the CI step times against the budget in the CI time notes.
     - 3, 5
   * - 22
     - The comparison screens 1,097 states against 271, and the best measured settings leave about 380 s. The flow builds the test block, ``ling_add32`` and three ``kit_add32`` runs, each no smaller than the test block's 76 s.
     - medium
     - In part. The comparison screens every state of both sides at the typical corner only and runs only the slowest states at the slow corner and at 20 fF. The bench ``pins`` reads a count made once per routed block. The flow row waits for the adder.
     - The CI step times against the budget in the CI time notes. Rows ``block:ling_add32`` and ``block:kit_add32``.
     - 3, 6

Cases from the plan and the specification
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 26 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Release
   * - 16
     - No check sees a wrongly wired ``C_N``. The models ignore ``C_N``, so a netlist that ties ``C_N`` of a sum cell to ``D[4]`` instead of ``DN[4]`` passes z3, Icarus, LVS and ``logic`` while the real cell never rises.
     - high
     - In part. The Verilog model of ``ling_sumsel_1`` gives X whenever ``C`` equals ``C_N``. The model of ``ling_sum0`` and a z3 proof of ``C_N = !C`` at every sum-cell instance of the block are not built yet.
     - ``tests/test_sum_select.py`` proves the X model with z3 and refutes a model without the pair. Rows ``cell:ling_sum0_1`` and ``proof:carry-pairs``.
     - 2, 4, 6
   * - 17
     - ``kit_add32`` loads our Liberty and LEF, so mapping or timing repair may place ``ling_lac3a`` or ``ling_drv_4`` in the reference, and the comparison is ling against a mixture.
     - medium
     - Not built yet. The reference is to be built without any ling view, and the comparison fails on any ling instance in its routed netlist.
     - Row ``block:kit_add32``.
     - 6
   * - 28
     - ``ling_h_1`` tables took the side state slowest mid-grid, so the ``B1`` fall at 1.0 ns was 10.7% fast.
     - high
     - Done. Screens at three points, and each entry takes its slowest candidate.
     - ``tests/test_slow_edges.py`` and ``tests/test_side_states.py``.
     - 4
   * - 29
     - A late ``C_N`` of ``ling_sumsel_1`` delays ``S`` one for one, and STA, with arcs from ``C`` alone, reports ``S`` early by the lag.
     - medium
     - Documented in Cells. ``C_N`` must arrive no later than ``C``.
     - No check.
     - 4

Cases 16 and 17 could not be simulated in this release, since the adder and its reference do not exist yet.
