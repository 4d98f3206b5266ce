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
