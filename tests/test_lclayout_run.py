import json
from pathlib import Path

import networkx as nx
import pytest

from fendo import lclayout_run

ROOT = Path(__file__).resolve().parent.parent


def graph(virtual_index):
    routing = nx.Graph()
    pin = ("virtual_pin", "A0", virtual_index)
    terminal = ("virtual", "A0", virtual_index)
    routing.add_edge(terminal, ("poly", (300, 900)), weight=1)
    routing.add_edge(("poly", (300, 900)), ("poly_contact", (300, 1200)), weight=3)
    routing.add_edge(("poly_contact", (300, 1200)), ("metal1", (300, 1200)), weight=1)
    routing.add_edge(pin, ("metal1", (300, 1200)), weight=1)
    routing.add_edge(("metal1", (300, 1200)), ("metal1", (600, 1200)), weight=1)
    signals = {"A0": [terminal, pin]}
    return routing, signals


def record_once(routing, signals):
    calls = []
    tree = nx.Graph()
    path = [signals["A0"][0], ("poly", (300, 900)), ("poly_contact", (300, 1200)), ("metal1", (300, 1200)),
            signals["A0"][1]]
    nx.add_path(tree, path)
    record = lclayout_run.recorder(lambda self, g, s, *a, **k: {"A0": tree}, calls)
    record(None, routing, signals)
    return calls


def test_a_routing_replays_where_lclayout_numbers_its_virtual_nodes_otherwise():
    calls = record_once(*graph(0))
    stored = json.loads(json.dumps(calls))
    other, signals = graph(7)
    trees = lclayout_run.replayer(stored)(None, other, signals)
    assert set(trees["A0"].nodes) == {("virtual", "A0", 7), ("poly", (300, 900)), ("poly_contact", (300, 1200)),
                                      ("metal1", (300, 1200)), ("virtual_pin", "A0", 7)}
    assert trees["A0"][("poly", (300, 900))][("poly_contact", (300, 1200))]["weight"] == 3


def test_a_routing_of_another_graph_fails():
    stored = json.loads(json.dumps(record_once(*graph(0))))
    other, signals = graph(0)
    other.remove_edge(("poly", (300, 900)), ("poly_contact", (300, 1200)))
    with pytest.raises(RuntimeError, match="not in this routing graph"):
        lclayout_run.replayer(stored)(None, other, signals)


def test_an_ambiguous_virtual_node_fails():
    stored = json.loads(json.dumps(record_once(*graph(0))))
    other, signals = graph(0)
    other.add_edge(("virtual", "A0", 9), ("poly", (300, 900)))
    with pytest.raises(RuntimeError, match="not one"):
        lclayout_run.replayer(stored)(None, other, signals)


def test_other_nets_or_a_missing_step_fail():
    stored = json.loads(json.dumps(record_once(*graph(0))))
    routing, signals = graph(0)
    with pytest.raises(RuntimeError, match="nets"):
        lclayout_run.replayer(json.loads(json.dumps(stored)))(None, routing, {"A1": signals["A0"]})
    replay = lclayout_run.replayer(stored)
    replay(None, routing, signals)
    with pytest.raises(RuntimeError, match="fewer routing steps"):
        replay(None, routing, signals)


def test_a_tree_that_misses_a_terminal_fails():
    stored = json.loads(json.dumps(record_once(*graph(0))))
    routing, signals = graph(0)
    signals["A0"].append(("metal1", (600, 1200)))
    with pytest.raises(RuntimeError, match="misses"):
        lclayout_run.replayer(stored)(None, routing, signals)


def test_the_committed_routing_names_its_generator():
    recorded = json.loads((ROOT / "cells" / "dor8_1" / "routing.json").read_text())
    assert "fendo.draw" in recorded["generated"] or "tools/route_record.py" in recorded["generated"]
    assert recorded["calls"] and all(recorded["calls"])


def test_a_net_of_one_terminal_replays_without_edges():
    routing, signals = graph(0)
    stacked = ("virtual", "K0A", 0)
    routing.add_edge(stacked, ("pdiffusion", (900, 3000)), weight=1)
    signals["K0A"] = [stacked]
    recorded = json.loads(json.dumps(record_once(*graph(0))))[0]
    trees = lclayout_run.replayer([dict(recorded, K0A=[])])(None, routing, signals)
    assert set(trees["K0A"].nodes) == {stacked}


def test_a_net_of_two_terminals_without_edges_fails():
    routing, signals = graph(0)
    with pytest.raises(RuntimeError, match="misses"):
        lclayout_run.replayer([{"A0": []}])(None, routing, signals)


def ruled_graph():
    routing, signals = graph(0)
    for x in (300, 600, 900):
        routing.add_edge(("metal1", (x, 1200)), ("via1", (x, 1200)), weight=1)
        routing.add_edge(("via1", (x, 1200)), ("metal2", (x, 1200)), weight=1)
    routing.add_edge(("metal2", (300, 1200)), ("metal2", (600, 1200)), weight=1)
    routing.add_edge(("metal2", (600, 1200)), ("metal2", (900, 1200)), weight=1)
    routing.add_edge(("metal1", (600, 1200)), ("metal1", (900, 1200)), weight=1)
    routing.add_edge(("virtual_pin", "A0", 0), ("metal1", (900, 1200)), weight=1)
    return routing, signals


def test_a_fixed_pin_keeps_one_pin_edge():
    seen = {}

    def route(self, routing, signals, reserved, conflict, *rest):
        seen["pin"] = sorted(other[1] for other in routing[("virtual_pin", "A0", 0)])
        seen["weights"] = {routing[("virtual_pin", "A0", 0)][other]["weight"] for other in routing[("virtual_pin", "A0", 0)]}
        tree = nx.Graph()
        nx.add_path(tree, [signals["A0"][0], ("poly", (300, 900)), ("poly_contact", (300, 1200)),
                           ("metal1", (300, 1200)), ("metal1", (600, 1200)), ("metal1", (900, 1200)),
                           ("virtual_pin", "A0", 0)])
        return {"A0": tree, "VDD": nx.Graph(), "VSS": nx.Graph()}

    routing, signals = ruled_graph()
    signals.update({"VDD": [], "VSS": []})
    lclayout_run.ruled(route, {"pins": {"A0": [900, 1200]}})(None, routing, signals, {}, {})
    assert seen["pin"] == [(900, 1200)]
    assert seen["weights"] == {lclayout_run.PIN_WEIGHT}


def test_an_ends_net_reaches_the_outermost_node_of_its_row():
    seen = {}

    def route(self, routing, signals, reserved, conflict, *rest):
        seen["ends"] = {terminal[3]: sorted(other[1] for other in routing[terminal])
                        for terminal in signals["A0"] if terminal[2:3] == ("end",)}
        tree = nx.Graph()
        nx.add_path(tree, [signals["A0"][0], ("poly", (300, 900)), ("poly_contact", (300, 1200)),
                           ("metal1", (300, 1200)), ("metal1", (600, 1200)), ("metal1", (900, 1200)),
                           ("virtual", "A0", "end", "right")])
        tree.add_edge(("metal1", (300, 1200)), ("virtual", "A0", "end", "left"))
        return {"A0": tree, "VDD": nx.Graph(), "VSS": nx.Graph()}

    routing, signals = ruled_graph()
    signals.update({"VDD": [], "VSS": []})
    rules = {"ends": {"A0": {"layer": "metal1", "y": 1200, "sides": ["left", "right"]}}}
    trees = lclayout_run.ruled(route, rules)(None, routing, signals, {}, {})
    assert seen["ends"] == {"left": [(300, 1200)], "right": [(900, 1200)]}
    assert ("metal1", (900, 1200)) in trees["A0"]
    assert not [node for node in trees["A0"] if node[2:3] == ("end",)]


def test_an_ends_row_that_is_not_drawn_fails():
    routing, signals = ruled_graph()
    signals.update({"VDD": [], "VSS": []})
    rules = {"ends": {"A0": {"layer": "metal1", "y": 2100, "sides": ["left"]}}}
    with pytest.raises(RuntimeError, match="no metal1 row"):
        lclayout_run.ruled(lambda *args: {}, rules)(None, routing, signals, {}, {})


def test_a_pin_that_cannot_sit_at_its_place_fails():
    routing, signals = ruled_graph()
    signals.update({"VDD": [], "VSS": []})
    with pytest.raises(RuntimeError, match="no pin of A0"):
        lclayout_run.ruled(lambda *args: {}, {"pins": {"A0": [1500, 1200]}})(None, routing, signals, {}, {})


def test_an_unknown_routing_rule_fails():
    with pytest.raises(RuntimeError, match="unknown routing rules"):
        lclayout_run.ruled(lambda *args: {}, {"straps": {"CLK": 2940}})
