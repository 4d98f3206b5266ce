Layout
======

Every cell is drawn by lclayout 0.0.18 from a placement committed in ``cells/CELL/placement.json`` and Fendo's own technology file ``fendo/tech/sg13g2.py``. ``fendo.finish`` then adds what lclayout does not draw at the kit's row edges, and ``fendo.lef`` writes the abstract from the finished GDS. The figures below are from runs on this machine on 2026-12-19, with the run folders named where they matter.

Technology file
---------------

The technology file takes the row from ``fendo.tech.kit``, which measures it from the kit's ``sg13g2_stdcell.lef`` and ``sg13g2_stdcell.gds``, and the rule values from the kit's ``sg13g2_tech_default.json``. Nothing in it is typed twice.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Source
   * - Gate pitch
     - 0.60 um
     - the smallest pitch at which ``dor8_1`` routed (study below)
   * - Routing grid
     - 0.30 um across, 0.21 um up, first row on y = 0
     - study below
   * - nMOS active
     - from y = 0.48 um up
     - pSD of the substrate tie (0.18 um) plus pSD.j (0.30 um)
   * - pMOS active
     - up to y = 3.30 um
     - pSD over the pMOS (3.60 um) less pSD.i (0.30 um)
   * - Widest device in one finger
     - 0.66 um nMOS, 0.94 um pMOS
     - NW.d and NW.c from the NWell edge at 1.75 um, less room for a gate contact (Cnt.e plus Cnt.a)
   * - Contact and via pads
     - 0.30 um square on Metal1, Metal2 and GatPoly
     - M1.d (0.09 um2) on Metal1, Cnt.d on GatPoly
   * - Routing layers
     - GatPoly, Metal1, Metal2
     - GatPoly is needed to reach the gates of the inner columns
   * - Rails and pins
     - Metal1
     - the kit's row

lclayout keeps two wires apart by their width, but it does not hold the pads of its contacts and vias to the spacing rules. The first finished layouts failed Gat.b, M1.b and M2.b at pads that sat diagonally close to a wire or another pad. The technology file therefore gives each routing layer the spacing that a pad would need (M1.b plus the difference between pad and wire width, and likewise for Metal2 and GatPoly), so no pad can come closer than the rule. Wires on one track are then further apart than the rule requires, which costs routing room.

lclayout's own well taps are disabled by an enclosure that no well can meet, because ``fendo.finish`` draws the kit's tie strips under the rails. The pads are given the minimum Metal1 area directly, because lclayout's minimum-area repair reported its constraints unsatisfiable on every run. The channel type comes from the model name's first letter, so lclayout's deck names the models ``nmos`` and ``pmos`` while the schematic keeps ``sg13_lv_nmos`` and ``sg13_lv_pmos``. ``power_layer`` is a list. lclayout's own LEF writer is not used, so ``obstruction_layers`` is not needed.

Repeatable draws
----------------

Two draws of the same inputs at a 0.63 um pitch, started together, ended differently: one failed after 100 iterations and the other converged after 62 (run folders ``s630`` and ``s630r``). lclayout's router breaks ties in set and memory order. ``fendo.draw`` therefore runs lclayout with ``PYTHONHASHSEED=0`` under ``setarch --addr-no-randomize``. With both, two draws at 0.60 um converged after 30 iterations each and gave the same geometry, and a third draw from another folder with other file names and environment did the same. ``tests/test_draw.py`` draws ``dor8_1`` a second time in every CI run and compares every layer with the first draw.

Router study
------------

All runs route ``dor8_1`` from a placement made by lclayout's own placer (10 columns, 11 pitches wide), with an iteration limit of 60 or 100. An iteration is one pass of lclayout's PathFinder over every signal net. The sizing of the trial deck was footer 0.9 um, pull-downs 0.5 um, keeper 0.3 um, precharge 0.5 um and output inverter 0.5 um and 1.0 um.

.. list-table::
   :header-rows: 1

   * - Gate pitch
     - Grid across
     - Technology file
     - Result
     - Width, sites
   * - 0.63 um
     - 0.21 um
     - grid rows offset by 0.105 um
     - blocked before the first iteration (the dynamic node had no free path); the same at 0.66 um and 0.72 um
     - 
   * - 0.63 um
     - 0.21 um
     - grid rows on y = 0, no pad spacing
     - converged after 1 iteration in 64 s; not run through the kit's deck
     - 7.20 um, 15
   * - 0.60 um
     - 0.20 um
     - grid rows on y = 0, no pad spacing
     - converged after 1 iteration in 68 s; Gat.b, M1.b, M2.b in the kit's deck
     - 6.72 um, 14
   * - 0.63 um
     - 0.21 um
     - pad spacing
     - converged after 52 iterations in 352 s; M1.b and V1.b in the kit's deck
     - 7.20 um, 15
   * - 0.63 um
     - 0.315 um
     - pad spacing
     - converged after 40 iterations in 136 s; clean in the kit's deck
     - 7.20 um, 15
   * - 0.60 um
     - 0.30 um
     - pad spacing, fixed seed
     - converged after 30 iterations in 111 s; clean in the kit's deck
     - 6.72 um, 14
   * - 0.57 um
     - 0.285 um
     - pad spacing
     - not converged after 100 iterations
     - 6.72 um, 14
   * - 0.54 um
     - 0.27 um or 0.18 um
     - pad spacing, fixed seed
     - not converged after 100 iterations; at 0.27 um also not after 300
     - 6.24 um, 13
   * - 0.51 um
     - 0.255 um or 0.17 um
     - pad spacing, fixed seed
     - not converged after 100 iterations
     - 5.76 um, 12
   * - 0.54 um and 0.51 um
     - half the pitch
     - pad spacing, fixed seed, 0.18 um grid up
     - not converged after 100 iterations
     - 

Smaller pads were tried on the final deck as well: with Metal1 pads of 0.26 um and via pads of 0.29 um (the endcap enclosures, leaving the minimum area to ``fendo.finish``) and their spacing, the router did not converge within 100 iterations at 0.60 um, 0.54 um or 0.51 um, with a vertical grid of 0.21 um or 0.22 um.

Three other placements of the pMOS row at 0.54 um (the keeper moved to the middle or the right end of the row, or placed between the output pMOS and the precharge) either blocked the dynamic node before the first iteration or did not converge within 100.

An iteration took 2 to 3 s at every pitch, and the router's peak memory was about 260 MB. A grid of half the gate pitch routed where a third of the pitch did not, once pads were spaced.

The committed ``dor8_1`` (hand sizing of ``cells/dor8_1/sizing.toml``) converged after 69 iterations in 190 s, well inside the limit of 100, and is 14 sites wide (6.72 um, 25.40 um2). The smallest kit equivalent, two ``sg13g2_nor4_1`` and one ``sg13g2_nand2_1``, is 16 sites. lclayout's placer gave the final deck another placement, which did not converge at 0.60 um within 100 iterations but did at 0.63 um after 39. The committed placement is the one that the placer found for the trial deck, which has the same devices and nets, with the device names of the template.

dpe8_1 trial
------------

``tools/dpe8_1_trial.py`` writes the 63-device ``dpe8_1`` deck and a placement of Fendo's own in lclayout's placement-file format (49 columns), because lclayout's placers cannot place a cell of this size. With the technology file above and the limit of 100 iterations, lclayout stopped before the first iteration (26 s to 31 s, under 400 MB), with 46 columns and with 49.

The cause is the width of the narrow devices, not their place. With the grid rows on y = 0, the Metal1 nodes within 0.48 um of a rail are reserved for that rail, which reaches y = 0.69 um above VSS and y = 3.09 um below VDD. An nMOS of 0.3 um (0.48 um to 0.78 um) has its only diffusion contact node at y = 0.63 um, inside that band, and the precharge (0.3 um) and keeper (0.15 um) pMOS likewise at y = 3.15 um and 3.30 um. Where no wider neighbour shares that diffusion, the net has no terminal left. In the trial deck this holds for EP0 to EP7, NP0 to NP6 and DYN0 to DYN7, and lclayout names the first net that it checks, EP6. The keeper of ``dor8_1`` (0.22 um) routes because it shares its dynamic-node diffusion with the 0.5 um precharge. A device below about 0.37 um must therefore share its signal diffusion with a wider one, and the loop's grid has to respect this.

With the output inverter nMOS, the input inverter nMOS and the precharge widened to 0.4 um in a test deck, routing started but did not converge within 100 iterations. The runs took 3546 s (46 columns) and 4049 s (49 columns), about 35 s to 40 s an iteration with the two running side by side, at 1.2 GB peak (``build/dpe8_1_trial2`` and ``build/dpe8_1_trial3``). ``dpe8_1`` stays on the pending list until it is drawn, whole or in slices joined by klayout.db.

CI budget
---------

The draw line of the budget is rewritten from these counts. One draw of ``dor8_1`` is about 190 s on one core, and CI draws it twice (the build and the repeatability test). A run of ``.ci/run`` on a clean clone on 2026-12-19 (8 cores, of which the draws use one) took 509 s: 72 s to install the Python environment, 214 s to build ``dor8_1``, 26 s for ``signoff run`` and 197 s for pytest, most of it the second draw. The same ``signoff run`` held to two cores took 38 s.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores
     - Basis
   * - install the Python environment
     - 2 min
     - 72 s measured
   * - draw and finish ten cells, two at a time
     - 20 min
     - about 4 min a cell on one core at the 100-iteration limit, from ``dor8_1``
   * - second draw of ``dor8_1`` in the tests
     - 4 min
     - 190 s measured
   * - ``signoff run``, faults included
     - 20 min
     - 38 s measured for ``dor8_1`` alone; Liberty, arcs, spec, the block and the faults are not yet measured
   * - characterise ten cells at two corners
     - 10 min
     - not yet measured
   * - place and route both blocks
     - 7 min
     - not yet measured
   * - the rest of pytest
     - 1 min
     - measured
   * - total
     - 64 min
     -

The budget does not close yet. The draw line is the one to cut, by fewer iterations from better placements, and ``dpe8_1`` cannot be drawn whole within it: an iteration of the whole cell took about 35 s, so 100 iterations took 59 minutes on one core (dpe8_1 trial above).
