Design review
=============

The architecture of the Fendo library and its encoder block was read before any design work in three independent reviews, each looking for one kind of failure (ordinary operation, limits and mode changes, or budgets). Two more findings came from trial runs of lclayout, and four more cases came from a second reading of the architecture and the specification, in which nothing was simulated.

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
     - ``tests/test_screen.py`` simulates the schematic of ``dor8_1`` with empty junctions and its extracted netlist through the loop's own decks at tt and ss, and requires the screen's delays and clock power below the extracted ones. It covers the domino OR family only, the one family drawn so far.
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
     - ``benches/dor8_1_margin.sp`` holds all eight inputs at the noise level and measures the evaluation after one that grounds the foot node. It gave 579 mV at tt and 519 mV at ss in the sign-off run of 2026-12-20.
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
     - The pe64 block is placed and routed (Block document), but ``clk2ph_1`` is not drawn yet and a kit stand-in gives a gap that nothing sizes, and the block has no SDC for the input windows. The case stands in the pending list (``review:15``, ``stand-in:clk2ph_1``, ``block:sdc``) until then.
   * - 16
     - The noise margin is signed off only at tt and ss, but the leakage of eight parallel pull-downs at the noise level is worst at ff and 125 C. A keeper that just passes at tt and ss may let ``dor8_1`` give a false 1 on fast, hot silicon.
     - serious
     - The ff_hot corner (mos_ff, 1.32 V, 125 C) becomes a required corner of the margin row, both in the choice of the loop and in sign-off.
     - A schematic run of ``tests/cases/dor8_1_margin_corners.sp`` on 2026-12-19, with the first sizing of ``dor8_1``, gave 579 mV at tt, 519 mV at ss and 625 mV at ff_hot, so ff_hot does not bind for this keeper. It stays required because the loop may choose a weaker one. The margin bench ``benches/dor8_1_margin.sp`` runs in ``signoff run`` at tt and ss, but ``signoff/fendo.limits.toml`` has no ff_hot corner, and the corner lists of the bench writer, the characteriser, the kit-equivalent runs, the loop and its selection hold tt and ss alone. The case stands in the pending list until the corner is added.
   * - 17
     - The two ``dpe`` constraint runs move P0 near the falling edge of CLK and watch EP7, but an early P0 there disturbs EP0 rather than EP7, and setup is never exercised. Setup fails at the rising edge, where P0 rising just before CLK leaves !P0 high and EP7 rises falsely.
     - serious
     - Setup is tested by raising P0 around the rising edge of CLK with P7 high and watching EP7. Hold is tested around the falling edge, watching EP0 when P0 rises and EP7 when P0 falls.
     - ``dpe8_1`` is drawn, and signoff's logic check passes on its extracted netlist in all 512 vector cases at tt and ss with CLK high for 6 ns a vector, but its Pi setup and hold runs are not written yet, and ``dpe4_1`` is not built. The case stands in the pending list until then.

Row-ready pins and ``dpe8_1`` slices
------------------------------------

The architecture was changed after a block of kit cells with 14 ``dor8_1`` failed OpenROAD's pin access, after GatPoly and Metal1 alone failed to route ``dor8_1`` at every pitch from 0.60 um to 0.96 um, and after one-bit slices of ``dpe8_1`` routed singly. One independent review of the changed architecture worked cases through it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 18
     - The probe failed a pin only when it had no access point in any case, so a ``dor8_1`` whose A4, A5 and CLK were blocked at some phases would pass it and only the block would find the fault. Its 28 cases were also too few, because 0.48 um tracks against 3.78 um rows give eight y offsets, and a cell meets 112 cases.
     - serious
     - The probe fails a pin that lacks access in any one case, over eight rows, seven x phases and both x orientations, with the track file of the block flow.
     - ``tests/test_probe.py``: one pin blocked at one phase only, and the abstract of the first ``dor8_1`` (``tests/cases/dor8_1_landed.lef``), must both fail. ``make probe`` runs on every cell in ``make test``.
   * - 19
     - An interior ``dpe8_1`` slice shares one chain node with each neighbour, and its chain device is the only device that touches both, so the two nodes cannot both lie in edge columns. CLK had no free track except over the rails, where the power grid drops its via stacks. The joins add about 0.25 fF to each chain node, about 1.8 fF on the chain that the dynamic node of EP7 shares.
     - serious
     - Each shared node gets a second diffusion in the edge column of the slice, joined inside the slice by lclayout. CLK runs on a track inside the rails. The joined cell is measured again, and the fallback (a whole-cell route from the slice placements end to end) is tried on one slice pair first.
     - ``dpe8_1`` is drawn in these slices and joined (Layout document, dpe8_1 in slices). In Magic's extraction of the CI run of ``1fc117d`` its chain nodes c1 to c6 carry 1.20 fF to 1.22 fF each. Its margin bench on the extracted joined cell is not written yet, and the case stands in the pending list until then.
   * - 20
     - The loop chose the fewest sites among points meeting the specification without the probe, so a point that fails pin access could be chosen and CI would fail at the routed block. A retry with another placement could also change the sites computed from the finger pattern.
     - serious
     - The probe is a stage of every loop point and a column of its record. Only points that pass it count for the choice and for ``class_passes``, and sites come from the placement that passed.
     - ``tests/test_select.py`` with ``tests/cases/loop_probe_failed.csv``, in which the smallest point meeting the specification fails the probe. The loop probes a point once its figures meet the rows, and its record has a probe column. The loop's own placements come from lclayout's placer and do not yet carry the eleven-column layout that made ``dor8_1``'s pins reachable (Sizing loop document).
   * - 21
     - The draw line of the budget did not follow from its basis (ten cells at about 200 s, two at a time, are 17 minutes, and about 20 with the ``dpe`` slices). The second source of pin access, klayout-pex, ngspice on the block path and the ``dpe`` disturbance runs had no line, and the total came to about 62 minutes.
     - serious
     - The budget table is restated, still over the limit. The second draw of ``dor8_1`` is replaced by a committed per-layer geometry digest of every raw cell under ``[[rebuilt]]``, and a clean two-core run is measured once ``dpe8_1`` is drawn.
     - The digest and its ``[[rebuilt]]`` entry, with ``tests/test_digest.py``. Step times printed by ``.ci/run``.
   * - 22
     - klayout-pex needs Python 3.12 or later, which apt does not serve here, so ``.venv-kpex`` could not be installed.
     - wrong
     - None needed. Python 3.12.1 is installed under pyenv on this kind of machine.
     - The kpex-venv step of ``.ci/run`` (``tools/kpex_venv.sh``) installed klayout-pex 0.6.12 with an empty HOME in the clean-clone runs of 2026-12-20.
   * - 23
     - The risk that domino cells miss their kit equivalents was worked out at 0.51 um, while the technology file uses 0.60 um, where ``dand2_1``, ``dor4_1`` and ``dand4_1`` come to about 7, 9 and 9 sites against 5, 8 and 8, and a footless variant still misses.
     - minor
     - The risk row is restated at 0.60 um.
     - ``make misses`` comes with those cells.


Encoder specification and budgets
---------------------------------

The plan was changed again after the library's delay rows of ``dor8_1`` were found to lie below what the topology reaches at ss. One independent review of the changed plan worked cases through it. Its finding on the probe's budget is below. The others are taken up with the sizing loop, the characteriser and the cell descriptions.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 29
     - The probe line of 5 minutes cannot hold ``dpe8_1`` in all 112 cases: about 40 s a placement on two threads, about 24 s with the gaps filled and at best about 13 s, against 178 s for all of ``dor8_1``.
     - serious
     - The ``dpe`` cells are probed in all 112 cases by ``make probe``. CI probes the rows where an earlier abstract failed, on the pending row, until a measured run fits.
     - The probe step of ``make test``, which probes ``dor8_1`` in all 112 cases and ``dpe8_1`` in rows 2 and 5 at x phase 0, and the row ``probe-cases:dpe8_1``. The full probe of the committed ``dpe8_1`` of 2026-12-21 took about 16 s to 20 s a case on one thread, against 169 s for two cases before the EP outputs had room (Layout document, Room at the outputs).
