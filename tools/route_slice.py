"""Routes one dpe slice exactly on lclayout's routing graph with CP-SAT.

    python tools/route_slice.py GRAPH.pkl --out SOLUTION.pkl --pin CL=300,840 --pin CR=4500,840 \
        --touch CLK=2310 --inputs P --window 300,420 --first --work 900

GRAPH.pkl comes from tools/route_graph.py and SOLUTION.pkl goes to tools/route_record.py. The
model is lclayout's own: the same nodes, reserved nodes and spacing conflicts, every net a tree
that joins its terminals, and an I/O net reaching one Metal1 node without passing through it. On
top of that a net given with --pin has its pin exactly there, a touch net reaches a Metal2 node of
its row (where fendo.join lands a Via2), the inputs' pins sit on their own poly contacts with no
Metal2 or Via1 of another net in a window around them, poly and diffusion contacts keep clear of
the tie strips, and two cuts of one net keep the cut spacing. The shared part of the model is in
tools/route_model.py.
"""
import argparse
from collections import defaultdict

import route_model
from route_model import physical

parser = argparse.ArgumentParser()
parser.add_argument("graph")
parser.add_argument("--out", required=True)
parser.add_argument("--inputs", default="P,LA", help="nets whose pin is a poly contact of their own, kept off Metal2")
parser.add_argument("--strap", action="append", default=[],
                    help="NET=Y[/Y...][:LAYER]: the net holds the whole row at Y, or at one of the Ys, on LAYER "
                         "(metal1 or metal2, default metal2)")
parser.add_argument("--touch", action="append", default=[],
                    help="NET=Y: the net holds at least one Metal2 node of row Y, where a Via2 can land")
parser.add_argument("--ends", action="append", default=[],
                    help="NET=Y[:left|right][:LAYER]: the net holds the outermost nodes of row Y on LAYER (default metal2), "
                         "joined inside the slice")
parser.add_argument("--pin", action="append", default=[], help="NET=X,Y: the net's pin is the Metal1 node at X,Y")
parser.add_argument("--window", default="300,420", help="half width and half height of an input pin's clear window")
parser.add_argument("--metal2-pins", default="", help="nets that also reach a Metal2 node of their own, for a Via2 from above")
parser.add_argument("--spine", default="2310,420", help="row of the Metal3 spine and the clearance of a Metal2 pin from it")
parser.add_argument("--pin-window", action="append", default=[], help="NET=DX,DY: the window of one pin")
parser.add_argument("--window-nets", default=None, help="nets whose pin keeps the window clear, default the inputs")
parser.add_argument("--clear", action="append", default=[],
                    help="NET=DX,DY: no Metal2 or Via1 of another net within DX across and DY up or down of any Metal1 of the net")
parser.add_argument("--poly-low", type=int, default=300, help="lowest poly node")
parser.add_argument("--poly-high", type=int, default=3480, help="highest poly node")
parser.add_argument("--pdiff-high", type=int, default=3150, help="highest pMOS diffusion contact")
parser.add_argument("--ndiff-low", type=int, default=630, help="lowest nMOS diffusion contact")
parser.add_argument("--grid-y", type=int, default=210, help="rows that Metal2 and Via1 keep to")
parser.add_argument("--no-cut-spacing", action="store_true", help="let two cuts of one net come as close as lclayout does")
parser.add_argument("--work", type=float, required=True, help="limit in CP-SAT's deterministic time, about seconds of one core")
parser.add_argument("--seed", type=int, default=0)
parser.add_argument("--first", action="store_true", help="stop at the first routing found")
args = parser.parse_args()

graph, signals, reserved, conflict = route_model.load(args.graph)
all_reserved = set().union(*reserved.values())
inputs = set(args.inputs.split(",")) & set(signals)
io_nets = {net for net, terminals in signals.items() if any(t[0] == "virtual_pin" for t in terminals)}
ROW_LAYERS = ("metal1", "metal2")


def row_rule(place):
    """Y[/Y...][:left,right][:LAYER] as (ys, sides, layer)."""
    ys, *rest = place.split(":")
    layer = rest.pop() if rest and rest[-1] in ROW_LAYERS else "metal2"
    sides = rest[0].split(",") if rest and rest[0] else ["left", "right"]
    return [int(y) for y in ys.split("/")], sides, layer


straps = {}
for item in args.strap:
    net, place = item.split("=")
    y, _, layer = row_rule(place)
    straps[net] = (y, layer)
ends = {}
for item in args.ends:
    net, place = item.split("=")
    ends[net] = row_rule(place)
touch = {}
for item in args.touch:
    net, y = item.split("=")
    touch[net] = int(y)
pins = {}
for item in args.pin:
    net, place = item.split("=")
    pins[net] = tuple(int(value) for value in place.split(","))
window_dx, window_dy = (int(value) for value in args.window.split(","))
windows = {}
for item in args.pin_window:
    net, sizes = item.split("=")
    windows[net] = tuple(int(value) for value in sizes.split(","))

columns = {layer: sorted({n[1][0] for n in graph if physical(n) and n[0] == layer}) for layer in ROW_LAYERS}

routing = route_model.Routing(graph)
for net in sorted(signals):
    terminals = signals[net]
    real = [t for t in terminals if t[0] == "virtual"]
    forbidden = all_reserved - set(reserved.get(net, ()))

    def allowed(n):
        if not physical(n):
            return n in real
        if n in forbidden:
            return False
        if net in ("VDD", "VSS") and n[0] in ("poly", "poly_contact"):
            return False
        # poly beyond the gate ends would cross the tie strips that finish draws under the rails,
        # and a diffusion contact beyond the device would stretch its diffusion up to them
        if n[0] in ("poly", "poly_contact") and not args.poly_low <= n[1][1] <= args.poly_high:
            return False
        # Metal2 and Via1 off the grid rows come out as notched, off-grid shapes
        if n[0] in ("metal2", "via1") and n[1][1] % args.grid_y:
            return False
        if n[0] == "pdiff_contact" and n[1][1] > args.pdiff_high:
            return False
        if n[0] == "ndiff_contact" and n[1][1] < args.ndiff_low:
            return False
        if net in inputs and n[0] in ("metal2", "via1"):
            return False
        return True

    nodes = [n for n in graph if allowed(n)]
    node_set = set(nodes)
    sub = graph.subgraph(nodes)
    sink = ("sink", net)
    terms = list(real)
    edges = [(a, b, d["weight"]) for a, b, d in sub.edges(data=True)]
    if net in io_nets:
        for n in nodes:
            if not physical(n) or n[0] != "metal1":
                continue
            if net in pins and n[1] != pins[net]:
                continue
            if net in inputs and ("poly_contact", n[1]) not in node_set:
                continue
            edges.append((n, sink, 0))
        terms.append(sink)
        nodes.append(sink)
    choices = []
    if net in straps:
        ys, layer = straps[net]
        rows = [[(layer, (x, y)) for x in columns[layer]] for y in ys]
        missing = [n for row in rows for n in row if n not in node_set]
        if missing:
            raise SystemExit(f"{net}: strap nodes not available: {missing[:3]}")
        choices.append(rows)
    if net in args.metal2_pins.split(","):
        spine_y, spine_clear = (int(value) for value in args.spine.split(","))
        landing = ("landing", net)
        for n in nodes:
            if physical(n) and n[0] == "metal2" and abs(n[1][1] - spine_y) >= spine_clear:
                edges.append((n, landing, 0))
        terms.append(landing)
        nodes.append(landing)
    if net in touch:
        landing = ("landing", net)
        for n in nodes:
            if physical(n) and n[0] == "metal2" and n[1][1] == touch[net]:
                edges.append((n, landing, 0))
        terms.append(landing)
        nodes.append(landing)
    if net in ends:
        ys, sides, layer = ends[net]
        rows = []
        for y in ys:
            picks = {"left": (layer, (columns[layer][0], y)), "right": (layer, (columns[layer][-1], y))}
            for side in sides:
                if picks[side] not in node_set:
                    raise SystemExit(f"{net}: end node {picks[side]} not available")
            rows.append([picks[side] for side in sides])
        choices.append(rows)
    for groups in choices:
        if len(groups) == 1:
            terms.extend(groups[0])
    routing.add_tree(net, nodes, terms, edges, [groups for groups in choices if len(groups) > 1])

routing.connect()
routing.separate(conflict)
model = routing.model
nets_at = routing.nets_at

# cuts keep their spacing within a net too, where lclayout's conflicts only part two nets; the
# three kinds of contact are all drawn on Cont
if not args.no_cut_spacing:
    rules_nm = {"cont": (160 + 180), "via1": (190 + 220)}
    groups = {"cont": ("ndiff_contact", "pdiff_contact", "poly_contact"), "via1": ("via1",)}
    for group, layers in groups.items():
        reach = rules_nm[group]
        cuts = sorted(n for n in nets_at if n[0] in layers)
        for index, n in enumerate(cuts):
            for m in cuts[index + 1:]:
                if n[1] != m[1] and abs(n[1][0] - m[1][0]) < reach and abs(n[1][1] - m[1][1]) < reach:
                    model.AddAtMostOne([x for _, x in nets_at[n]] + [y for _, y in nets_at[m]])

# an input's pin is a poly contact of its own
routing.pads_on_contacts(sorted(inputs))

# clear window of Metal2 and Via1 around each input pin
windowed = set(args.window_nets.split(",")) if args.window_nets else inputs
for net in sorted(windowed & io_nets):
    dx, dy = windows.get(net, (window_dx, window_dy))
    for e, pin in routing.pins(net):
        for m, others in routing.near(net, pin[1], dx, dy, dy):
            model.Add(e + sum(others) <= 1)

# an output's whole Metal1 kept clear, so the router finds its access points along all of it
for item in args.clear:
    net, sizes = item.split("=")
    dx, dy = (int(value) for value in sizes.split(","))
    for n, users in nets_at.items():
        mine = [x for other, x in users if other == net]
        if n[0] != "metal1" or not mine:
            continue
        for m, others in routing.near(net, n[1], dx, dy, dy):
            model.Add(mine[0] + sum(others) <= 1)

model.Minimize(sum(w * e for e, w in routing.costs))
solver, solution = routing.solve(args.work, args.seed, args.first)
if solution is None:
    raise SystemExit(1)
for net, edges in sorted(solution.items()):
    pin = [a if b[0] == "sink" else b for a, b in edges if "sink" in (a[0], b[0])]
    layers = defaultdict(int)
    for a, b in edges:
        if physical(a) and physical(b) and a[0] == b[0]:
            layers[a[0]] += 1
    landing = sorted((a if b[0] == "landing" else b)[1] for a, b in edges if "landing" in (a[0], b[0]))
    print(net, dict(layers), "pin", pin[0][1] if pin else None, "landing" if landing else "", landing[:1] if landing else "")
route_model.save(solution, args.out)
