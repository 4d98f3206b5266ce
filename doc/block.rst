Block
=====

The block is the 64-bit parallel priority look-ahead encoder of "High Performance Layout-Friendly 64-Bit Priority Encoder Utilizing Parallel Priority Look-Ahead" (Section IV) with its latch-based two-stage pipeline. ``block/README.md`` gives its operation and ports. It is described twice, with the same module name ``pe64`` and the same ports.

.. list-table::
   :header-rows: 1

   * - Description
     - File
     - Cells
   * - Fendo block
     - ``block/pe64_fendo.v``, written by ``block/gen_pe64.py``
     - Fendo cells, stand-ins for the core cells not drawn yet, kit buffers and ties
   * - kit block
     - ``block/pe64.v`` (RTL), mapped by ``block/synth_kit.tcl``
     - ``sg13g2_stdcell`` alone

Only ``dor8_1`` and ``dpe8_1`` are drawn. Every other core cell is a module ``CELL_standin`` of kit cells with the same function inside the Fendo netlist, and ``signoff/pending`` holds a ``stand-in:CELL`` row for each, which a test keeps equal to the generator's list. The stand-ins are static logic, so their area and delay say nothing of the domino cells that will replace them.

Testbench
---------

``block/tb_pe64.v`` runs on either description under Icarus Verilog 13. It applies the paper's worst case (D63 alone high, which the paper writes as 0x0000000000000001), all inputs low, all high, each input alone and 2,000 random vectors from a fixed seed, shifted so that the first high input falls in every group, and compares EP, V and G with a reference model while PH2 is high. Both descriptions pass all 2,067 vectors in ``tests/test_pe64.py``, and two planted wiring errors in a copy of the netlist (P0 and P1 of one data encoder swapped, one LA moved to its neighbour) fail it. Icarus 12 leaves the delayed signals of the kit latches' ``$setuphold`` checks undriven, so ``.ci/run`` requires version 13.

Flow
----

``block/flow.tcl`` is one OpenROAD script for both blocks. It floorplans a square core at 55% utilisation with the platform's ``make_tracks.tcl``, ``tapcell.tcl`` and ``pdn.tcl``, places with a fixed seed, inserts fillers before routing, runs pin access, global routing and the detailed router for a fixed number of iterations, and writes the database, DEF and routed netlist. It exits with an error when detailed routing ends with a violation. Clock tree synthesis is not run, because the Fendo netlist carries its own PH1D buffer and PH2 tree and ``dpe8_1`` has no Liberty yet. ``make block`` routes the kit block first, with at most 20 iterations, and gives the Fendo block the kit block's last iteration plus five, so the Fendo block fails when it needs more than five iterations beyond the kit block (``python -m fendo.route_trial --limit`` and ``--compare`` read both logs). ``block/merge_gds.py`` writes the GDS from the DEF, the kit's cell GDS and Fendo's built cells, for the Fendo block even when violations are left, so that the routed check can show them. The platform's ``pdn.tcl`` joins the supply pins of the cells placed at that point, so the flow joins those of the fillers and decaps again after inserting them. Without that, signoff's routed check on the kit block of 2026-12-21 found the decaps' supplies open in LVS, and with it the check passed DRC and LVS (1546 devices) in 18 s. ``tests/test_block_flow.py`` runs the flow and the merge on a chain of 300 inverters (11 s), synthesises the kit block and passes it through the testbench.

Runs
----

.. list-table:: Block runs, two threads, 20 detailed-routing iterations (2026-12-20)
   :header-rows: 1

   * - Block
     - Pin access
     - Detailed routing
     - Result
   * - kit block
     - 33 s
     - 73 s
     - 0 violations (156, 52, 40, 0 over the first iterations)
   * - Fendo block, clock spine under PIN CLK
     - 528 s to 535 s
     - 1557 s to 1647 s
     - 7 or 8 violations in two runs, and still 8 from iteration 8 to 34 of a run of 40
   * - Fendo block, spine as an obstruction (committed)
     - 360 s
     - 2815 s
     - 10 violations
   * - Fendo block, abstract of 2026-12-20, 50% utilisation
     - not recorded
     - not recorded
     - 20 violations, at the P pins of three data encoders and one PH2 branch

On 2026-12-21, with the first and middle slices of ``dpe8_1`` recorded again by the repeatable router (Layout document, dpe8_1 in slices), ``make block-fendo`` at 55% utilisation on two threads took 907 s of pin access and ended 20 iterations of detailed routing with 328 violations (214 Metal2 spacing, 113 shorts and one cut spacing) after 4790 s in all, against about 8 from the 8th iteration on with the earlier slices. The new slices pass every check of the cell and the probe, but route far worse in the block. With the filled obstructions and the cuts in the abstract (Layout document, Pins), a run of ten iterations on the same slices took 328.5 s of pin access and 986 s of detailed routing and ended with 324 violations, almost all Metal2 spacing and shorts.

In every Fendo run at 55% utilisation up to then the violations lay at the look-ahead ``dpe8_1`` alone, whose inputs come from the latches inside the core. The Metal2 spacing violations sat just under its P pins (cell y 1.41 um to 1.59 um), where the Metal2 pad of a Via2 stacked on the pin came 0.18 um from the obstruction of the cell's Metal2 clock landing, against 0.21 um, and the Metal3 ones against the cell's clock spine. KLayout's minimal deck also found one V2.a where the router's Via2 on a CLK landing overlapped the cell's own.

The fix was in the cell and its abstract (Layout document, Clock on Metal1, Room at the outputs and Pins). With the clock joined on Metal1 (85 sites) and the abstract of the day, ``make block-fendo`` of 2026-12-21 took 345 s of pin access and 2160 s of detailed routing and ended 20 iterations with 16 violations. With the filled abstract and the cuts, and the limit of the kit block's iterations plus five, it took 345.6 s and 566.4 s and ended the 8th iteration with 28. With room at the EP outputs (93 sites), ``make block`` of 2026-12-21 on two threads routed the kit block in 89 s (156, 52, 40 and 0 violations) and the Fendo block in 222 s, of which 92 s pin access and 130 s detailed routing (105, 66, 45, 3, 2, 2 and 0 violations, zero at iteration 6 against the limit of 8). ``signoff run --only routed`` then passed the Fendo block: both row cells as now drawn, no violation in the kit's DRC deck and 1435 devices matched in LVS. ``make test`` places and routes both blocks and runs the routed check on every landing. The routed netlists of these runs were not put through the testbench.

Report
------

``make block-report`` (``block/report.py``) reads both routed blocks. The die and core come from the DEF, the cell area from the LEF sizes of the instances in the routed netlist, and the transistor count from each master's schematic (Fendo cells) or the kit's CDL, with parallel fingers counted once. The encoder alone is the eight ``dor8_1``, the eight latches and the nine ``dpe8_1``, without the clock generator, the clock buffers, the valid flag, the index and the spare lane. The kit block is flattened by Yosys, so its encoder cannot be separated. The paper's figures are printed beside the encoder's for reference and are never pass marks.

The table holds the figures that ``block/report.py`` printed for the DEF and routed netlists of the runs of 2026-12-20 (the kit block, and the Fendo block with the committed abstract), in the words that the report prints for a figure that it lacks (``not yet``) and for the kit block's encoder (``not separable``). The kit block's columns were printed again with the same figures by ``make block-kit`` and ``python block/report.py --only kit`` on 2026-12-21. The Fendo block was not routed again.

.. list-table:: ``block/report.py`` on the blocks of the runs above (2026-12-20)
   :header-rows: 1

   * - figure
     - Fendo block
     - Fendo encoder
     - kit block
     - kit encoder
     - paper's encoder
   * - die area (um2)
     - 11260.17
     -
     - 11102.31
     -
     -
   * - core area (um2)
     - 4009.82
     -
     - 3917.29
     -
     -
   * - cell area (um2)
     - 2126.48
     - 1738.20
     - 2032.13
     - not separable
     - 1600
   * - instances
     - 59
     - 25
     - 195
     - not separable
     -
   * - transistors
     - 1107
     - 887
     - 1260
     - not separable
     - 599
   * - delay (ns)
     - not yet
     - not yet
     - not yet
     - not separable
     - 0.87

The Fendo encoder's count includes the eight ``sg13g2_dlhq_1`` that stand in for ``c2lat_n_1`` (18 transistors each, against the paper's N-C²MOS latch). The tests hold the report's areas to a small DEF whose die, rows and cells they work out from their own numbers, and the transistor counts of ``dor8_1`` and ``dpe8_1`` to the devices in Magic's extraction of the drawn cells. No OpenSTA delay is reported yet, because the block has no SDC for PH1, PH2 and the input windows, and ``dpe8_1`` has no Liberty.
