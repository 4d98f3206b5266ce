Sizing loop
===========

``python -m fendo.loop CELL`` (``make loop``, ``dor8_1`` by default) looks for the sizing of a cell with the fewest sites that meets the cell's rows of ``signoff/fendo.limits.toml`` at tt and ss after extraction. Another limits file can be given with ``--spec``. The grid and the loop's settings are in ``cells/CELL/loop.toml``.

Steps
-----

Every grid point is rendered, and its finger pattern is read from the row's widest devices (0.66 um nMOS, 0.94 um pMOS). Each pattern has a placement from lclayout's own placer in ``cells/CELL/placements/PATTERN.json``. A missing one is placed by ``fendo.place`` and kept, and the point's sites follow from the placement's columns (lclayout's cell is one gate pitch wider than its columns, rounded up to whole sites).

The pre-layout screen simulates the delay and clock-power benches on the schematic with every device at ``as=ad=1e-49 ps=pd=0``, at tt and ss. A point is dropped only when it misses one of those rows. The margin is not screened.

The remaining points are visited one site class at a time, from the fewest sites up. Within a class, CP-SAT picks a batch of one point a worker, in rising order of pre-layout clock power and then of screen delay margin. Each point is drawn by lclayout (its own router, at most ``route_iterations`` iterations), finished, abstracted and extracted with ``signoff extract`` in the worker's own folder ``build/runs/CELL/wN``. It is then simulated with the loop's decks of the three benches at both corners, one ngspice thread a run. A point whose figures meet the rows is probed for pin access (one pass, as in ``make test``), and a point that meets the rows and passes the probe passes. A point that lclayout cannot route is a layout failure. The loop stops in the first class in which a point passes, once ``class_passes`` points of it have passed or the class is used up.

``fendo/select.py`` chooses among the passing points: the fewest sites, then the lower clock power (the greater of the two corners), then the lower slow-corner delay, then grid order. Only post-layout figures decide. The loop writes ``cells/CELL/loop.csv`` (every point, its stage, sites, figures and verdict), ``loop.png`` (sites against the slow corner's CLK-to-Z delay), and for a chosen point ``sizing.toml``, ``placement.json`` and ``routing.json``. With no passing point it writes the record, names the closest point and the row it missed, writes no sizing and exits with status 1.

First run on dor8_1
-------------------

The grid holds 16 points: pull-down 0.5 or 0.66 um, footer 0.66 or 1.32 um, output nMOS 0.3 or 0.45 um and output pMOS 0.9 or 1.8 um, with the precharge at 0.5 um and the keeper at 0.22 um by 0.13 um. The four finger patterns came to 10 columns (14 sites) with one footer finger and 11 columns (15 sites) with two. Placing them took 132 s to 318 s each on a loaded machine.

No point passed the screen, so none was drawn. The loop's placements come from lclayout's placer, which knows nothing of pin access, and their ten-column patterns have the input band of the ten-column cell that failed the probe. The committed placement of ``dor8_1`` is the eleven-column one of the layout study, with its own routing, so a point that passes will also need a placement and routing of that kind before it counts. The closest was point 13 (pull-down 0.66 um, footer 1.32 um, output nMOS 0.3 um, output pMOS 1.8 um, 15 sites), whose CLK-to-Z delay at ss was 224 ps on the screen, 12% over the 200 ps row, and the screen is a lower bound on any layout of the same point. The record is ``cells/dor8_1/loop.csv``, and ``dor8_1`` keeps its first sizing.

The drawing stages were tried once on the first sizing alone, with both delay rows relaxed to 500 ps (``tests/cases/loop_relaxed.limits.toml`` and ``tests/cases/loop_one_point.toml``). The point was drawn, extracted and simulated, met every row and failed the probe, and the loop ended with no passing point after 650 s, most of it the probe. That run is not part of CI.
