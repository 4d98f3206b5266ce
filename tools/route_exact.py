import argparse
from collections import defaultdict

import route_model
from route_model import physical

parser = argparse.ArgumentParser()
parser.add_argument("dump")
parser.add_argument("--margin", type=int, default=1200)
parser.add_argument("--low-band", type=int, default=None, help="metal2 of non-input nets only at y <= this, or x <= --left")
parser.add_argument("--left", type=int, default=600)
parser.add_argument("--band-top", type=int, default=10**9, help="metal2 allowed again above this y")
parser.add_argument("--work", type=float, required=True, help="limit in CP-SAT's deterministic time, about seconds of one core")
parser.add_argument("--out", default=None)
parser.add_argument("--first", action="store_true")
parser.add_argument("--clean-poly", action="store_true", help="no short poly jogs, horizontal poly on grid rows only")
parser.add_argument("--poly-factor", type=int, default=1)
parser.add_argument("--hint", default=None)
parser.add_argument("--poly-vertical", action="store_true", help="no horizontal poly wires")
parser.add_argument("--exempt", default="", help="nets free of the band rule")
parser.add_argument("--count-band", action="store_true", help="minimise band Metal2 nodes of exempt nets")
parser.add_argument("--pin-dx", type=int, default=750, help="half width of the clear window around an input pin")
parser.add_argument("--pin-dy", type=int, default=500, help="half height of the clear window around an input pin")
parser.add_argument("--pin-nets", default="A0,A1,A2,A3,A4,A5,A6,A7,CLK")
parser.add_argument("--pin-window", action="append", default=[], help="NET=DX,DY overrides the window of one pin")
parser.add_argument("--input-metal2", action="store_true", help="let input nets use Metal2 and Via1")
parser.add_argument("--metal2-nets", default="", help="input nets that may still use Metal2 and Via1")
parser.add_argument("--near-dx", type=int, default=None, help="minimise other-net Metal2 within this distance of an input gate column")
parser.add_argument("--seed", type=int, default=0)
parser.add_argument("--soft", action="store_true", help="maximise the number of input pins with a clear window")
parser.add_argument("--hard-dx", type=int, default=None, help="with --soft, a smaller window that every pin must keep clear")
parser.add_argument("--hard-dy", type=int, default=None)
parser.add_argument("--log", action="store_true")
parser.add_argument("--pad-pins", action="store_true", help="an input's pin node must sit on a poly contact of its own")
parser.add_argument("--all-metal1", action="store_true", help="keep the window clear around every Metal1 node of an input, not only its pin node")
parser.add_argument("--m2-sink", default="", help="input nets whose pin may be a Metal2 node of their own")
args = parser.parse_args()

graph, signals, reserved, conflict = route_model.load(args.dump)
all_reserved = set().union(*reserved.values())
inputs = {net for net in signals if net.startswith("A") or net == "CLK"}
io_nets = {net for net, terms in signals.items() if any(t[0] == "virtual_pin" for t in terms)}
metal2_inputs = set(args.metal2_nets.split(",")) | set(args.m2_sink.split(","))

routing = route_model.Routing(graph)
for net in sorted(signals):
    real = [t for t in signals[net] if t[0] == "virtual"]
    points = [m[1] for t in real for m in graph[t]]
    left = min(p[0] for p in points) - args.margin
    right = max(p[0] for p in points) + args.margin
    bottom = min(p[1] for p in points) - args.margin
    top = max(p[1] for p in points) + args.margin
    if net in ("DYN", "Z"):
        bottom, top = -10**9, 10**9
    forbidden = all_reserved - set(reserved.get(net, ()))

    def allowed(n):
        if not physical(n):
            return n in real
        if n in forbidden:
            return False
        if net in ("VDD", "VSS", "FOOT") and n[0] in ("poly", "poly_contact"):
            return False
        layer, (x, y) = n
        if net in inputs and not args.input_metal2 and net not in metal2_inputs and layer in ("metal2", "via1"):
            return False
        if not (left <= x <= right and bottom <= y <= top):
            return False
        if args.low_band is not None and layer in ("metal2", "via1"):
            if net in inputs:
                return False
            if net in args.exempt.split(","):
                return True
            if args.low_band < y < args.band_top and x > args.left:
                return False
        return True

    nodes = [n for n in graph if allowed(n)]
    contacts = {n for n in nodes if n[0] == "poly_contact"}
    edges = []
    for a, b, data in graph.subgraph(nodes).edges(data=True):
        if args.poly_vertical and a[0] == b[0] == "poly" and a[1][1] == b[1][1]:
            continue
        if (args.clean_poly and a[0] == b[0] and a[0] in ("poly", "metal1", "metal2") and physical(a) and physical(b)
                and a[1][1] == b[1][1] and a[1][1] % 210):
            continue
        factor = args.poly_factor if a[0] == b[0] == "poly" else 1
        edges.append((a, b, int(data["weight"]) * factor))
    terms = list(real)
    if net in io_nets:
        sink = ("sink", net)
        for n in nodes:
            if physical(n) and (n[0] == "metal1" or (n[0] == "metal2" and net in args.m2_sink.split(","))):
                if args.pad_pins and net in inputs and ("poly_contact", n[1]) not in contacts:
                    continue
                edges.append((n, sink, 0))
        terms.append(sink)
        nodes.append(sink)
    routing.add_tree(net, nodes, terms, edges)

routing.connect()
print("conflict constraints", routing.separate(conflict), flush=True)
if args.pad_pins:
    routing.pads_on_contacts(sorted(inputs))
model = routing.model
use = routing.use

# clear window around every input pin
pin_nets = [net for net in args.pin_nets.split(",") if net in io_nets]
# window per net as (dx, below, above)
window = {net: (args.pin_dx, args.pin_dy, args.pin_dy) for net in inputs}
for item in args.pin_window:
    net, sizes = item.split("=")
    sizes = [int(size) for size in sizes.split(",")]
    window[net] = tuple(sizes) if len(sizes) == 3 else (sizes[0], sizes[1], sizes[1])
windows = 0
clear = {}
for net in pin_nets:
    clear[net] = model.NewBoolVar("") if args.soft else 1
    for e, pin in routing.pins(net):
        px, py = pin[1]
        for m, others in routing.near(net, pin[1], *window[net]):
            hard = args.hard_dx is not None and abs(m[1][0] - px) <= args.hard_dx and abs(m[1][1] - py) <= args.hard_dy
            if args.soft and not hard:
                model.Add(e + sum(others) <= 1).OnlyEnforceIf(clear[net])
            else:
                model.Add(e + sum(others) <= 1)
            windows += 1
if args.all_metal1:
    # every used Metal1 node of an input is a possible pad, so hold the window around each
    for net in pin_nets:
        for n, x in use[net].items():
            if not physical(n) or n[0] != "metal1":
                continue
            for m, others in routing.near(net, n[1], *window[net]):
                for y in others:
                    if args.soft:
                        model.AddBoolOr([x.Not(), y.Not()]).OnlyEnforceIf(clear[net])
                    else:
                        model.AddBoolOr([x.Not(), y.Not()])
                    windows += 1
print("pin window constraints", windows, flush=True)

gate_columns = sorted({m[1][0] for net in inputs for t in signals[net] if t[0] == "virtual" for m in graph[t]})
if args.soft:
    model.Maximize(sum(clear.values()))
elif args.near_dx is not None:
    near = [x for net in use if net not in inputs for n, x in use[net].items()
            if physical(n) and n[0] == "metal2" and min(abs(n[1][0] - c) for c in gate_columns) <= args.near_dx]
    model.Minimize(sum(near))
elif args.count_band:
    band = [x for net in args.exempt.split(",") for n, x in use[net].items()
            if physical(n) and n[0] == "metal2" and args.low_band < n[1][1] < args.band_top and n[1][0] > args.left]
    model.Minimize(sum(band))
else:
    model.Minimize(sum(w * e for e, w in routing.costs))
if args.hint:
    hinted = {(net, a, b) for net, edges in route_model.load_solution(args.hint).items() for a, b in edges}
    for key, e in routing.edges.items():
        model.AddHint(e, key in hinted)

print("window", window, flush=True)
solver, solution = routing.solve(args.work, args.seed, args.first, args.log)
if solution is None:
    raise SystemExit(1)
for net, edges in sorted(solution.items()):
    layers = defaultdict(int)
    for a, b in edges:
        if physical(a) and physical(b) and a[0] == b[0]:
            layers[a[0]] += 1
    print(net, dict(layers))
    for a, b in edges:
        if physical(a) and physical(b) and a[0] == b[0] == "metal2":
            print("    m2", a[1], b[1])
if args.soft:
    print("clear pins", [net for net in pin_nets if solver.Value(clear[net])])
for net in pin_nets:
    pins = [a if b[0] == "sink" else b for a, b in solution.get(net, []) if "sink" in (a[0], b[0])]
    for pin in pins:
        px, py = pin[1]
        close = sorted((abs(n[1][0] - px), abs(n[1][1] - py), other, n) for other in solution if other != net
                       for a, b in solution[other] for n in (a, b)
                       if physical(n) and n[0] in ("metal2", "via1"))
        nearest = min(close, key=lambda c: max(c[0] - args.pin_dx, c[1] - args.pin_dy)) if close else None
        print("pin", net, pin[1], "nearest other metal2/via1", nearest)
if args.out:
    route_model.save(solution, args.out)
