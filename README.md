# Fendo

Fendo is a library of domino and clocked standard cells for IHP SG13G2. Each cell is rendered from a transistor-level template and a sizing point, laid out by LibreCell's lclayout with Fendo's own SG13G2 technology file, finished with klayout.db (rails, ties, wells, implants, pins and outline at the kit's row edges), abstracted to LEF and judged by `signoff`. The cells sit in the kit's 3.78 um `CoreSite` rows and abut `sg13g2_stdcell` cells.

The cells drawn so far are `dor8_1`, the footed 8-input domino OR (`Z = CLK & (A0 | ... | A7)`), and `dpe8_1`, the 8-bit domino priority encoder (`EPi = CLK & LA & Pi & !P(i-1) & ... & !P0`). `dpe8_1` is drawn by lclayout as three kinds of one-bit slice, which `fendo.join` places side by side, joining the chain and the clock on Metal1, so the cell has nothing above Metal2 (doc/layout.rst, dpe8_1 in slices).

## Commands

| Command | What it does |
|---|---|
| `make loop` | the sizing loop on its default cell, `dor8_1` (`make loop CELL=...` for another): the least-area sizing that meets the cell's specification rows at tt and ss after extraction, written to `cells/CELL/` with its record `loop.csv`; with no passing point it writes the record, names the closest point and exits with an error, which is what it does for `dor8_1` today (doc/loop.rst) |
| `make test` | sets up `.venv`, rebuilds every cell from source, places and routes the pe64 block, runs `signoff run signoff/fendo.toml`, the pin-access probe and the small-block route trial, runs the tests and prints `signoff/pending` |

Each build replays the routing committed in `cells/CELL/routing.json` (for a sliced cell, `cells/CELL/slices/PART.routing.json`), because lclayout's own router can route the same cell differently from another installation. `make route CELL=...` routes a cell again with lclayout's router and records the result there. The routing of `dor8_1` comes from the project's own router in `tools/` (doc/layout.rst, own routing in eleven columns).

`make probe` places every cell in eight rows, at every Metal2 track phase and in both flips, and runs OpenROAD's pin access on it. `make test` probes `dpe8_1` in 4 of its 112 placements only (rows 2 and 5 at x phase 0), because all 112 take about half an hour on one thread (about 16 s to 20 s a placement); the gap stands in `signoff/pending` as `probe-cases:dpe8_1`. `make route-trial` routes, for every cell in `[library] cells` of `signoff/fendo.toml`, a small block of kit cells with a few instances of the cell (five `dor8_1`, three `dpe8_1`) beside the same block with kit gates of the same function in their place (`python -m fendo.route_trial --cell CELL` for one cell). A check that fails in `make test` is reported as open only while `signoff/pending` holds its row.

`make block` places and routes the 64-bit priority encoder block twice with OpenROAD, from the RTL `block/pe64.v` mapped by Yosys on kit cells alone and from the Fendo netlist `block/pe64_fendo.v`, which must reach zero violations no more than five detailed-route iterations after the kit block. `make test` runs it before `signoff run`, whose routed check takes the Fendo block's database and merged GDS. `make block-report` prints both blocks' areas and transistor counts beside the paper's (doc/block.rst).

Both commands do their own set-up on a fresh machine. `bash .ci/run` is what CI runs; it checks the machine's tools, installs the Python environment and calls `make test`.

## Sign-off

`signoff` is a tool that the project needs. It judges the built views (DRC and LVS in the kit's decks, abutment, extraction, LEF, originality and, as they come, Liberty, arcs and the specification rows) and ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and such a library is not released.

## Dependencies

| Package | Use | Where |
|---|---|---|
| lclayout 0.0.18 | transistor placement and routing | `.venv` (Python 3.11) |
| klayout 0.29.12 | layout finishing and LEF | `.venv` |
| numpy, scipy, ortools, jinja2, liberty-parser, pytest | templates, tests, later parts | `.venv` |
| signoff, KLayout 0.30.8, Magic, Netgen, ngspice 45 | sign-off | the machine's own |
| OpenROAD 26Q2 and the ORFS IHP platform (`$FLOW_HOME`, default `/opt/orfs/flow`) | pin-access probe, route trial, block flow | the machine's own |
| Icarus Verilog 13, Yosys | logic models, block testbench, kit block synthesis | the machine's own |
| IHP SG13G2 0.3.0 | the kit, under `$PDK_ROOT` (default `/opt/pdk`) | the machine's own |

The Python module `klayout` is pinned to 0.29.12 because lclayout 0.0.18 fails in its post-processing under 0.30 (`fill_all_notches` cannot convert a `PolygonWithProperties`). `signoff` keeps the machine's own KLayout 0.30.8, which is a separate program.

## Layout

| Path | Contents |
|---|---|
| `fendo/tech/kit.py` | the kit's row measured from `sg13g2_stdcell.lef` and `.gds`, and its rule values |
| `fendo/tech/sg13g2.py` | lclayout's technology file, built from those measurements and rules |
| `fendo/templates/` | cell templates; each renders the schematic and lclayout's deck |
| `fendo/render.py`, `draw.py`, `digest.py`, `finish.py`, `lef.py` | the build of one cell |
| `fendo/dpe.py`, `fendo/join.py` | the dpe template's schematic and slice decks, and the join of the drawn slices into one cell |
| `tools/dpe_place.py`, `tools/route_slice.py`, `tools/dpe_vectors.py` | the generators of the slice placements in `cells/dpe8_1/slices`, of their routings (with `tools/route_graph.py` and `route_record.py`) and of the logic check's vectors in `signoff/dpe_vectors.toml` |
| `fendo/probe.py`, `fendo/route_trial.py` | pin access of a cell in every row and phase, and the small block that routes it |
| `block/` | the pe64 block: RTL, the generator of the Fendo netlist, the testbench, the OpenROAD flow, the GDS merge, the Yosys script of the kit block and the report |
| `tools/route_graph.py`, `route_model.py`, `route_exact.py`, `route_record.py` | the project's own router on lclayout's routing graph (a CP-SAT model on one worker with a fixed seed and a work limit, which keeps other nets' Metal2 off the input pins and the rails), the generator of the committed `cells/dor8_1/routing.json` |
| `fendo/ngspice.py` | every ngspice run outside sign-off, and the check of its log (exit status, error lines, failed measures, and the last time point of each transient against its stop time) |
| `benches/` | sign-off decks of each cell, rendered by `fendo/bench.py` from `benches/templates` and `benches/conditions.toml`; the loop's own decks come from the same templates |
| `cells/CELL/` | sizing, placement, schematic, Verilog model and LEF of a cell |
| `signoff/` | sign-off configuration, specification and the pending list |
| `doc/` | the layout study, the sizing loop, the datasheets and the design review |
| `build/` | everything built; never committed |
