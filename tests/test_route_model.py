import json
import os
import pickle
import subprocess
import sys

import networkx as nx
import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
TOOLS = ROOT / "tools"

# both scripts on the same graph, with A0's pin window dx across and 420 up or down
SCRIPTS = {
    "slice": ("route_slice.py", lambda dx: ["--inputs", "A0", "--window", f"{dx},420"]),
    "exact": ("route_exact.py", lambda dx: ["--pin-nets", "A0", "--pad-pins", "--pin-dx", str(dx), "--pin-dy", "420"]),
}


def node(item):
    layer, x, y = item
    return (layer, (x, y))


def problem(case, reverse=False):
    """The routing problem of a case in the form of tools/route_graph.py; reverse lists every node
    and edge the other way round, as a dump with other string hashing would."""
    spec = json.loads((CASES / case).read_text())
    edges = []
    for grid in spec["grids"]:
        for i, x in enumerate(grid["x"]):
            for j, y in enumerate(grid["y"]):
                here = (grid["layer"], (x, y))
                if i + 1 < len(grid["x"]):
                    edges.append((here, (grid["layer"], (grid["x"][i + 1], y)), grid["weight"]))
                if j + 1 < len(grid["y"]):
                    edges.append((here, (grid["layer"], (x, grid["y"][j + 1])), grid["weight"]))
    edges += [(node(a), node(b), weight) for a, b, weight in spec["edges"]]
    signals = {}
    number = 0
    for net, terminals in spec["terminals"].items():
        signals[net] = []
        for joins in terminals:
            virtual = ("virtual", net, number)
            number += 1
            edges += [(virtual, node(item), 0) for item in joins]
            signals[net].append(virtual)
    for net, joins in spec["pins"].items():
        virtual = ("virtual_pin", net, number)
        number += 1
        edges += [(virtual, node(item), 0) for item in joins]
        signals[net].append(virtual)
    if reverse:
        edges = [(b, a, weight) for a, b, weight in reversed(edges)]
        signals = {net: terminals[::-1] for net, terminals in reversed(signals.items())}
    graph = nx.Graph()
    for a, b, weight in edges:
        graph.add_edge(a, b, weight=weight)
    return {"graph": graph, "signals": signals, "reserved": {}, "conflict": {}}


def write(tmp_path, data, name="graph.pkl"):
    path = tmp_path / name
    path.write_bytes(pickle.dumps(data))
    return path


def route(script, graph, out, options, hash_seed="0"):
    command = [sys.executable, str(TOOLS / SCRIPTS[script][0]), str(graph), "--out", str(out), "--work", "10"]
    environment = dict(os.environ, PYTHONHASHSEED=hash_seed)
    return subprocess.run(command + options, capture_output=True, text=True, env=environment, timeout=120)


def physical_routing(path, graph):
    """The routing with each virtual node known by the nodes it joins instead of its number."""
    def name(item):
        if item[0] == "virtual":
            return ("virtual", item[1], tuple(sorted(graph[item])))
        return item
    solution = pickle.loads(path.read_bytes())
    return {net: sorted(tuple(sorted((name(a), name(b)))) for a, b in edges) for net, edges in solution.items()}


def metal2_of(routing, net):
    return {n[1] for edge in routing[net] for n in edge if n[0] == "metal2"}


@pytest.mark.parametrize("script", SCRIPTS)
def test_window_forbids_the_only_routing(tmp_path, script):
    out = tmp_path / "routing.pkl"
    result = route(script, write(tmp_path, problem("route_window_tight.json")), out, SCRIPTS[script][1](300))
    assert result.returncode != 0
    assert "status INFEASIBLE" in result.stdout
    assert not out.exists()


@pytest.mark.parametrize("script", SCRIPTS)
def test_window_just_short_of_the_column_routes(tmp_path, script):
    data = problem("route_window_tight.json")
    out = tmp_path / "routing.pkl"
    result = route(script, write(tmp_path, data), out, SCRIPTS[script][1](299))
    assert result.returncode == 0, result.stdout + result.stderr
    assert (600, 1260) in metal2_of(physical_routing(out, data["graph"]), "N1")


@pytest.mark.parametrize("script", SCRIPTS)
def test_room_beside_the_window(tmp_path, script):
    data = problem("route_window_room.json")
    out = tmp_path / "routing.pkl"
    result = route(script, write(tmp_path, data), out, SCRIPTS[script][1](300))
    assert result.returncode == 0, result.stdout + result.stderr
    routing = physical_routing(out, data["graph"])
    assert ("sink", "A0") in {n for edge in routing["A0"] for n in edge}
    inside = [(x, y) for x, y in metal2_of(routing, "N1") if abs(x - 300) <= 300 and abs(y - 1260) <= 420]
    assert not inside
    assert {(600, 420), (600, 2100)} <= metal2_of(routing, "N1")


@pytest.mark.parametrize("script", SCRIPTS)
def test_runs_repeat(tmp_path, script):
    forward = problem("route_window_room.json")
    backward = problem("route_window_room.json", reverse=True)
    assert list(forward["graph"]) != list(backward["graph"])
    first = tmp_path / "first.pkl"
    second = tmp_path / "second.pkl"
    options = SCRIPTS[script][1](300)
    assert route(script, write(tmp_path, forward, "forward.pkl"), first, options, "1").returncode == 0
    assert route(script, write(tmp_path, backward, "backward.pkl"), second, options, "2").returncode == 0
    assert physical_routing(first, forward["graph"]) == physical_routing(second, backward["graph"])


def test_missing_graph(tmp_path):
    result = route("slice", tmp_path / "none.pkl", tmp_path / "routing.pkl", [])
    assert result.returncode != 0
    assert "cannot read the routing graph" in result.stderr


@pytest.mark.parametrize("script", SCRIPTS)
def test_garbled_graph(tmp_path, script):
    graph = tmp_path / "graph.pkl"
    graph.write_bytes(pickle.dumps(problem("route_window_room.json"))[:200])
    out = tmp_path / "routing.pkl"
    result = route(script, graph, out, [])
    assert result.returncode != 0
    assert "is not a routing graph" in result.stderr
    assert not out.exists()


def test_graph_without_conflicts(tmp_path):
    data = problem("route_window_room.json")
    del data["conflict"]
    result = route("exact", write(tmp_path, data), tmp_path / "routing.pkl", [])
    assert result.returncode != 0
    assert "it needs graph, signals, reserved, conflict" in result.stderr


def test_terminal_outside_the_graph(tmp_path):
    data = problem("route_window_room.json")
    data["signals"]["N1"].append(("virtual", "N1", 99))
    result = route("slice", write(tmp_path, data), tmp_path / "routing.pkl", [])
    assert result.returncode != 0
    assert "terminals of N1 are not in the graph" in result.stderr


def test_strap_takes_the_one_row_outside_the_window(tmp_path):
    data = problem("route_window_room.json")
    out = tmp_path / "routing.pkl"
    result = route("slice", write(tmp_path, data), out, SCRIPTS["slice"][1](300) + ["--strap", "N1=1260/2100:metal2"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert {(600, 2100), (900, 2100), (1200, 2100)} <= metal2_of(physical_routing(out, data["graph"]), "N1")


def test_strap_rows_all_inside_the_window_fail(tmp_path):
    out = tmp_path / "routing.pkl"
    result = route("slice", write(tmp_path, problem("route_window_room.json")), out,
                   SCRIPTS["slice"][1](300) + ["--strap", "N1=1050/1260"])
    assert result.returncode != 0
    assert "status INFEASIBLE" in result.stdout


@pytest.mark.parametrize("reach, routes", [(300, False), (299, True)])
def test_clear_keeps_metal2_off_every_metal1_node(tmp_path, reach, routes):
    # the only routing of N1 passes 300 nm across from A0's Metal1
    out = tmp_path / "routing.pkl"
    result = route("slice", write(tmp_path, problem("route_window_tight.json")), out,
                   ["--inputs", "A0", "--window", "0,0", "--clear", f"A0={reach},420"])
    assert (result.returncode == 0) == routes, result.stdout + result.stderr
    assert out.exists() == routes
