import json
import sys

import networkx as nx


# lclayout numbers the virtual terminal and pin nodes in set order, so they are recorded by the
# physical node that they join instead
VIRTUAL = ("virtual", "virtual_pin")


def encode(node):
    if isinstance(node, tuple):
        return {"t": [encode(item) for item in node]}
    return node


def decode(value):
    if isinstance(value, dict):
        return tuple(decode(item) for item in value["t"])
    return value


def encode_edge(a, b, graph=None):
    if a[0] in VIRTUAL and b[0] in VIRTUAL:
        raise RuntimeError(f"an edge between two virtual nodes cannot be recorded: {a} - {b}")
    if b[0] in VIRTUAL:
        a, b = b, a
    if a[0] in VIRTUAL:
        key = {"kind": a[0], "net": a[1]}
        # two gates of one net in one column share their poly nodes, so such a terminal is also
        # known by all the nodes that it joins
        if graph is not None and len(candidates(graph, key, b)) > 1:
            key["joins"] = sorted((encode(node) for node in graph[a]), key=json.dumps)
        return [key, encode(b)]
    return [encode(a), encode(b)]


def candidates(graph, key, b):
    if b not in graph:
        return []
    found = [node for node in graph[b] if node[0] == key["kind"] and node[1] == key["net"]]
    if "joins" in key:
        joins = sorted((json.dumps(item) for item in key["joins"]))
        found = [node for node in found if sorted(json.dumps(encode(other)) for other in graph[node]) == joins]
    return found


def decode_edge(graph, first, second):
    b = decode(second)
    if isinstance(first, dict) and "kind" in first:
        found = candidates(graph, first, b)
        if len(found) != 1:
            raise RuntimeError(f"{len(found)} {first['kind']} nodes of {first['net']} join {b}, not one")
        return found[0], b
    return decode(first), b


def recorder(route, calls):
    def record(self, graph, signals, *args, **kwargs):
        trees = route(self, graph, signals, *args, **kwargs)
        calls.append({net: [encode_edge(a, b, graph) for a, b in tree.edges()] for net, tree in trees.items()})
        return trees
    return record


def replayer(calls):
    def replay(self, graph, signals, *args, **kwargs):
        if not calls:
            raise RuntimeError("the recorded routing has fewer routing steps than this draw")
        recorded = calls.pop(0)
        if set(recorded) != set(signals):
            raise RuntimeError(f"the recorded routing is of nets {sorted(recorded)}, not {sorted(signals)}")
        trees = {}
        for net, edges in recorded.items():
            tree = nx.Graph()
            # a net of one terminal, such as the node between two stacked devices, has no edges
            if not edges and len(signals[net]) == 1:
                tree.add_nodes_from(signals[net])
            for first, second in edges:
                a, b = decode_edge(graph, first, second)
                if not graph.has_edge(a, b):
                    raise RuntimeError(f"the recorded edge {a} - {b} of {net} is not in this routing graph")
                tree.add_edge(a, b, **graph[a][b])
            missing = [terminal for terminal in signals[net] if terminal not in tree]
            if missing:
                raise RuntimeError(f"the recorded tree of {net} misses {missing}")
            trees[net] = tree
        return trees
    return replay


# heavy enough that a net never runs through its own pin from one terminal to another
PIN_WEIGHT = 10**7


def ruled(route, rules):
    """lclayout's router under the slice rules: every I/O net reaches its pin once, a net given
    in pins has its pin on exactly that Metal1 node, and an ends net reaches the outermost node of
    its row on the sides given."""
    unknown = set(rules) - {"pins", "ends"}
    if unknown:
        raise RuntimeError(f"unknown routing rules {sorted(unknown)}")
    pins = {net: tuple(place) for net, place in rules.get("pins", {}).items()}
    ends = rules.get("ends", {})

    def route_ruled(self, graph, signals, reserved_nodes=None, node_conflict=None, *args, **kwargs):
        if len(signals) <= 2:
            return route(self, graph, signals, reserved_nodes, node_conflict, *args, **kwargs)
        graph = graph.copy()
        signals = {net: list(terminals) for net, terminals in signals.items()}
        reserved_nodes = {net: set(nodes) for net, nodes in (reserved_nodes or {}).items()}

        for node in [node for node in graph if node[0] == "virtual_pin"]:
            for other in graph[node]:
                graph[node][other]["weight"] = PIN_WEIGHT
            if node[1] in pins:
                place = ("metal1", pins[node[1]])
                if not graph.has_edge(node, place):
                    raise RuntimeError(f"no pin of {node[1]} can sit at {place[1]}")
                graph.remove_edges_from([(node, other) for other in list(graph[node]) if other != place])

        added = []
        for net, end in ends.items():
            row = [node for node in graph if node[0] == end["layer"] and node[1][1] == end["y"]]
            if not row:
                raise RuntimeError(f"no {end['layer']} row at y {end['y']} for {net} to end on")
            picks = {"left": min(row, key=lambda node: node[1][0]), "right": max(row, key=lambda node: node[1][0])}
            for side in end["sides"]:
                terminal = ("virtual", net, "end", side)
                graph.add_edge(terminal, picks[side], weight=PIN_WEIGHT)
                signals[net].append(terminal)
                added.append((net, terminal))

        trees = route(self, graph, signals, reserved_nodes, node_conflict, *args, **kwargs)
        for net, terminal in added:
            trees[net] = nx.Graph(trees[net])
            trees[net].remove_node(terminal)
        return trees
    return route_ruled


def main():
    mode, path, *arguments = sys.argv[1:]
    from lclayout import standalone
    from lclayout.graphrouter import hv_router

    rules = {}
    if "--rules" in arguments:
        at = arguments.index("--rules")
        with open(arguments[at + 1]) as stream:
            rules = json.load(stream)
        del arguments[at:at + 2]

    calls = []
    if mode == "--replay":
        with open(path) as stream:
            calls.extend(json.load(stream)["calls"])
        hv_router.HVGraphRouter.route = replayer(calls)
    elif mode == "--record":
        route = ruled(hv_router.HVGraphRouter.route, rules) if rules else hv_router.HVGraphRouter.route
        hv_router.HVGraphRouter.route = recorder(route, calls)
    elif mode != "--route":
        raise SystemExit(f"unknown mode {mode}")
    sys.argv = ["lclayout", *arguments]
    status = 0
    try:
        standalone.main()
    except SystemExit as stop:
        status = stop.code or 0
    if mode == "--record" and status == 0:
        with open(path, "w") as stream:
            json.dump({"generated": "recorded by fendo.draw from lclayout's own router; do not edit",
                       "calls": calls}, stream, separators=(",", ":"))
            stream.write("\n")
    if mode == "--replay" and calls:
        raise SystemExit("the recorded routing has more routing steps than this draw")
    return status


if __name__ == "__main__":
    sys.exit(main())
