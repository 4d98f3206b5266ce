import pickle
import time
from collections import defaultdict

from ortools.sat.python import cp_model

PARTS = ("graph", "signals", "reserved", "conflict")
ENDS = ("sink", "landing")
UPPER = ("metal2", "via1")


def read(path, what):
    try:
        with open(path, "rb") as stream:
            return pickle.load(stream)
    except OSError as error:
        raise SystemExit(f"cannot read the {what}: {error}") from None
    # a garbled pickle can raise almost anything
    except Exception as error:
        raise SystemExit(f"{path} is not a {what}: {error!r}") from None


def load(path):
    """lclayout's routing problem as tools/route_graph.py writes it."""
    data = read(path, "routing graph")
    if not isinstance(data, dict) or set(PARTS) - set(data):
        raise SystemExit(f"{path} is not a routing graph: it needs {', '.join(PARTS)}")
    graph, signals = data["graph"], data["signals"]
    if not hasattr(graph, "subgraph") or not isinstance(signals, dict) or not signals:
        raise SystemExit(f"{path} is not a routing graph: no graph or no nets")
    for net, terminals in signals.items():
        missing = [t for t in terminals if t not in graph]
        if missing:
            raise SystemExit(f"{path}: terminals of {net} are not in the graph: {missing[:3]}")
    return graph, signals, data["reserved"] or {}, data["conflict"] or {}


def physical(node):
    return node[0] not in ("virtual", "virtual_pin")


class Routing:
    """Every net a tree of lclayout's graph that joins its terminals, as a flow from one terminal.

    lclayout numbers its virtual nodes in set order, and the pickled graph lists nodes in the order
    of a run with its own string hashing, so variables and constraints are made in the order of
    the nodes' layers and places. The model, and with one worker the routing, then stays the same
    from one dump of the graph to the next.
    """

    def __init__(self, graph):
        self.graph = graph
        self.model = cp_model.CpModel()
        self.keys = {}
        for node in graph:
            if physical(node):
                self.keys[node] = (0, node[0], node[1][0], node[1][1])
        for node in graph:
            if not physical(node):
                joins = tuple(sorted(self.keys[n] for n in graph[node] if n in self.keys))
                self.keys[node] = (1, node[0], node[1], joins, node[2:])
        self.use = {}
        self.edges = {}
        self.flows = {}
        self.costs = []
        self.nets_at = {}

    def key(self, node):
        if node in self.keys:
            return self.keys[node]
        return (2, node[0], node[1])

    def sort(self, nodes):
        return sorted(nodes, key=self.key)

    def add_tree(self, net, nodes, terminals, edges, choices=()):
        """nodes may hold a sink or landing node beside the graph's, which flow only reaches;
        edges are (a, b, weight). Each of choices is a list of node groups, of which the tree
        joins exactly one group as terminals."""
        nodes = self.sort(set(nodes))
        terminals = self.sort(set(terminals))
        optional = {}
        for groups in choices:
            picks = [self.model.NewBoolVar("") for _ in groups]
            self.model.AddExactlyOne(picks)
            for pick, group in zip(picks, groups):
                for n in self.sort(set(group) - set(terminals)):
                    optional.setdefault(n, []).append(pick)
        pairs = {}
        for a, b, weight in edges:
            if self.key(a) > self.key(b):
                a, b = b, a
            pairs[(a, b)] = weight
        ordered = sorted(pairs, key=lambda pair: (self.key(pair[0]), self.key(pair[1])))

        use = self.use[net] = {n: self.model.NewBoolVar("") for n in nodes}
        for t in terminals:
            self.model.Add(use[t] == 1)
        for n, picks in optional.items():
            for pick in picks:
                self.model.AddImplication(pick, use[n])

        count = len(terminals) + sum(max(len(group) for group in groups) for groups in choices)
        inflow = defaultdict(list)
        outflow = defaultdict(list)
        for a, b in ordered:
            e = self.model.NewBoolVar("")
            self.edges[(net, a, b)] = e
            self.flows[(net, a, b)] = []
            self.model.AddImplication(e, use[a])
            self.model.AddImplication(e, use[b])
            self.costs.append((e, int(pairs[(a, b)])))
            for u, v in ((a, b), (b, a)):
                if u[0] in ENDS:
                    continue
                f = self.model.NewIntVar(0, count - 1, "")
                self.flows[(net, a, b)].append(f)
                self.model.Add(f <= (count - 1) * e)
                outflow[u].append(f)
                inflow[v].append(f)

        # the root sends flow, so it cannot be a sink or landing
        root = next(t for t in terminals if t[0] not in ENDS)
        demand = {n: sum(picks) for n, picks in optional.items()}
        for n in nodes:
            balance = sum(inflow[n]) - sum(outflow[n])
            if n == root:
                self.model.Add(balance == -(len(terminals) - 1) - sum(demand.values()))
            elif n in terminals:
                self.model.Add(balance == 1)
            elif n in demand:
                self.model.Add(balance == demand[n])
            else:
                self.model.Add(balance == 0)
        print(net, "nodes", len(nodes), "edges", len(ordered), "terminals", count, flush=True)

    def connect(self):
        """A used node needs an edge of its own net."""
        adjacent = defaultdict(list)
        for (net, a, b), e in self.edges.items():
            adjacent[(net, a)].append(e)
            adjacent[(net, b)].append(e)
        for net, use in self.use.items():
            for n, x in use.items():
                self.model.AddBoolOr(adjacent[(net, n)] + [x.Not()])

    def separate(self, conflict):
        """One net a node, and lclayout's spacing conflicts between nets; gives the count of conflict constraints."""
        nets_at = defaultdict(list)
        for net, use in self.use.items():
            for n, x in use.items():
                if physical(n):
                    nets_at[n].append((net, x))
        self.nets_at = {n: nets_at[n] for n in self.sort(nets_at)}
        pairs = 0
        for n, users in self.nets_at.items():
            self.model.AddAtMostOne([x for _, x in users])
            for m in self.sort(conflict.get(n, ())):
                if m == n or m not in self.nets_at:
                    continue
                for net, x in users:
                    others = [y for other, y in self.nets_at[m] if other != net]
                    if others:
                        self.model.AddAtMostOne([x] + others)
                        pairs += 1
        return pairs

    def pins(self, net):
        """(edge to the sink, pin node) of every place where the net may have its pin."""
        sink = ("sink", net)
        for (owner, a, b), e in self.edges.items():
            if owner == net and sink in (a, b):
                yield e, (b if a == sink else a)

    def pads_on_contacts(self, nets):
        """An input's Metal1 pin sits on a poly contact of its own."""
        for net in nets:
            for e, pin in self.pins(net):
                if pin[0] == "metal1":
                    self.model.AddImplication(e, self.use[net][("poly_contact", pin[1])])

    def near(self, net, place, dx, below, above):
        """Other nets' use of each Metal2 or Via1 node within dx across and below or above of place."""
        px, py = place
        for m, users in self.nets_at.items():
            if m[0] not in UPPER or abs(m[1][0] - px) > dx or not -below <= m[1][1] - py <= above:
                continue
            others = [y for other, y in users if other != net]
            if others:
                yield m, others

    def solve(self, work, seed, first=False, log=False):
        """One worker, a fixed seed and a limit in CP-SAT's deterministic time, so that a run repeats."""
        solver = cp_model.CpSolver()
        solver.parameters.max_deterministic_time = work
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.stop_after_first_solution = first
        solver.parameters.log_search_progress = log
        start = time.monotonic()
        status = solver.Solve(self.model)
        found = status in (cp_model.OPTIMAL, cp_model.FEASIBLE)
        print("status", solver.StatusName(status), "work limit", work, "seed", seed,
              "work %.1f" % solver.deterministic_time, "wall %.0f s" % (time.monotonic() - start),
              "objective", solver.ObjectiveValue() if found else None, flush=True)
        if not found:
            return solver, None
        solution = defaultdict(list)
        for (net, a, b), e in self.edges.items():
            if solver.Value(e) and any(solver.Value(f) for f in self.flows[(net, a, b)]):
                solution[net].append((a, b))
        return solver, dict(solution)


def save(solution, path):
    with open(path, "wb") as stream:
        pickle.dump(solution, stream)


def load_solution(path):
    """A routing that an earlier run wrote, as a hint."""
    solution = read(path, "routing")
    if not isinstance(solution, dict):
        raise SystemExit(f"{path} is not a routing")
    return solution
