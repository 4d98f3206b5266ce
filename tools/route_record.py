# Replays a routing of tools/route_exact.py or tools/route_slice.py through lclayout and records it as
# cells/CELL/routing.json, which every build then replays.
#   SOLUTION=clk.pkl GRAPH=graph.pkl RECORD=cells/dor8_1/routing.json python tools/route_record.py --cell dor8_1 \
#       --netlist DECK --tech fendo/tech/sg13g2.py --output-dir DIR --placement-file cells/dor8_1/placement.json
import json
import os
import pickle
import sys

import networkx as nx
from lclayout import standalone
from lclayout.graphrouter import hv_router

from fendo import lclayout_run

original = hv_router.HVGraphRouter.route
solution = pickle.load(open(os.environ["SOLUTION"], "rb"))
# ROWS=CLK=2310:metal1 keeps the ends of a strap at the slice edges, where fendo.join meets them
rows = {}
for item in filter(None, os.environ.get("ROWS", "").split(";")):
    net, place = item.split("=")
    y, layer = place.split(":")
    rows[net] = (int(y), layer)
# the graph that the solution was found on, to tell apart two terminals of one net that join the
# same node (two gates in one column)
dumped = pickle.load(open(os.environ["GRAPH"], "rb"))["graph"] if "GRAPH" in os.environ else None


def same_terminal(graph, v, p, net):
    found = [n for n in graph[p] if n[0] == "virtual" and n[1] == net]
    if len(found) > 1 and dumped is not None:
        joins = set(dumped[v])
        found = [n for n in found if set(graph[n]) == joins]
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} terminals of {net} join {p}; give GRAPH")
    return found[0]


def route(self, graph, signals, reserved_nodes=None, node_conflict=None, equivalent_nodes=None, is_virtual_node_fn=None):
    if len(signals) <= 2:
        return original(self, graph, signals, reserved_nodes, node_conflict, equivalent_nodes, is_virtual_node_fn)
    # nets in name order, because lclayout lists them in the order of its string hashing
    trees = {}
    for net, terminals in sorted(signals.items()):
        pins = [t for t in terminals if t[0] == "virtual_pin"]
        tree = nx.Graph()
        virtual = {}
        edges = solution.get(net, [])
        if not edges and len(terminals) == 1:
            tree.add_nodes_from(terminals)
        for a, b in edges:
            for v, p in ((a, b), (b, a)):
                if v[0] == "virtual" and p[0] not in ("virtual", "sink", "landing"):
                    virtual[v] = same_terminal(graph, v, p, net)
        # a Via2 lands on the Metal2 node that reaches the landing, so that leaf stays
        kept = {(a if b[0] == "landing" else b) for a, b in edges if "landing" in (a[0], b[0])}
        if net in rows:
            y, layer = rows[net]
            xs = [n[1][0] for n in graph if n[0] == layer]
            kept |= {(layer, (min(xs), y)), (layer, (max(xs), y))}
        for a, b in edges:
            if "landing" in (a[0], b[0]):
                continue
            a, b = virtual.get(a, a), virtual.get(b, b)
            if a[0] == "sink" or b[0] == "sink":
                node = b if a[0] == "sink" else a
                if not graph.has_edge(pins[0], node):
                    metal1 = [n for e in edges for n in e if n[0] == "metal1" and graph.has_edge(pins[0], n)]
                    node = min(metal1, key=lambda n: abs(n[1][0] - node[1][0]) + abs(n[1][1] - node[1][1]))
                a, b = pins[0], node
                if tree.has_node(pins[0]):
                    continue
            assert graph.has_edge(a, b), (net, a, b)
            tree.add_edge(a, b, **graph[a][b])
        while True:
            leaves = [n for n in tree if tree.degree(n) <= 1 and n[0] not in ("virtual", "virtual_pin") and n not in kept]
            if not leaves:
                break
            tree.remove_nodes_from(leaves)
        trees[net] = tree
    return trees


calls = []
hv_router.HVGraphRouter.route = lclayout_run.recorder(route, calls)
sys.argv = ["lclayout", *sys.argv[1:]]
standalone.main()
with open(os.environ["RECORD"], "w") as stream:
    json.dump({"generated": "recorded by tools/route_record.py from a routing of tools/route_exact.py or tools/route_slice.py; do not edit",
               "calls": calls}, stream, separators=(",", ":"))
    stream.write("\n")
