# Writes lclayout's routing problem of a placed cell (its graph, nets, reserved nodes and spacing
# conflicts) to a pickle for tools/route_exact.py, and stops before lclayout routes.
#   python tools/route_graph.py OUT.pkl --cell dor8_1 --netlist DECK --tech fendo/tech/sg13g2.py \
#       --output-dir DIR --placement-file cells/dor8_1/placement.json
import pickle
import sys

from lclayout import standalone
from lclayout.graphrouter import hv_router

out = sys.argv.pop(1)


def dump(self, graph, signals, reserved_nodes=None, node_conflict=None, equivalent_nodes=None,
         is_virtual_node_fn=None):
    # the first call routes the supplies only
    if len(signals) <= 2:
        return original(self, graph, signals, reserved_nodes, node_conflict, equivalent_nodes, is_virtual_node_fn)
    with open(out, "wb") as stream:
        pickle.dump(dict(graph=graph, signals=signals, reserved=reserved_nodes, conflict=node_conflict), stream)
    raise SystemExit(0)


original = hv_router.HVGraphRouter.route
hv_router.HVGraphRouter.route = dump
sys.argv[0] = "lclayout"
standalone.main()
