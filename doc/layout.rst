Layout
======

Every cell is drawn by lclayout 0.0.18 from a placement committed in ``cells/CELL/placement.json`` and Fendo's own technology file ``fendo/tech/sg13g2.py``. ``fendo.finish`` then adds what lclayout does not draw at the kit's row edges, and ``fendo.lef`` writes the abstract from the finished GDS. The figures below are from runs of 2026-12-19 with the kit in ``$PDK_ROOT`` and the OpenROAD flow in ``$FLOW_HOME``, and the run folders are named where they matter.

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

Two draws of the same inputs at a 0.63 um pitch, started together, ended differently: one failed after 100 iterations and the other converged after 62 (run folders ``s630`` and ``s630r``). lclayout's router breaks ties in set and memory order. A fixed ``PYTHONHASHSEED`` and ``setarch --addr-no-randomize`` made draws repeat on one installation, but not across installations. On 2026-12-20 ``.ci/run``, with a minimal environment in a fresh clone of commit ``fe8f015`` on the same machine (the kit taken from ``$PDK_ROOT`` and the flow from ``$FLOW_HOME`` as installed there), failed to route ``dor8_1`` within 100 iterations (231 s), while the same commit converged in 69 iterations in the working tree that it was cloned from. A fixed environment, relative paths and a fresh folder of fixed name length for every run did not help. The clone still failed (262 s), and the working tree still converged. The heap follows everything that the interpreter allocates before routing, including the length of the paths into its own installation.

The routing is therefore recorded once and replayed by every build. ``make route CELL=...`` runs lclayout's own router on the committed placement and keeps the trees that it returns in ``cells/CELL/routing.json`` (``fendo.lclayout_run``). Every other draw hands lclayout those trees in place of routing, and lclayout draws, checks and finishes the layout as before. lclayout numbers the virtual terminal and pin nodes in set order, so they are recorded by the physical node that each one joins. A replay from the clone and one from the main tree gave the raw layout of the committed digest, in 14 s and 17 s against about 170 s for routing. A replay stops with an error when a recorded edge is missing from the routing graph, a virtual node is ambiguous, or a net or a routing step differs. Every build still writes the per-layer digest of the raw layout (``fendo.digest``, committed as ``cells/CELL/CELL.digest``), and the ``[[rebuilt]]`` check holds it equal to the committed one. The sizing loop routes each point that it draws with lclayout's own router and records its routing beside the point.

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

The ten-column ``dor8_1`` of this study (the first sizing of ``cells/dor8_1/sizing.toml``) converged after 69 iterations in 190 s, well inside the limit of 100, and was 14 sites wide (6.72 um, 25.40 um2). The smallest kit equivalent, two ``sg13g2_nor4_1`` and one ``sg13g2_nand2_1``, is 16 sites. lclayout's placer gave the final deck another placement, which did not converge at 0.60 um within 100 iterations but did at 0.63 um after 39. The study's placement is the one that the placer found for the trial deck, which has the same devices and nets, with the device names of the template. The committed cell is the eleven-column one described under Own routing in eleven columns, 15 sites wide (7.20 um, 27.22 um2).

dpe8_1 trial
------------

``tools/dpe8_1_trial.py`` writes the 63-device ``dpe8_1`` deck and a placement of Fendo's own in lclayout's placement-file format (49 columns), because lclayout's placers cannot place a cell of this size. With the technology file above and the limit of 100 iterations, lclayout stopped before the first iteration (26 s to 31 s, under 400 MB), with 46 columns and with 49.

The cause is the width of the narrow devices, not their place. With the grid rows on y = 0, the Metal1 nodes within 0.48 um of a rail are reserved for that rail, which reaches y = 0.69 um above VSS and y = 3.09 um below VDD. An nMOS of 0.3 um (0.48 um to 0.78 um) has its only diffusion contact node at y = 0.63 um, inside that band, and the precharge (0.3 um) and keeper (0.15 um) pMOS likewise at y = 3.15 um and 3.30 um. Where no wider neighbour shares that diffusion, the net has no terminal left. In the trial deck this holds for EP0 to EP7, NP0 to NP6 and DYN0 to DYN7, and lclayout names the first net that it checks, EP6. The keeper of ``dor8_1`` (0.22 um) routes because it shares its dynamic-node diffusion with the 0.5 um precharge. A device below about 0.37 um must therefore share its signal diffusion with a wider one, and the loop's grid has to respect this.

With the output inverter nMOS, the input inverter nMOS and the precharge widened to 0.4 um in a test deck, routing started but did not converge within 100 iterations. The runs took 3546 s (46 columns) and 4049 s (49 columns), about 35 s to 40 s an iteration with the two running side by side, at 1.2 GB peak (``build/dpe8_1_trial2`` and ``build/dpe8_1_trial3``). ``dpe8_1`` is therefore drawn in slices, below.

dpe8_1 in slices
----------------

``fendo.dpe`` renders the schematic of the whole cell and lclayout's deck of three slices from ``fendo/templates/dpe.spice.j2`` and ``cells/dpe8_1/sizing.toml``. The first slice holds the footer, the LA device and bit 0, each middle slice holds one bit, and the last slice holds bit 7, which needs no chain device and no input inverter. A bit is its precharge, a keeper of two devices in series, the output inverter, the select device from its dynamic node to the chain, the chain device driven by the inverted input, and the input inverter.

A single minimum keeper (0.15 um at 0.13 um) held the dynamic node of EP7 at 0.82 V against the ten devices in series at ss in a schematic run, and EP5 rose only after 1.67 ns. Two in series let EP7 rise 0.90 ns after CLK (23.4 fF load). That figure is of the schematic. The extracted cell is slower, and at ss it does not raise EP6 or EP7 (P6 or P7 alone high) within the 1 ns evaluation of a 2 ns clock, so it fails at that clock there. signoff's logic check holds CLK high for 6 ns a vector. lclayout draws only minimum-length gates, so every bit has the stacked keeper, which costs one pMOS column a slice.

``tools/dpe_place.py`` writes the slice placements (``cells/dpe8_1/slices``). Each chain node shared with a neighbour has a diffusion in the slice's edge column, and its pad sits at y = 0.84 um, so ``fendo.join`` joins two slices with one Metal1 box of 0.90 by 0.30 um. The clock ends on Metal1 at y = 2.31 um in the same edge columns and is joined across each slice edge by a second such box, so the cell has nothing above Metal2 (Clock on Metal1, below). Until 2026-12-21 the clock of each slice reached Metal2 on the row y = 2.31 um instead, and ``fendo.join`` laid a Metal3 spine over the whole cell with a Via2 and a Metal2 landing of the minimum area on each slice's node. The LEF wrote the spine as an obstruction and CLK's pin as its Metal1 pads and Metal2 landings (see the probe below).

The slices are routed by the exact model (``tools/route_slice.py``, a CP-SAT model of lclayout's routing graph), recorded by ``tools/route_record.py`` and replayed by every build. The model holds what lclayout's router does not:

- every net is a tree without passing through its own pin, because PathFinder's wormhole through the pin left nets open in most converged slice runs, which lclayout's own LVS then failed;
- the chain pads and the clock's ends (earlier its landing) are where the join needs them;
- poly stays between y = 0.30 um and 3.48 um and diffusion contacts between 0.63 um and 3.15 um, because a contact further out stretches its diffusion to within 0.21 um of the tie strips (Act.b and pSD.c), and poly further out crosses them;
- two contacts or two Via1 of one net keep the cut spacing, which lclayout's conflicts only hold between nets (two overlapping contacts became a contact bar shorter than CntB.a1).

lclayout's own router, given the pins and the landing through ``fendo.lclayout_run`` (``--rules``), routed the last slice in 5 iterations, but converged on no middle or first slice within 100 iterations (about 60 s to 150 s a run), so all three committed routings come from the exact model.

.. list-table:: Slice routing runs of 2026-12-20 (exact model, ``--first``, 1 to 5 CP-SAT workers with a limit in seconds, so they do not repeat)
   :header-rows: 1

   * - Slice
     - Placements
     - Rules
     - Result
   * - middle, 6 columns
     - 32 orders of the pMOS strips and of INVN and ZN
     - a Metal2 strap for CLK across the slice (y = 2.94, 2.52, 1.26 or 0.63 um, or 3.15 um)
     - infeasible, 50 s to 110 s each
   * - middle, 6 columns
     - the same
     - CLK entering and leaving on Metal2 at the slice edges
     - infeasible at y = 2.94, 2.52 and 2.10 um
   * - middle, 6 columns
     - 9 of the same
     - CLK landing on Metal2 at y = 2.31 um, chain pads, poly and contact limits, with or without cut spacing
     - infeasible in all 9 (5 with cut spacing, 8 without), 60 s to 180 s each; one of them feasible only with poly beyond the gate ends and contacts at y = 3.30 um
   * - middle, 7 columns
     - 16 orders
     - all rules above, cut spacing
     - one infeasible; the committed order (SEL, gap, gap, INVN, ZN, gap, SKIP over INVP, PRE, KEEP0A, KEEP0B, ZP) feasible after 538 s on 4 workers
   * - first, 8 columns
     - the committed order
     - all rules above, cut spacing, input pins on poly contacts of their own
     - feasible after 161 s on 4 workers; Metal2 and Via1 held to the 0.21 um rows made it infeasible
   * - first, 8 columns
     - the committed order
     - and no other net's Metal2 or Via1 within 0.30 um across and 0.42 um up or down of the P and LA pins
     - feasible after 268 s on 3 workers
   * - first, 8 columns
     - the committed order
     - and LA's window widened to 0.75 by 0.63 um
     - feasible after 360 s on 4 workers (committed until the routings were recorded again, below)
   * - last, 4 columns
     - the committed order
     - the same for P
     - feasible after 50 s on 2 workers

``fendo.join`` also fills the gaps under 0.21 um between Metal2 shapes of one net, because lclayout keeps nets apart but not two pads of one net (the clock's landing 0.42 um above its own via gave M2.b in every middle slice of the spine drawing), and snaps the joined layers to the 5 nm grid, because lclayout left two Metal2 corners of the first slice 1 nm off it.

The joined cell with the spine was 78 sites (37.44 um, 141.5 um2), two sites more than the Yosys mapping of the same function on the kit's cells (76 sites), so the area stays on the pending list. In ``signoff run`` of 2026-12-20 it passed drc, lvs, pex, lef, original and abutment, the logic check passed on all 1,536 vectors (512 cases) at tt and ss with CLK high for 6 ns a vector, in 325 s, and both layout faults (P0 and P7 swapped, the select device of EP7 without its chain contact) failed lvs as they must. In Magic's extraction of the CI run of ``1fc117d`` the chain nodes c1 to c6 carry 1.20 fF to 1.22 fF each, c0 0.63 fF and c7 0.29 fF, CLK 7.8 fF, and the wiring of the whole cell 44.19 fF. It has no Liberty yet.

The first run of ``fendo.probe`` on the joined cell found no access point for P1 in every case that it reached before it was stopped after 11 minutes. All three slices were then routed again with each input pin on a poly contact of its own, clear of other nets' Metal2 and Via1 within 0.30 um across and 0.42 um up or down, as ``dor8_1`` is (the middle slice feasible after 666 s on 3 workers). The first pass of the probe on that drawing stopped no instance at P0 to P7, but found no access point for LA in 49 of the first 60 cases, at about 9 s each, before it was stopped. LA's pad sat 0.36 um from the clock's Metal2 landing that ``fendo.join`` adds in the first slice, which lies outside the graph node that the window sees. The first slice was then routed with other nets' Metal2 and Via1 kept 0.75 um across and 0.63 um up or down from LA's pin (feasible after 360 s on 4 workers), and that drawing passed drc and lvs. A probe pass on it had named no pin after 14 minutes of pin access, against about 3 minutes for ``dor8_1``.

The routings of the three slices were recorded again on 2026-12-21 from runs that repeat, and those of the first and middle slices were committed until the clock moved to Metal1. Each run of ``tools/route_slice.py`` has one CP-SAT worker, seed 0 and a limit in CP-SAT's deterministic time (``--work``), which counts the solver's work instead of wall seconds. The model makes its variables in the order of the nodes' layers and places rather than in the graph's own order, which follows lclayout's string hashing. The first and middle slices were routed and recorded a second time from graphs written with another string hash seed, and both came out byte for byte the same as the committed files. ``tools/route_record.py`` writes the nets in name order for this, because lclayout lists them in the order of its string hashing. Every slice keeps the options of the earlier runs: each input pin on a poly contact of its own with a window of 0.30 um across and 0.42 um up or down, LA's window of 0.75 um by 0.63 um in the first slice, and Metal2 and Via1 on every row of the graph (``--grid-y 10``). Held to the 0.21 um rows, the first and middle slices have no routing (infeasible after 110 s and 136 s).

The routing problem of each slice is written by ``tools/route_graph.py OUT.pkl --cell dpe8_1_first --netlist DECK --tech fendo/tech/sg13g2.py --output-dir DIR --placement-file PLACEMENT``, with the slice's deck from ``python -m fendo.dpe dpe8_1 --slices DIR`` and a copy of its placement, because lclayout writes the placement file back in its own format. ``tools/route_record.py`` takes the same arguments, with ``SOLUTION``, ``GRAPH`` and ``RECORD`` set to the routing, the problem and ``cells/dpe8_1/slices/first.routing.json``. The work in the table is CP-SAT's deterministic time at the first routing found, and the wall time is that of the whole run on one core.

.. list-table:: Slice routing runs of 2026-12-21 (one worker, seed 0), first and middle committed until the clock moved to Metal1
   :header-rows: 1

   * - Slice
     - Options of ``tools/route_slice.py``
     - Work
     - Wall time
   * - first
     - ``--pin CR=5100,840 --touch CLK=2310 --inputs P,LA --window 300,420 --pin-window LA=750,630 --grid-y 10 --first --work 900``
     - 23.0
     - 244 s
   * - middle
     - ``--pin CL=300,840 --pin CR=4500,840 --touch CLK=2310 --inputs P --window 300,420 --grid-y 10 --first --work 900``
     - 44.1
     - 551 s
   * - last
     - ``--pin CL=300,840 --touch CLK=2310 --inputs P --window 300,420 --grid-y 10 --first --work 900``
     - 12.6
     - 79 s

With the new first and middle slices and the earlier last slice, ``signoff run`` of 2026-12-21 passed ``dpe8_1`` in drc, lvs, pex, lef, abutment, rebuilt and the logic check, and the fault check passed in all four cases. The probe in rows 2 and 5 at x phase 0 found an access point for all 72 pin placements in one pass (387 s on 2 threads). The full probe of the committed cell on 2026-12-21, in four runs of two rows each on two threads, found an access point for all 2,016 pin placements of the 112 cases in one pass, in 2478 s to 2584 s a run, about 90 s a case against about 40 s with the earlier first and middle slices. The new last slice passed lclayout's LVS, but drc found a GatPoly gap under Gat.b and a Metal1 piece narrower than M1.a in it, and the fault that removes the select contact under the left chain pad no longer failed lvs, because that routing puts the contact at y 1.05 um instead of 0.84 um. The last slice of the earlier runs was therefore kept until the clock moved to Metal1. Figures dated 2026-12-20 in this section are of the earlier first and middle slices.

The clock was also tried on Metal2 alone across the seven-column middle slice of the spine drawing, on the same graph and with the options of its committed run except ``--touch``, one worker, seed 0 and a work limit of 900. With ``--strap CLK=Y`` the net holds the whole Metal2 row at Y, and with ``--ends CLK=Y`` it holds the outermost Metal2 nodes of row Y and joins them inside the slice on any layer. CP-SAT proved every case infeasible, so the middle slice of seven columns cannot carry CLK from edge to edge below Metal3 with the pin windows of 0.30 by 0.42 um.

.. list-table:: Clock across the middle slice below Metal3, runs of 2026-12-21 (one worker, seed 0, work limit 900)
   :header-rows: 1

   * - Rule
     - Rows tried (y, um)
     - Result
   * - ``--strap CLK=Y``
     - 0.63, 1.26, 2.10, 2.31, 2.52, 2.94
     - infeasible at 14.4 to 18.7 of work, 86 s to 161 s each
   * - ``--ends CLK=Y``
     - 0.63, 1.26, 2.10, 2.31, 2.52, 2.94
     - infeasible at 19.1 to 26.3 of work, 171 s to 275 s each

With the spine under PIN CLK, the full probe (``python -m fendo.probe dpe8_1 --rows R``, four runs of two rows each on two threads, 2026-12-20) passed rows 0 and 1 in 1903 s, but in row 2 OpenROAD found no valid access pattern (``DRT-0087``, then ``DRT-0085``) in 6 of the 14 cases (x phases 0, 1 and 6 unflipped, 0, 5 and 6 flipped) and in row 5 in 5 cases. Every pin had access points there, but no set of them was clean together. The two failing cases of row 2 at x phase 0 passed with CLK left out of the abstract, and they also passed with CLK's pin on Metal1 and Metal2 alone, on Metal3 alone, or on Metal1 and Metal3. ``fendo.lef`` therefore writes Metal3 as an obstruction even where it belongs to a pin's net, so CLK's pin is its eight Metal1 pads and Metal2 landings. With that abstract every pin of ``dpe8_1`` had access in all 112 cases, in four runs of 28 cases that took 1116 s to 1134 s each on two threads (2026-12-20).

Pin access spent about 40 s on two threads on each placement of the ``dpe8_1`` of 2026-12-20, against about 1.5 s for ``dor8_1``, so the full probe took about 75 minutes on two cores. On the slices recorded again on 2026-12-21 it takes about 90 s a placement (below). A profile of OpenROAD (``perf``) put two thirds of the time in the design-rule checker's setup of polygon corners, which grows with the square of the obstruction's vertex count: 534 on Metal1 and 510 on Metal2 for ``dpe8_1``, against 70 and 56 for ``dor8_1``. Filling the gaps between obstructions that no wire of another net fits in cut two placements from 237 s to 143 s on one thread, and also taking the spine out of the pin to 93 s, which is still too slow for the tests, so the abstract keeps the drawn obstructions. ``make test`` probes ``dpe8_1`` in rows 2 and 5 at x phase 0 only, which are its four orientations and the rows where the earlier abstract failed, and ``signoff/pending`` keeps the row ``probe-cases:dpe8_1``. ``make probe`` runs all 112 cases.

Clock on Metal1
~~~~~~~~~~~~~~~

In the pe64 block OpenROAD's detailed router left Metal2 spacing violations where a Via2 stacked on its Via1 at a P pin came 0.18 um from the clock's Metal2 landing, and Metal3 violations against the spine (Block document, Runs). The clock is therefore joined on Metal1. Each slice ends CLK on a Metal1 pad at y = 2.31 um in every edge column that meets a neighbour, and ``fendo.join`` joins two slices with a Metal1 box of 0.90 by 0.30 um on that row, as it does the chain. The cell has no Metal2 landing, Via2 or Metal3, and CLK's pin is its Metal1 and its own Metal2, like every other pin. The middle slice had eight columns in this drawing, and the first and last slices keep their placements:

.. list-table:: Middle slice of the Metal1 clock drawing, columns 0 to 7
   :header-rows: 1

   * - Row
     - Devices
   * - pMOS
     - empty, INVP0, PRE0, KEEP0A, KEEP0B, ZP0, empty, empty
   * - nMOS
     - SEL0, empty, empty, empty, INVN0, ZN0, empty, SKIP0

The joined cell was 85 sites (40.80 um, 154.2 um2) against 78 sites with the spine. The committed middle slice has nine columns (Room at the outputs, below).

Each input pin keeps a clear window for the router's Via1 with a Via2 stacked on it. In the kit's ``sg13g2_tech.lef`` the Metal2 pads of Via1 and Via2 are 0.29 by 0.20 um and 0.29 by 0.21 um, and a stack of the two turned differently reaches 0.145 um from the cut centre each way. The Via1 cut (0.19 um) needs 0.01 um of Metal1 on two sides and 0.05 um on the other two, so its centre can lie 0.045 um off the centre of lclayout's 0.30 um pad, and 0.125 um off across when ``fendo.finish`` widens the pad to 0.46 um. Another net's Metal2 reaches 0.15 um from its node. With Mn.b (0.21 um) another net's Metal2 or Via1 node must therefore be more than 0.045 + 0.145 + 0.21 + 0.15 = 0.55 um from the pin node up or down, and more than 0.55 um across on lclayout's pad or 0.63 um across on the widened pad. The window of 0.30 by 0.42 um of the earlier runs fell short on the rows between 0.42 um and 0.55 um from the pin node, which ``--grid-y 10`` lets Metal2 use, and across a widened pad. The search below used ``--window 590,550``, and the committed routings ``--window 630,550``, which keeps the Metal2 columns 0.60 um across clear. The stacked pads are about 0.08 um2 against Mn.d (0.144 um2), so the router must still extend one along a free track, and the window does not hold room for that.

``tools/route_slice.py`` takes a layer after the row: ``--strap CLK=Y:metal1`` holds every Metal1 node of row Y, and ``--ends CLK=Y:left,right:metal1`` holds the outermost Metal1 nodes of row Y and joins them inside the slice on any layer. Several rows given as ``Y1/Y2/...`` let the model pick one, so a single infeasible run covers all of them, and ALL below stands for the list of every row. The Metal1 rows between the rail bands are y = 0.73, 0.78, 0.99, 1.05, 1.26, 1.47, 1.68, 1.89, 2.10, 2.31, 2.52, 2.55, 2.73, 2.85, 2.94 and 2.95 um (14 of them in the last slice, without 0.73 and 2.85), leaving out the chain's row. ``tools/route_record.py`` keeps the ends, which are leaves of the tree, when given ``ROWS=CLK=2310:metal1``.

Every run below of 2026-12-21 had one worker, seed 0, a work limit of 900, ``--grid-y 10 --first``, the chain pins and ``--inputs P`` (``P,LA`` with ``--pin-window LA=750,630`` in the first slice), on up to four cores at once. The work is CP-SAT's deterministic time at the first routing or at the proof, and the wall time is that of the whole run. A seven-column middle slice gives a cell of 78 sites, an eight-column one 85 sites.

.. list-table:: Clock across the seven-column middle slice of the spine drawing, window 590 by 550
   :header-rows: 1

   * - Rule
     - Rows (y, um)
     - Work
     - Wall time
     - Result
   * - ``--strap CLK=Y:metal1``, one run a row
     - 0.73, 0.78, 0.99, 1.05, 1.26, 2.52, 2.55, 2.73, 2.85, 2.94, 2.95
     - 0.0
     - 4 s to 8 s
     - infeasible in presolve
   * - the same
     - 1.47, 1.68, 1.89, 2.10, 2.31
     - 13.7 to 14.7
     - 30 s to 41 s
     - infeasible
   * - ``--ends CLK=Y:metal1``, one run a row
     - 1.26; 1.68; 2.31
     - 0.0; 16.0; 15.6
     - 5 s; 43 s; 44 s
     - infeasible
   * - the same, one run
     - all 16
     - 16.2
     - 68 s
     - infeasible
   * - the same without windows, without the input rules, or without the chain pins
     - all 16
     - 16.1 to 16.9
     - 38 s to 39 s
     - infeasible
   * - the left end alone (``:left:metal1``)
     - all 16
     - 16.1
     - 36 s
     - infeasible
   * - the right end alone
     - all 16
     - 
     - 
     - stopped after 85 s, unfinished
   * - ``--strap CLK=Y`` (Metal2), one run a row
     - 0.73, 0.78, 0.84, 0.99, 1.05, 1.47, 1.68, 1.89, 2.55, 2.73, 2.85, 2.95, 3.15
     - 14.2 to 18.7
     - 44 s to 173 s
     - infeasible
   * - ``--ends CLK=Y`` (Metal2), one run
     - all 19 from 0.63 to 3.15
     - 44.5
     - 396 s
     - infeasible
   * - ``--touch CLK=2310`` (the spine drawing)
     - 2.31
     - 31.5
     - 213 s
     - feasible

The full Metal1 row never routes, not even in the last slice. The clock's left end fails on its own because the pMOS edge column holds NP's diffusion, which has to leave that column on Metal1 across the clock's rows. The other orders therefore move the pMOS row off the left edge, or move the output inverter, precharge and keeper pair to other columns:

.. list-table:: Other middle orders, ``--ends CLK=ALL:metal1`` with all 16 rows unless stated, window 590 by 550
   :header-rows: 1

   * - Order (pMOS over nMOS, from column 0)
     - Work
     - Wall time
     - Result
   * - gap, INVP, PRE, KEEP0A, KEEP0B, ZP, gap over SEL, gap, gap, INVN, ZN, gap, SKIP
     - 33.1 (strap: 17.2)
     - 197 s (strap: 55 s)
     - infeasible
   * - gap, gap, INVP, PRE, KEEP0A, KEEP0B, ZP over the same
     - 16.0 (strap: 16.2)
     - 41 s (strap: 107 s)
     - infeasible
   * - INVP, ZP, gap, KEEP0B, KEEP0A, PRE, gap over the same
     - 15.6
     - 37 s
     - infeasible
   * - INVP, PRE, KEEP0A, KEEP0B, ZP, gap, gap over SEL, gap, INVN, ZN, gap, gap, SKIP
     - 16.0
     - 38 s
     - infeasible
   * - gap, INVP, PRE, KEEP0A, KEEP0B, ZP, gap over SEL, gap, INVN, ZN, gap, gap, SKIP
     - 32.6
     - 422 s
     - infeasible
   * - gap, gap, INVP, PRE, KEEP0A, KEEP0B, ZP over SEL, INVN, ZN, gap, gap, gap, SKIP
     - 16.5
     - 37 s
     - infeasible
   * - gap, INVP, PRE, KEEP0A, KEEP0B, ZP, gap over SEL, INVN, ZN, gap, gap, gap, SKIP
     - 231.3
     - 1045 s
     - infeasible
   * - gap, ZP, KEEP0B, KEEP0A, PRE, INVP, gap over SEL, ZN, INVN, gap, gap, gap, SKIP
     - 16.3
     - 139 s
     - infeasible
   * - eight columns: INVP, PRE, KEEP0A, KEEP0B, ZP, gap, gap, gap over SEL, gap, gap, INVN, ZN, gap, gap, SKIP
     - 17.8 (strap: 17.8)
     - 42 s (strap: 46 s)
     - infeasible
   * - eight columns: gap, INVP, PRE, KEEP0A, KEEP0B, ZP, gap, gap over the same
     - 45.0 (strap: 22.4)
     - 391 s (strap: 78 s)
     - feasible at y = 2.31 um (strap infeasible)
   * - eight columns: INVP, PRE, KEEP0A, KEEP0B, ZP, gap, gap, gap over SEL, gap, gap, gap, INVN, ZN, gap, SKIP
     - 17.6 (strap: 17.8)
     - 48 s (strap: 62 s)
     - infeasible
   * - eight columns: gap, INVP, PRE, KEEP0A, KEEP0B, ZP, gap, gap over the same (committed)
     - 46.5 (strap: 45.3)
     - 248 s (strap: 228 s)
     - feasible at y = 2.31 um (strap infeasible)

No seven-column order routes, so the middle slice gained its eighth column. The first and last slices were then routed with the clock's end on the same row:

.. list-table:: Clock ends at y = 2.31 um, runs of 2026-12-21
   :header-rows: 1

   * - Slice
     - Options beyond the common ones
     - Work
     - Wall time
     - Result
   * - last
     - ``--strap CLK=ALL:metal1`` (14 rows), with and without windows and input rules
     - 12.3 to 12.4
     - 21 s to 36 s
     - infeasible
   * - last
     - ``--ends CLK=ALL:left:metal1`` (14 rows)
     - 11.3
     - 20 s
     - feasible at y = 2.31 um
   * - last
     - ``--ends CLK=2310:left:metal1``, window 590 by 550
     - 12.2
     - 19 s
     - feasible
   * - first
     - ``--ends CLK=2310:right:metal1``, window 590 by 550
     - 30.7
     - 149 s
     - feasible
   * - middle, eight columns (committed order)
     - ``--ends CLK=2310:metal1``, window 630 by 550
     - 255.4
     - 1197 s
     - feasible, committed
   * - middle, eight columns (the other feasible order)
     - the same
     - 57.5
     - 288 s
     - infeasible
   * - middle, eight columns (committed order)
     - ``--ends CLK=ALL:metal1``, window 630 by 550
     - 
     - 
     - stopped after 753 s once the run above had a routing
   * - first
     - ``--ends CLK=2310:right:metal1``, window 630 by 550
     - 28.5
     - 123 s
     - feasible, committed
   * - last
     - ``--ends CLK=2310:left:metal1``, window 630 by 550
     - 12.3
     - 26 s
     - feasible, committed

The three committed routings passed lclayout's LVS when recorded. The joined last slice first failed M1.b where two DYN pads met corner to corner 0.12 um apart, which the closing in ``fendo.join`` does not bridge, so ``fendo.join`` now joins such corners with a box that reaches M1.a past them. ``signoff run signoff/fendo.toml --only drc,lvs,lef,abutment`` of 2026-12-21 then passed, and ``--only pex,logic,faults,rebuilt`` passed as well, the logic check on all vectors of ``dpe8_1`` at tt and ss in 197 s and both layout faults of ``dpe8_1`` failing lvs as they must. The last slice now comes from a run that repeats, like the other two.

A check of the finished cell placed the stacked pad (0.29 um each way) at every 5 nm spot of each input pin where a Via1 fits within 0.085 um across and 0.045 um up or down of the pin node. Every such pad keeps at least 0.295 um from other Metal2 on P1 to P7 and LA, and 0.30 um on P0. Over the whole pin as ``fendo.finish`` stretches it (0.46 by 0.67 um to 0.74 um), a pad at the pin's far end comes 0.10 um from other Metal2 on P1 to P6 and 0.19 um on P7, and P0's pin is 2.10 um of its own Metal1 wiring, so the window does not clear every access point of the stretched pins. ``fendo.probe`` at x phase 0 in all eight rows (``--rows 2,5``, ``--rows 0,1`` and ``--rows 3,4,6,7 --phases 0 --passes 1``, 16 of the 112 cases, 2026-12-21, each run on two threads) found an access point for all 288 pin placements in one pass, in 216 s, 226 s and 378 s, about 50 s a case against about 90 s for the slices with the spine. The other 96 cases were not probed.

``make block-fendo`` on this drawing (55% utilisation, two threads, 2026-12-21) spent 345 s in pin access, against 907 s with the slices recorded again on 2026-12-21, and 2160 s in detailed routing. The violations fell from 428 after the first iteration to 18 after the 12th and ended at 16 after the 20th: 11 Metal spacing and 5 shorts, 12 on Metal2 and 4 on Metal1, none on Metal3, on nets EP, LA, D and ph2_branch (``build/block/fendo/drc.rpt``). Where they lie against the cells was not worked out.

With the abstract of the Pins section below (filled gaps and the cuts), the route trial of this drawing (``python -m fendo.route_trial --cell dpe8_1``, two threads, 2026-12-21) spent 205 s in pin access and 291 s in detailed routing. Its violations went 157, 53, 54, 7, 3, 3 and then 1 from the 6th iteration to the 16th, and it ended with 2 Metal2 spacing violations at the 20th, against zero at the 2nd for the kit-only control, so the trial still fails. The pe64 block on this drawing is in the Block document, Runs.

Room at the outputs
~~~~~~~~~~~~~~~~~~~

OpenROAD takes a pin as reached once it has three valid access points with a via up, no two within twice the Metal1 width of each other. Until then it generates the next, costlier kind of point (on both track grids, on one, at the shape's centre and so on) over every shape of the pin and checks each, so a pin with few valid points costs every round. On the drawing with the clock on Metal1, pin access in row 2 at x phase 0 (two placements, one thread, 2026-12-21) took 169 s, and abstracts that were not true of the layout, run only to find the cause, placed the time at the outputs:

.. list-table:: Pin access of the Metal1 clock drawing in row 2 at x phase 0, one thread (2026-12-21)
   :header-rows: 1

   * - Abstract
     - Access points generated
     - Time
   * - as drawn
     - 4920
     - 169 s
   * - other nets' Metal2 removed within 0.4 um of EP0 to EP7
     - 465
     - 29.8 s
   * - the same around P0 to P7 and LA
     - 3679
     - 180 s
   * - the same within 0.53 um across and 0.77 um up or down of each EP label
     - 1529
     - 67.7 s
   * - the same within 0.53 um across and 0.45 um up or down of each EP label
     - 3058
     - 96.5 s

Each EP output is a Metal1 strip from the output inverter's drains to the keeper's gates, which the slice's own Metal2 crosses. The outputs were therefore given room in the exact model as the inputs have: a window around the pin node (``--window-nets P,EP --pin-window EP=DX,DY``), or with the new ``--clear EP=DX,DY`` no Metal2 or Via1 of another net within DX across and DY up or down of any Metal1 node of EP. Every run had the options of the committed routing of its slice, one worker, seed 0 and a work limit of 900.

.. list-table:: Outputs with room, runs of 2026-12-21
   :header-rows: 1

   * - Slice
     - Rule
     - Work
     - Wall time
     - Result
   * - first
     - window 630 by 870
     - 30.0
     - 132 s
     - feasible
   * - last
     - window 630 by 870
     - 12.5
     - 27 s
     - feasible
   * - middle, eight columns
     - window 630 by 550
     - 492.7
     - 2116 s
     - infeasible
   * - middle, eight columns
     - window 630 by 870
     - 417.6
     - 1785 s
     - infeasible
   * - middle, eight columns
     - clear 450 by 450
     - 63.7
     - 380 s
     - infeasible
   * - middle, eight columns
     - clear 350 by 350
     - 86.2
     - 488 s
     - infeasible
   * - middle, eight columns
     - window 630 by 700
     - 387.4
     - 1786 s
     - infeasible
   * - middle, nine columns, pMOS from column 1
     - window 630 by 870
     - 283.5
     - 1465 s
     - feasible
   * - middle, nine columns, pMOS from column 1
     - clear 450 by 450
     - 139.6
     - 735 s
     - infeasible
   * - middle, nine columns, pMOS from column 2
     - clear 450 by 450
     - 289.6
     - 1432 s
     - feasible, committed
   * - middle, nine columns (both orders)
     - window 630 by 870
     -
     -
     - stopped after about 30 minutes, unfinished
   * - first
     - clear 450 by 450
     - 25.5
     - 114 s
     - feasible, committed
   * - last
     - clear 450 by 450
     - 12.3
     - 26 s
     - feasible, committed

No eight-column middle slice keeps room at EP. The committed one has nine columns, with the output inverter and two empty columns beside it, so other nets' Metal2 can pass round EP:

.. list-table:: Middle slice, columns 0 to 8
   :header-rows: 1

   * - Row
     - Devices
   * - pMOS
     - empty, empty, INVP0, PRE0, KEEP0A, KEEP0B, ZP0, empty, empty
   * - nMOS
     - SEL0, empty, empty, empty, INVN0, ZN0, empty, empty, SKIP0

Every slice keeps the clock's end at y = 2.31 um, the input windows of 0.63 by 0.55 um and ``--clear EP=450,450``, which holds other nets' Metal2 and Via1 nodes more than 0.45 um from every Metal1 node of EP. The three routings passed lclayout's LVS when recorded. The joined cell is 93 sites (44.64 um, 168.7 um2), 17 sites more than the Yosys mapping of its function on the kit's cells. ``signoff run signoff/fendo.toml --only drc,lvs,lef,abutment`` of 2026-12-21 passed it. Pin access in row 2 at x phase 0 took 27.1 s on one thread (519 access points generated against 4920 before), the route trial passed with zero violations at iteration 5 against iteration 1 for the control (84, 17, 14, 7, 7 and 0 violations, 124 s on two threads, of which 54 s pin access), and the pe64 block routed clean (Block document, Runs). The full probe of the committed cell (``python -m fendo.probe dpe8_1 --rows 0,1`` and so on, four runs of 28 cases on one thread each, 2026-12-21, beside other jobs on the machine) found an access point for every one of the 2,016 pin placements in one pass, in 437 s to 568 s a run, about 16 s to 20 s a case.

Pins
----

A row cell is only useful where a block router reaches its pins. ``fendo.lef`` writes a signal pin as every Metal1 shape of its net, found by tracing the finished layout through contacts, Via1 and Metal2 (``fendo.nets``), and writes the net's own Metal2 under the same PIN. Every other shape is an obstruction. Inputs carry ``ANTENNAGATEAREA`` (the gate area on the net) and outputs ``ANTENNADIFFAREA`` (the diffusion on the net), measured from the layout, so ``dor8_1`` gives 0.065 um2 for A0 to A7, 0.1508 um2 for CLK and 0.5197 um2 for Z.

Other nets' metal is written the way a router reads it. On Metal1 and Metal2 every gap that a wire cannot use with its spacing on both sides (under 0.52 um on Metal1 and 0.62 um on Metal2) is filled, except within the spacing and a via's end enclosure of a signal pin (0.235 um on Metal1, 0.265 um on Metal2), so a via pad on a pin meets the same obstruction as before. The cell's Via1 and Via2 cuts are written on their own layers, so the router keeps the cut spacing to them and never stacks a via over one of the cell's own. The merged obstructions of ``dpe8_1`` went from 534 corners on Metal1 and 462 on Metal2 to 400 and 374, and those of ``dor8_1`` from 70 and 56 to 30 and 54.

The fill did not shorten pin access. On 2026-12-21 the probe of the ``dpe8_1`` with the Metal3 spine in row 2 at x phase 0 (two placements, one thread, ``python -m fendo.probe dpe8_1 --rows 2 --phases 0 --threads 1``) took 123 s with the drawn obstructions and 124 s with the filled ones and the cuts, and all 112 cases of ``dor8_1`` took 63.6 s and 60.5 s on two threads. Variants of the ``dpe8_1`` abstract, which were not true of the layout and were run only to find the cause, placed the time:

.. list-table:: Pin access of ``dpe8_1`` in row 2 at x phase 0, one thread (2026-12-21)
   :header-rows: 1

   * - Abstract
     - Access points generated
     - Time
   * - filled obstructions (as committed)
     - 3078
     - 124 s
   * - no obstructions
     - 361
     - 3.3 s
   * - Metal1 obstructions alone
     - 363
     - 11 s
   * - Metal2 obstructions alone
     - 3050
     - 112 s
   * - Metal2 obstructions removed within 0.4 um of EP0 to EP7
     - 376
     - 8.7 s
   * - Metal2 obstructions removed within 0.4 um of P0 to P7
     - 3078
     - 132 s
   * - Metal2 obstructions removed within 0.4 um of CLK and LA
     - 3064
     - 122 s

OpenROAD generates access points in rounds of costlier kinds until a pin has enough valid ones, so a pin with few valid points costs every round. The outputs EP0 to EP7 are long Metal1 strips that the slices' own Metal2 crosses, and their access points are what cost the time. A Metal2 strip over them cannot be written away in the abstract. Writing the covered part of each EP strip as an obstruction instead of a pin cut the time to 18 s but left EP0 without an access point in both placements, because a via's pad on the rest of the strip then touched the obstruction. The cure is in the layout, where other nets' Metal2 is now kept clear of the outputs as well as of the inputs (Room at the outputs, above).

``fendo.finish`` stretches each input pad up and down along free Metal1 and then widens it sideways to at most 0.46 um. Every step keeps M1.b (0.18 um) from all other Metal1, the rails included, and M1.e (0.22 um) where the parallel run exceeds 1 um. Outputs keep their pads, because a trial that stretched Z gave ``DRT-0085`` (no valid access pattern) in two placements. The pads grown to the minimum Metal1 area now count the rails as neighbours as well. The current ``dor8_1`` pins are:

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal1 (um)
   * - A0
     - 4.63 to 5.09 by 1.73 to 3.38
   * - A1
     - 2.23 to 2.69 by 1.80 to 2.90
   * - A2
     - 1.63 to 2.05 by 1.17 to 2.62
   * - A3
     - 4.03 to 4.45 by 1.73 to 2.61
   * - A4
     - 2.91 to 3.29 by 1.80 to 3.38
   * - A5
     - 3.47 to 3.85 by 1.73 to 2.61
   * - A6
     - 5.83 to 6.29 by 1.73 to 3.38
   * - A7
     - 5.31 to 5.61 by 1.73 to 3.38
   * - CLK
     - 1.03 to 1.45 by 1.17 to 1.84

The stretched cell is clean in the kit's deck, in abutment, LVS, LEF and the other drawn checks of ``signoff run`` (run of 2026-12-20 on this machine).

Pin-access probe
~~~~~~~~~~~~~~~~

``fendo.probe`` places the cell in eight ``CoreSite`` rows, which meet the 0.48 um Metal1 and Metal3 tracks at eight y offsets, at all seven x phases of the 0.42 um Metal2 tracks and in both x flips of each row, 112 cases in all. Each instance abuts ``sg13g2_nor4_1`` on its left and ``sg13g2_nand2_1`` on its right, and the tracks come from the platform's own ``make_tracks.tcl``. OpenROAD's ``pin_access`` stops an instance at its first pin without an access point (``DRT-0073``), so the probe leaves the named pins open and runs again until a pass completes. It then reads the preferred access points of every pin from the database. A pin fails in a case when it was named or has no preferred access point.

Pin access spends seconds on every blocked pin of every instance, so one pass over a failing ``dor8_1`` takes about 25 minutes on two threads. ``make test`` stops the probe after its first pass, which already fails such a cell, and ``make probe`` runs every pass. The kit's ``sg13g2_inv_1``, ``sg13g2_nand2_1`` and ``sg13g2_nor4_1`` pass all 112 cases in 31 s to 55 s.

.. list-table:: Cases without an access point, of 112 (runs of 2026-12-20)
   :header-rows: 1

   * - Pin
     - Abstract of the first ``dor8_1``
     - Current abstract (stretched pins)
   * - A2
     - 112
     - 112
   * - A4
     - 80
     - 112
   * - A5
     - 80
     - 112
   * - CLK
     - 48
     - 0
   * - Z
     - 112
     - 0
   * - A0, A1, A3, A6, A7
     - 0
     - 0

The first column took six passes and 3959 s, the second four passes and 2171 s, both on two threads of a loaded machine. On the first abstract, rows and y offsets made no difference, only the x phase and the flip did. Writing Z's own Metal2 under its PIN cleared Z, and the stretched and widened CLK pad cleared CLK. A2, A4 and A5 lie under or beside Metal2 of another net (FOOT crosses A2, DYN rises between A4 and A5), which no change to the abstract or the pads can clear. A4 and A5 even lost the access points that they had at some phases. Both pads grew towards the DYN strap (A4 to x 3.29 um and A5 to 3.47 um, against the strap from 3.26 um to 3.46 um), which is the likely cause, but that was not tested apart. ``tests/test_probe.py`` holds a made-up cell (``probe_one_1``, written by ``tools/probe_one_1.py``) whose pin A is blocked at the 0.30 um phase alone, and the probe must name exactly those cases.

Route trial
~~~~~~~~~~~

``fendo.route_trial`` is the probe's second source. For one row cell of the library (``--cell``, ``dor8_1`` by default) it builds two small blocks on the same floorplan, whose core is sized from the Fendo block's cell area at 60% utilisation, with the platform's ``make_tracks.tcl``, ``fastroute.tcl`` and ``pdn.tcl``. In the Fendo block a few instances of the cell each have every data input fed by a ``sg13g2_dfrbp_1``, CLK by a toggling flop and every output read by a flop, and ``sg13g2_xor2_1`` gates mix the results into the inputs, so no input is tied. The kit-only control has kit gates of the same function in place of each instance. Both are placed and routed by OpenROAD on two threads with at most 20 detailed-route iterations, and the Fendo block passes when it reaches zero violations no later than five iterations after the control. ``make route-trial`` runs every cell in ``[library] cells`` of the sign-off configuration, and ``make test`` runs each as the check ``route_trial:CELL``.

.. list-table:: Blocks of the route trial
   :header-rows: 1

   * - Cell
     - Fendo block
     - Kit gates in place of one instance
     - Core
   * - ``dor8_1``
     - five instances, 50 flops
     - two ``sg13g2_nor4_1``, one ``sg13g2_nand2_1``, one ``sg13g2_and2_1`` with CLK
     - 75.36 um by 75.60 um
   * - ``dpe8_1``
     - three instances, 54 flops
     - the skip chain of the cell's model, CLK and LA into one ``sg13g2_and2_1`` at its head, seven ``sg13g2_nor2b_1`` along it and one ``sg13g2_and2_1`` for each EP output
     - 78.72 um by 79.38 um

The kit gates of each cell are written once, and the tests simulate them with Icarus Verilog against the cell's own model on every input vector (512 for ``dor8_1``, 1,024 for ``dpe8_1``).

.. list-table:: Route trial of ``dor8_1`` (runs of 2026-12-20, two threads)
   :header-rows: 1

   * - Abstract
     - Kit-only control
     - Fendo block
   * - first ``dor8_1``
     - 27, 0 violations (zero at iteration 1)
     - no access point for A2 in all five instances
   * - current ``dor8_1`` (stretched pins)
     - 27, 0
     - no access point for A2 in all five instances
   * - diagnostic with every Metal2 obstruction deleted (not a real cell)
     - 27, 0
     - 46, 6, 3, 0 (zero at iteration 3)

Each block takes 50 s to 80 s. The diagnostic shows that the router copes with this small block once the cell's Metal2 is out of its way, so the Metal2 of ``dor8_1`` is what stands between the cell and a routed block.

``dpe8_1`` was tried on 2026-12-21 with the committed abstract, by ``python -m fendo.route_trial --cell dpe8_1 --lef build/lef/dpe8_1.lef --out build/route_trial_dpe`` held to two cores (``taskset -c 6,7``) of a machine that ran other jobs as well. Every pin of the three instances had an access point, but the Fendo block still had 76 violations after the last of its 21 iterations (0 to 20), while the control reached zero at iteration 2, so the trial fails and ``signoff/pending`` holds the row ``route_trial:dpe8_1``. All 76 violations lie inside the outlines of the three ``dpe8_1`` (54 Metal2 shorts, 20 Metal2 and 2 Metal3 spacing violations), and 66 of them are between a Metal2 wire of an EP output (42) or a P input (24) and the cell's own Metal2 shapes. ``make route-trial``, on the same two cores, ran the trial again on the same day and gave the same counts at every iteration and the same ``drc.rpt``. In that run ``dor8_1`` passed with the counts of its committed drawing (27 and 0 for the control, 42, 7, 1 and 0 for the Fendo block, 67 s). The times in the table come from the step marks in OpenROAD's log.

.. list-table:: Route trial of ``dpe8_1`` (runs of 2026-12-21, two threads, committed abstract)
   :header-rows: 1

   * - Block
     - Violations at iterations 0 to 20
     - Pin access
     - Detailed routing
     - Whole block
   * - kit-only control
     - 28, 3, 0 (zero at iteration 2)
     - 65 s, 30 s in the second run
     - 9.5 s, 4.9 s
     - 75 s, 35 s
   * - Fendo block
     - 231, 130, 167, 139, 139, 126, 122, 115, 96, 89, 83, 78, 70, 68, 68, 64, 64, 153, 107, 100, 76
     - 230 s, 213 s
     - 465 s, 409 s
     - 696 s, 622 s

These runs were of the drawing with the Metal3 spine. The whole trial took 772 s and 658 s. Pin access of the Fendo block takes 165 s and 183 s longer than the control's, about 60 s for each ``dpe8_1`` instance, against about 90 s a placement in the probe on the same slices.

The Fendo block now stops at the control's zero iteration plus five, because later iterations cannot change the verdict. The committed drawing, with the clock on Metal1 and room at the EP outputs, passed the trial on 2026-12-21 (``python -m fendo.route_trial --cell dpe8_1``, two threads): the control reached zero at iteration 1 (38 and 0 violations, 41 s) and the Fendo block at iteration 5 (84, 17, 14, 7, 7 and 0 violations, 124 s, of which 54 s pin access). The control's counts differ from those above because the floorplan follows the wider cell.

Metal2 study
~~~~~~~~~~~~

Two conditions are needed of the cell's Metal2. It must keep Mn.b (0.21 um) from the rails, whose 0.44 um extent the block's power grid fills with Metal2 via pads at every stripe, so no Metal2 centre row may lie below 0.53 um or above 3.25 um. Metal2 of other nets must also stay clear of the input pads. lclayout 0.0.18 has no setting for either, so the trials drew keep-out boxes on lclayout's border marker layer (``neighbour_cells_horizontal``, which only spacing rules read) through a small driver around lclayout, and held Metal2 off the row edges with a spacing rule to the ``neighbour_cells_vertical`` markers. Neither the driver nor the variant technology files are committed. Every run below used the committed sizing, the 0.60 um pitch, 10 columns (14 sites) and a limit of 100 iterations unless stated.

.. list-table::
   :header-rows: 1

   * - Trial
     - Result
   * - committed technology file and placement, hash seed 0 (the committed cell)
     - converged in 69 iterations, 170 s; Z runs on Metal2 at y 3.47 um to 3.67 um under the VDD rail, FOOT crosses A2 and DYN rises between A4 and A5
   * - Metal2 0.43 um from the row edges, committed placement
     - not converged, 176 s; with seeds 1 to 3 and 250 iterations, ended after 104 to 118 iterations with lclayout's own LVS failing (the ZP drain of Z left open)
   * - the same with Metal2 weight 6 instead of 2
     - not converged, 177 s
   * - keep-outs over the input columns with the edge rule (x 1.5 um to 6.3 um from y 1.1 um up, or up to 2.7 um; x 1.95 um to 6.45 um, y 1.1 um to 2.9 um; x 2.1 um to 6.3 um, y 1.3 um to 2.9 um; all columns above 1.1 um), and without it (x 2.1 um to 6.3 um, y 1.7 um to 2.5 um or 1.8 um to 2.4 um; x 1.5 um to 6.3 um, y 1.7 um to 2.5 um)
     - none converged, 101 s to 180 s each
   * - edge rule and keep-out x 2.1 um to 6.3 um, y 1.7 um to 2.5 um, hash seeds 1 to 11
     - eight not converged; seeds 6, 8 and 11 ended after 84, 56 and 60 iterations with LVS failing; 250 iterations on seeds 7, 9 and 10 gave two more LVS failures and one that did not converge
   * - edge rule, pMOS reordered (ZP, KEEP, PRE in columns 0 to 2), seeds 0 to 2, with and without a keep-out
     - not converged, 208 s to 245 s
   * - three more pMOS orders that an exact check finds routable with the edge rule, seeds 0 and 1, 150 and 200 iterations, with Metal2 keep-outs taken from an exact solution, and with edge costs normalised by their median
     - not converged, or ended with LVS failing

lclayout's PathFinder reports success on some of these runs because it may pass through the virtual node that stands for an I/O pin. It divides every edge cost by the mean edge cost, which the 64 terminal edges of 1.5e6 raise to about 21,000 against a median of 200, so the pin's edge of 1e7 costs about 470 units and a congested path takes it after a few tens of iterations. The net is then open, and lclayout's own LVS catches it.

The exact check is a CP-SAT model of lclayout's own routing graph (its nodes, reserved nodes and spacing conflicts, an I/O net reaching one Metal1 node and no path through the virtual pin), run from a scratch script that is not committed. It accepts the committed cell (0 violations) and gives:

- the committed placement with the edge rule has no routing at all, so no seed, iteration count or keep-out can make lclayout draw it;
- of 31 pMOS orders checked out of 256, three route with the edge rule, for example ZP in column 0, column 1 empty, PRE in column 2 and KEEP in column 3;
- none of the 31 routes with Metal2 of other nets barred from y 1.05 um to 2.60 um right of x 0.60 um, and on the first of the three orders the bar becomes routable only when DYN is exempt, so DYN must cross the input band on Metal2.

A routing of that order found by the exact model, drawn through lclayout with its router replaced, passed lclayout's LVS and kept Metal2 between y 0.53 um and 3.25 um, but FOOT again crossed the A2 pad, and it was neither finished nor probed.

The band is stronger than pin access needs, so a second model asked only for a clear window around each input's pin node: no Metal2 or Via1 of another net within 0.75 um across and 0.50 um up or down. It has no routing on the three orders above or on seven more. At most six inputs can have the window (A0 and A3 to A7). A1, A2 and CLK sit at the left end under PRE and KEEP, where DYN must pass within one Metal2 row of them on its way to the pMOS. With smaller windows on those three (down to 0.30 um by 0.21 um) the model solves in 145 s to 173 s, and every replay passes lclayout's LVS with Metal2 between y 0.53 um and 3.33 um. Nine such drawings were finished and taken through the route trial, and each lost pin access on one input (A1, A2, A3 or CLK, changing from run to run). The window is drawn around lclayout's pin node, while ``fendo.finish`` stretches the pad up to the Metal2 beside it, so the window does not decide access.

Two later runs of the window model on 2026-12-20 used windows of 0.30 um across and 0.42 um up or down, about the least clearance at which a Via1 fits at every Metal2 track phase by the arithmetic in the probe's own test cell (Metal2 tracks and half tracks every 0.21 um, a 0.10 um half pad and 0.21 um spacing):

- On the three rail-clear orders, with every input also allowed a pin on a Metal2 node of its own net, the most clear pins were 7 of 9 (z0b_pk2 in 160 s and z0a_pk2 in 241 s: A1 and A2 not clear) and 5 of 9 (z0b_kp2, 109 s).
- On the committed placement without the rail clearance, all nine pins were clear (272 s on four workers). Its replay passed lclayout's LVS, but the routing ran Metal2 over both rails and a Via1 onto VSS, which the block's power grid forbids: the grid of the ORFS IHP platform drops a via stack from Metal1 to TopMetal1 onto the rails under every 2.2 um TopMetal1 stripe. It was not taken further.

A search over the finished layout for a Via1 with a Metal2 pad of its own net (0.20 um by 0.72 um, 0.29 um by 0.50 um or 0.38 um square, 0.21 um from other Metal2 and 0.43 um from the rails) on each input found one on A0, A1, A3, A6, A7 and CLK and none on A2, A4 and A5, the three pins that the probe finds blocked. On A2 the nearest fit misses by 15 nm: the pad's right edge sits at M1.b from A1's pad, and a Metal2 pad far enough from DYN's Metal2 needs its via 15 nm further right.

On lclayout's 0.30 um grid the rail clearance is therefore what takes the last two pins: with it no tried placement clears A1 and A2, and without it every pin clears.

Within ten columns the nMOS order cannot change. ZN is the only nMOS device with Z on a diffusion, and ZN and FOOT0 are the only ones with VSS, so a row without a diffusion break reads ZN, FOOT0 and then the eight inputs, or its mirror image. KEEP is 0.22 um wide, its contacts lie on the rows that lclayout reserves for VDD, and it must share its DYN diffusion with PRE. Every other pMOS order tried (8 with KEEP apart from PRE, 19 with ZP away from column 0) has no routing at all with the rail clearance, and the two new ones with ZP in column 0 clear 7 pins of 9. A finer grid did not help (7 of 9 at ``GRID_X`` 150; no routing at ``GRID_Y`` 105), nor did Metal2 pins of the inputs' own (7, 5 and 4 of 9).

Own routing in eleven columns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An eleventh column takes the pins out from under the pMOS. In the committed placement the nMOS row reads ZN, an empty column, FOOT0 and the eight inputs, and the pMOS row reads ZP over ZN, KEEP over the empty column and PRE over FOOT0, so CLK is one straight poly column and no input lies under a pMOS. The cell is 15 sites (7.20 um, 27.22 um2), which meets the specification's area row of 15 sites but is one site wider than the ten-column cell.

lclayout's own router was not tried on this placement. Its routing comes from the exact model instead, kept in ``tools/`` as the generator of ``cells/dor8_1/routing.json``. Each input's pin must sit on a poly contact of its own, with no Metal2 or Via1 of another net within 0.30 um across and 0.42 um up or down of it. The first chain, of 2026-12-20, ran on several CP-SAT workers with limits in seconds:

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Result
   * - routing problem
     - ``tools/route_graph.py`` on the placement with the committed technology file, which now holds Metal2 0.43 um from the row edges
     - 2,179 nodes, 10,760 edges
   * - most clear pins
     - ``tools/route_exact.py --soft --pin-dx 300 --pin-dy 420 --pad-pins``, 2 workers, 300 s
     - optimal, 9 of 9 (126 s); its drawing kept pin access but the block stalled at 31 violations after six iterations
   * - every window, least wire cost
     - the same without ``--soft``, from that solution, 1 worker, 400 s
     - feasible; the block ended with 2 Metal2 spacing violations after 20 iterations (831 s), where the router's CLK wire met DYN's Metal2 0.3 um above the CLK pad
   * - a wider window above CLK
     - the same with ``--pin-window CLK=600,630``, from that solution, 2 workers, 420 s
     - feasible, committed
   * - record
     - ``tools/route_record.py`` replays it through lclayout and writes ``cells/dor8_1/routing.json``
     - lclayout's LVS passes

Runs on several workers with a limit in seconds do not repeat, so running that chain again cannot give the committed routing back. The chain was run again on 2026-12-21 on one worker with seed 0 and a limit in CP-SAT's deterministic time (``--work``), each step from the solution of the step before (``--hint``). Such runs repeat exactly, but the routing of this chain failed the checks below, so the committed routing is still the one of the first chain. DECK is lclayout's deck from ``python -m fendo.render dor8_1 --lclayout DECK``, and the wall times are of whole runs on one core.

.. list-table:: Routing chain of 2026-12-21 (one worker, seed 0), not committed
   :header-rows: 1

   * - Step
     - Command
     - Result
     - Wall time
   * - routing problem
     - ``tools/route_graph.py GRAPH.pkl --cell dor8_1 --netlist DECK --tech fendo/tech/sg13g2.py --output-dir DIR --placement-file cells/dor8_1/placement.json``
     - 2,179 nodes, 10,760 edges
     - 3 s
   * - most clear pins
     - ``tools/route_exact.py GRAPH.pkl --soft --pin-dx 300 --pin-dy 420 --pad-pins --work 600 --out SOFT.pkl``
     - optimal, 9 of 9, after 19.9 of work
     - 137 s
   * - every window, least wire cost
     - ``tools/route_exact.py GRAPH.pkl --pin-dx 300 --pin-dy 420 --pad-pins --work 30 --hint SOFT.pkl --out LEAST.pkl``
     - feasible at the limit, wire cost 1,595,315
     - 600 s
   * - a wider window above CLK
     - the same with ``--pin-window CLK=600,630 --hint LEAST.pkl --out CLK.pkl``
     - feasible at the limit, wire cost 4,605,835
     - 420 s
   * - record
     - ``SOLUTION=CLK.pkl GRAPH=GRAPH.pkl RECORD=cells/dor8_1/routing.json tools/route_record.py`` with the arguments of ``tools/route_graph.py``
     - lclayout's LVS passes
     - 17 s

A limit of 100 on the second step had not ended after 34 minutes and was stopped. The drawing of this chain passed lclayout's LVS, and ``signoff run`` passed it in lvs, lef and pex, but drc found Metal2 narrower than M2.a, closer than M2.b and off the 5 nm grid, and two Via1 closer than V1.b, between x 0.9 um and 1.4 um and y 1.4 um and 1.9 um, and abutment also found Metal1 closer than M1.b across the right edge. Its Metal2 reached from y 0.53 um to 3.38 um, with a Via1 of VDD at y 3.23 um, and it holds three diffusion contacts of the edge weight 1.5e6, which the committed routing does without. ``fendo.probe`` found an access point for every one of the 1,120 pin placements in one pass (602 s on 2 threads), but in the route trial the Fendo block had 70, 55, 43, 41 and 41 violations in its first five iterations, against zero at iteration 1 for the kit-only control, and the run was stopped.

The committed routing is replayed by every build, and its raw-layout digest is held by ``[[rebuilt]]``. Its Metal2 lies between y 0.68 um and 3.10 um in the finished cell. With a window of 600 by 420 around CLK the first chain also routed the block (48, 14, 16 and 0 violations).

On 2026-12-20 the committed drawing passed ``signoff run`` in drc, abutment, lvs, pex, lef, original and rebuilt. ``make probe`` found every one of the 1,120 pin placements (10 signal pins in 112 cases) with an access point in one pass of 178 s on 2 threads. The route trial reached zero violations at iteration 3 (42, 7, 1 and 0 violations, 50 s), against iteration 1 for the kit-only control, within the limit of control + 5, in 114 s on 2 threads.

Before, the ten-column cell had A2, A4 and A5 without access in all 112 cases, Z and CLK with access in all of them, and the Fendo block of the route trial stopped in pin access on A2.

CI budget
---------

A run of ``.ci/run`` in a fresh clone of commit ``1fc117d`` on 2026-12-20, with an empty HOME and held to two cores of the machine (``taskset -c 0,1``), took 1724 s and passed. The Python environments took 78 s and 37 s, the replayed draw of ``dor8_1`` and ``dpe8_1`` with benches and extraction 36 s, the characterisation of ``dor8_1`` at tt and ss on two workers 436 s, ``signoff run`` 459 s (442 s of it the logic check, most of that the 1,536 vectors of ``dpe8_1``), the pin-access probe 370 s (all 112 cases of ``dor8_1`` and 4 of ``dpe8_1``), the route trial 120 s and pytest 188 s (385 tests passed, one listed miss).

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores
     - Basis
   * - install both Python environments
     - 2 min
     - 115 s measured
   * - draw and finish ten cells
     - 3 min
     - 36 s measured for ``dor8_1`` and ``dpe8_1`` with replayed routings
   * - pin-access probe, first pass of each cell
     - 10 min
     - 60.5 s measured for all of ``dor8_1`` and 27 s for two placements of ``dpe8_1`` on one thread (2026-12-21, Room at the outputs)
   * - route trial, every cell
     - 25 min
     - 120 s measured for ``dor8_1`` on 2026-12-20, and 166 s for ``dpe8_1`` on 2026-12-21 (Route trial)
   * - characterise ten cells at two corners
     - 73 min
     - 436 s measured for ``dor8_1`` on two workers
   * - ``signoff run``, faults included
     - 20 min
     - 459 s measured for ``dor8_1`` and ``dpe8_1`` with four faults
   * - place and route both blocks
     - 6 min
     - 89 s for the kit block and 222 s for the Fendo block on two threads (Block document, Runs), with both routed in ``make test``
   * - pytest
     - 4 min
     - 188 s measured
   * - total
     - 143 min
     -

The budget does not close. Characterisation is now the largest line: ``fendo.characterise`` runs each table point of each of the eight inputs as its own transient with a settling time before every edge, and ten cells at its present rate would take about an hour and a half. The probe's pin-access passes are the second largest line. Running the inputs of one table point as parallel instances in one transient, and sharing the settling time between points, are the next cuts. The probe's line assumes that every cell's pins are as reachable as those of ``dor8_1`` now are.
