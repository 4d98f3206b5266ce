Design review
=============

The architecture of the Fendo library and its encoder block was read before any design work by three reviewers with no part in it, each looking for one kind of failure (ordinary operation, limits and mode changes, or budgets). Two more findings came from trial runs of lclayout, and four more cases came from a second reading of the architecture and the specification, in which nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The pre-layout screen was taken to be faster than any layout. When ``as`` is zero, the kit's MOS subcircuit gives each device an unshared junction, so the schematic loads the dynamic node of ``dor8_1`` with eight separate drains (1.36 um2), about twice the area of a shared-diffusion layout. A point 2% over the delay limit before layout can pass after it, yet it is dropped and a larger point is chosen.
     - serious
     - Every device in the screen decks is given ``as=ad=1e-49 ps=pd=0``.
     - A test draws one point of each cell family and requires screen delay and clock power below the extracted figures. Comes with the characterisation of ``dor8_1``.
   * - 2
     - Hold of the ``dpe`` inputs was set against the rising edge of CLK. With P0, P1 and LA high, P0 falling 200 ps after CLK rises discharges EP1 along with EP0. Sign-off skips constraints of a cell with a ``vectors`` list, and PH2 reaches the data PEs late through a buffer tree (0.27 ns at ss for ``sg13g2_buf_4`` into 94 fF), so the fault would go unseen.
     - serious
     - Each Pi has ``setup_rising`` and ``hold_falling`` constraints, and Fendo runs a disturbance check at each corner. The block is timed with propagated clocks, and the gap of ``clk2ph_1`` is sized against the PH2 insertion delay.
     - The ``dpe`` disturbance runs at each corner (as corrected in row 17) come with the ``dpe`` cells. The OpenSTA hold report of the block and one ngspice run of its clock tree at ss come with the routed block.
   * - 3
     - The charge-sharing pattern of ``dpe8_1`` broke the cell's input rule. Applied legally, with P7 set while CLK is low, the precharge charges the whole chain, the margin never binds and the weakest keeper is chosen. Applied during evaluation, the dynamic node of EP7 (about 4 fF) shares with about 12 fF of chain and falls to about 0.3 V, so no point passes.
     - serious
     - The pattern is a legal sequence in which the preceding evaluation discharges the chain, P7 rises one setup time before CLK and LA stays low. The setup covers the charging of the chain, the loop may choose a chain-precharge variant, and a loop with no passing point exits with an error.
     - The ``dpe8_1`` margin bench comes with the ``dpe`` cells. The loop test case in which no point passes comes with the sizing loop for ``dor8_1``.
   * - 4
     - CI was to build the central cells, route the block and then build the other cells. The block instantiates all core cells, so a fresh clone has no GDS or LEF for eight of them when the block is routed, and CI fails on every landing.
     - serious
     - All listed cells are drawn and extracted before the block. Cells join the library in the order of the design, and until a cell exists the block uses a kit cell of the same function, with a pending row.
     - ``.ci/run`` on a clean clone, with the first cell (``dor8_1``).
   * - 5
     - The budget allowed about 2 core-minutes per cell and 2 minutes per loop point. The lclayout router ran for over 10 minutes on ``dor8_1`` without converging (about 2 s per iteration), and ``dpe8_1`` has about nine times the work per iteration. Every loop point would fail routing, and each ``dpe8_1`` fault would redraw the cell.
     - serious
     - The first cell measures the router on the real technology file, and the budget is rewritten from that measurement. ``dpe`` cells may be drawn as lclayout slices, and the ``dpe8_1`` faults rerun only ``finish`` on the raw GDS.
     - Router iterations and time in the router study of the Layout document and the step times printed by ``.ci/run`` come with the first cell. The ``dpe8_1`` slices come with the ``dpe`` cells.
   * - 6
     - The loop had to visit all points in the site class of the best point. Nearly all single-finger points of ``dor8_1`` have 10 columns and 12 sites, which means 50 to 100 drawn points and as many minutes on 2 cores.
     - serious
     - Within the best class, points are visited in rising order of pre-layout clock power, and the loop stops once three of them pass. The rest of the class is recorded as not drawn.
     - Selection tests on a recorded class and the loop record come with the sizing loop for ``dor8_1``.
   * - 7
     - Area was a row that the chosen point had to meet. At a 0.51 um pitch ``dand2_1`` needs 6 sites against 5 for ``sg13g2_and2_1``, and ``dor4_1`` and ``dand4_1`` need 8 against 8, so these cells could never be built.
     - serious
     - Area is the objective of the loop and not a pass condition. A missed area row stays pending and may become ``out_of_reach`` after three recorded attempts, the first with a footless variant.
     - The loop records of ``dand2_1``, ``dor4_1`` and ``dand4_1`` and the list from ``make misses``. Comes with those three cells, the last of the library.
   * - 8
     - The limits file was to be generated from per-cell spec files without a rebuilt check. A cell lacking a spec file would get no rows and pass unnoticed, and a tightened limit would not reach sign-off until the file was regenerated.
     - serious
     - The limits are written once in ``signoff/fendo.limits.toml``, which the loop reads. A configured cell without its rows is an error, and the vector file has a ``[[rebuilt]]`` entry.
     - Tests of the spec reader with a missing row and a garbled file come with the sizing loop for ``dor8_1``. The rebuilt check on the vector file comes with the ``dpe`` cells.
   * - 9
     - The ``dor8_1`` margin pattern pulsed a single input to the noise level, while the specification holds all off inputs there. The keeper was thus sized against one eighth of the real leakage.
     - minor
     - All eight inputs sit at the noise level, and the foot node starts discharged.
     - The ``dor8_1`` margin bench comes with the characterisation of ``dor8_1``.
   * - 10
     - The block delay ran from PH2 rising through two gates, whereas the 0.87 ns of "High Performance Layout-Friendly 64-Bit Priority Encoder Utilizing Parallel Priority Look-Ahead" (Section V) covers three (the OR, the look-ahead PE and the data PE, Section IV). Area and transistor count also included the valid flag, the index and the spare lane.
     - minor
     - The report gives the OR stage, the PE stage and their sum. It states the area and transistor count of the encoder apart from those of the whole block.
     - ``make block-report`` comes with the routed block.
   * - 11
     - The path of EP7 was counted as nine series devices instead of ten. The CI budget had no line for the kit block or for the second draw of ``dor8_1``.
     - minor
     - The device count and the budget are corrected in the design.
     - None needed.
   * - 12
     - The default lclayout placer used 22 GB in 92 s on the 63 devices of ``dpe8_1`` and was killed by the kernel, and the hierarchical placer had no result after 6 minutes at 9 GB. A 24 GB CI machine would kill the ``dpe8_1`` build.
     - serious
     - Fendo writes the placement of cells that lclayout cannot place, in the lclayout placement-file format, and lclayout only routes them. Placements are committed, and no placer runs in CI.
     - The placement of ``dor8_1`` is committed in ``cells/dor8_1/placement.json`` with the first cell, so no placer runs in CI. The placement of ``dpe8_1`` and its peak memory come with the ``dpe`` cells.
   * - 13
     - lclayout 0.0.18 fails in post-processing under klayout 0.30.x and writes no layout.
     - serious
     - ``pyproject.toml`` pins ``klayout==0.29.12`` for the Python environment, and ``signoff`` keeps the KLayout installed on the machine.
     - The build of the first cell in CI.
   * - 14
     - The ``dand4_1`` margin pattern keeps A to C high through precharge, which charges the internal nodes of the stack and leaves almost no charge to share. The input rules allow a worse sequence, in which an evaluation with A low and B to D high discharges those nodes, D falls while CLK is low with A still low, and A rises in the next evaluation. The dynamic node then shares charge with three discharged nodes.
     - serious
     - The ``dand4_1`` and ``dand2_1`` margin benches discharge the internal nodes with the top input low, then raise the top input during evaluation with only the bottom input low.
     - Comes with ``dand2_1`` and ``dand4_1``, which are not built yet. The rule is part of the specification of their margin row, and the case stands in the pending list (``signoff/pending``) until their benches exist.
   * - 15
     - The gap rule of ``clk2ph_1`` protects only the latched OR inputs. D0 to D63 feed the data PEs without a latch, must hold until PH2 falls at their pins and must be stable before PH1D rises, so at the limit of the rule no valid input timing may exist.
     - serious
     - At every corner the gap must also exceed the sum of the PH2 tree delay, the Pi hold, the OR input setup and a stated arrival spread of D, less the PH1D buffer delay. The block documentation gives the input window relative to CLK.
     - Comes with the routed block, which is not built yet. The case stands in the pending list until then.
   * - 16
     - The noise margin is signed off only at tt and ss, but the leakage of eight parallel pull-downs at the noise level is worst at ff and 125 C. A keeper that just passes at tt and ss may let ``dor8_1`` give a false 1 on fast, hot silicon.
     - serious
     - The ff_hot corner (mos_ff, 1.32 V, 125 C) becomes a required corner of the margin row, both in the choice of the loop and in sign-off.
     - A schematic run of ``tests/cases/dor8_1_margin_corners.sp`` on 2026-12-19, with the hand sizing of ``dor8_1``, gave 579 mV at tt, 519 mV at ss and 625 mV at ff_hot, so ff_hot does not bind for this keeper. It stays required because the loop may choose a weaker one. The margin row gets the corner with its bench, in the characterisation of ``dor8_1``, and the case stands in the pending list until then.
   * - 17
     - The two ``dpe`` constraint runs move P0 near the falling edge of CLK and watch EP7, but an early P0 there disturbs EP0 rather than EP7, and setup is never exercised. Setup fails at the rising edge, where P0 rising just before CLK leaves !P0 high and EP7 rises falsely.
     - serious
     - Setup is tested by raising P0 around the rising edge of CLK with P7 high and watching EP7. Hold is tested around the falling edge, watching EP0 when P0 rises and EP7 when P0 falls.
     - Comes with the ``dpe`` cells, which are not built yet. The case stands in the pending list until then.
