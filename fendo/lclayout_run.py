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


def encode_edge(a, b):
    if a[0] in VIRTUAL and b[0] in VIRTUAL:
        raise RuntimeError(f"an edge between two virtual nodes cannot be recorded: {a} - {b}")
    if b[0] in VIRTUAL:
        a, b = b, a
    if a[0] in VIRTUAL:
        return [{"kind": a[0], "net": a[1]}, encode(b)]
    return [encode(a), encode(b)]


def decode_edge(graph, first, second):
    b = decode(second)
    if isinstance(first, dict) and "kind" in first:
        found = [node for node in graph[b] if node[0] == first["kind"] and node[1] == first["net"]] if b in graph else []
        if len(found) != 1:
            raise RuntimeError(f"{len(found)} {first['kind']} nodes of {first['net']} join {b}, not one")
        return found[0], b
    return decode(first), b


def recorder(route, calls):
    def record(self, graph, signals, *args, **kwargs):
        trees = route(self, graph, signals, *args, **kwargs)
        calls.append({net: [encode_edge(a, b) for a, b in tree.edges()] for net, tree in trees.items()})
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


def main():
    mode, path, *arguments = sys.argv[1:]
    from lclayout import standalone
    from lclayout.graphrouter import hv_router

    calls = []
    if mode == "--replay":
        with open(path) as stream:
            calls.extend(json.load(stream)["calls"])
        hv_router.HVGraphRouter.route = replayer(calls)
    elif mode == "--record":
        hv_router.HVGraphRouter.route = recorder(hv_router.HVGraphRouter.route, calls)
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
