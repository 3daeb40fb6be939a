"""CP-SAT grid routing."""
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from oxflo.layout import accept as A
from oxflo.layout.geometry import Frame
from oxflo.layout.grid import BESIDE_COST, LayoutInputError, Problem, build_problem  # noqa: F401
from oxflo.layout.solver import SolveError, solve

ROUTE_LIMIT = 60.0          # deterministic work units per solve
M1_TRACK_CAP = 2            # met1 tracks a cell may use; each is an obstruction to the block router
CUT_ROUNDS = 16             # solves that may add the notch and area rows a route broke
# The grid model of a cell larger than this is refused before it is built. The first cells'
# models are far below it; a flip-flop's is far above (docs/layout.md).
MAX_VARIABLES = 40_000
MAX_CONSTRAINTS = 200_000
# Full linearisation and no probing: on oxf_buf_x2 the default linearisation took several
# times the work to prove the least cost, and probing about twice.
SOLVER_PARAMS = {"linearization_level": 2, "cp_model_probing_level": 0}


@dataclass
class Routing:
    cell: str
    shapes: dict          # net -> list of (layer, Rect)
    cuts: list            # (kind, net, Rect): kind "polycont" or "viali"
    pins: dict            # port -> Rect on li1
    status: str
    work: float
    length: int           # least cost: wire length in Magic units by layer weight, vias and nodes
                          # beside their own strip at their cost
    m1_tracks: int = 0
    variables: int = 0
    constraints: int = 0
    stubs: int = 0        # poly pads on a contact lane, joined to the gate beside them
    rounds: int = 0       # solves, the last one accepted
    used: dict = field(default_factory=dict)    # net -> elements of its route
    pin_nodes: dict = field(default_factory=dict)
    m1_length: int = 0    # met1 wire length along the tracks, Magic units


class RouteInfeasible(Exception):
    def __init__(self, cell, work, variables=0, constraints=0):
        super().__init__(f"{cell}: routing proven INFEASIBLE")
        self.cell, self.work = cell, work
        self.variables, self.constraints = variables, constraints


class ModelTooLarge(SolveError):
    """A grid model over the stated size, refused before it is built."""

    def __init__(self, cell: str, variables: int, constraints: int, max_variables: int,
                 max_constraints: int):
        super().__init__(cell, "route", "REFUSED", 0.0,
                         f"{cell}: the CP-SAT grid model would have {variables} variables and "
                         f"{constraints} constraints, over the limit of {max_variables} and "
                         f"{max_constraints}; it is not built and no layout is written")
        self.variables, self.constraints = variables, constraints


@dataclass
class RouteModel:
    model: cp_model.CpModel
    problem: Problem
    x: dict                  # (net, element) -> literal
    pins: dict               # net -> {node: literal}
    tracks: dict             # met1 track -> literal
    length: list


def _net_arcs(problem: Problem, n):
    """The arcs of one net's flow: (a, b, element or None, kind)."""
    grid = problem.grid
    arcs = []
    for key, (a, b, cost, rects) in list(grid.wires.items()) + list(grid.vias.items()):
        if n in problem.allowed[key]:
            arcs.append((a, b, key, "element"))
    for i, keys in enumerate(problem.term[n]):
        for key in keys:
            arcs.append((("T", n, i), key, key, "terminal"))
    for key in problem.pins.get(n, []):
        arcs.append((key, ("P", n), key, "pin"))
    return arcs


def _sinks(problem: Problem, n) -> list:
    """The ends of a net's route after its root, its first terminal: the other terminals, then
    the pin."""
    ends = [("T", n, i) for i in range(len(problem.term[n]))] + ([("P", n)] if n in problem.pins else [])
    return ends[1:]


def model_size(problem: Problem) -> tuple[int, int]:
    """The variables and constraints that build_model would make, counted without making them."""
    grid = problem.grid
    elements = list(grid.nodes) + list(grid.vias)
    variables = sum(len(problem.allowed[k]) for k in elements + list(grid.wires))
    variables += len(grid.m1_y)
    constraints = sum(1 for k in elements if len(problem.allowed[k]) > 1)
    constraints += 2 * sum(len(problem.allowed[k]) for k in list(grid.vias) + list(grid.wires))
    for ka, kb in problem.pairs:
        constraints += sum(1 for n in problem.allowed[ka] for m in problem.allowed[kb] if n != m)
    for ka, kb in problem.cut_pairs:
        constraints += len(problem.allowed[ka]) * len(problem.allowed[kb])
    constraints += sum(len(problem.allowed[k]) for k in grid.nodes if k[0] == "m1") + 1
    for n in problem.nets:
        if problem.arity(n) < 2:
            continue
        arcs = _net_arcs(problem, n)
        sinks = _sinks(problem, n)
        vertices = set()
        for a, b, *_ in arcs:
            vertices |= {a, b}
        variables += 2 * len(arcs) * (1 + len(sinks))
        constraints += len(arcs) + 2 * len(arcs) * len(sinks) + len(vertices) * len(sinks)
        constraints += sum(1 for k in grid.nodes if n in problem.allowed[k])
        cand = problem.pins.get(n, [])
        if cand:
            variables += len(cand)
            constraints += 1 + len(cand)
            constraints += sum(len(problem.allowed[k2]) for key in cand for k2 in problem.pin_keep[key])
    return variables, constraints


def build_model(problem: Problem, m1_cap: int = M1_TRACK_CAP) -> RouteModel:
    """The grid model: each element taken by one net at most, spacing and cut pairs as clauses,
    and each net a tree from its first terminal to its other ends, as directed arcs that carry
    one flow a sink. Undirected flows took CP-SAT several times the work to prove the least cost
    of oxf_buf_x2."""
    grid = problem.grid
    m = cp_model.CpModel()
    elements = list(grid.nodes) + list(grid.vias)
    x = {}
    for key in elements + list(grid.wires):
        for n in problem.allowed[key]:
            x[n, key] = m.NewBoolVar("")
    tracks = {j: m.NewBoolVar(f"track{j}") for j in grid.m1_y}

    # One net a node or via at most
    for key in elements:
        if len(problem.allowed[key]) > 1:
            m.AddAtMostOne(x[n, key] for n in problem.allowed[key])

    # A via or wire is used only with both its ends on the same net
    for key in list(grid.vias) + list(grid.wires):
        a, b = grid.ends(key)
        for n in problem.allowed[key]:
            m.AddImplication(x[n, key], x[n, a])
            m.AddImplication(x[n, key], x[n, b])

    # Spacing between nets, and between cuts whatever their nets
    for ka, kb in problem.pairs:
        for n in problem.allowed[ka]:
            for o in problem.allowed[kb]:
                if n != o:
                    m.AddBoolOr([x[n, ka].Not(), x[o, kb].Not()])
    for ka, kb in problem.cut_pairs:
        for n in problem.allowed[ka]:
            for o in problem.allowed[kb]:
                m.AddBoolOr([x[n, ka].Not(), x[o, kb].Not()])

    # met1 tracks used, capped
    for key in grid.nodes:
        if key[0] == "m1":
            for n in problem.allowed[key]:
                m.AddImplication(x[n, key], tracks[key[2]])
    m.Add(sum(tracks.values()) <= m1_cap)

    # Nets as trees. A used wire or via takes one direction away from the root; each sink's
    # flow runs only on taken directions. A terminal's arc to a node it owns may stay unused.
    length, pins, touch = [], {}, {}
    for key in list(grid.wires) + list(grid.vias):
        cost = (grid.wires.get(key) or grid.vias[key])[2]
        for n in problem.allowed[key]:
            length.append(cost * x[n, key])
            for end in grid.ends(key):
                touch.setdefault((n, end), []).append(x[n, key])
    for n in problem.nets:
        if problem.arity(n) < 2:
            continue
        if n in problem.pins:
            pins[n] = {key: m.NewBoolVar("") for key in problem.pins[n]}
        root = ("T", n, 0)
        directed = []
        for a, b, key, kind in _net_arcs(problem, n):
            lit = pins[n][key] if kind == "pin" else x[n, key]
            ab, ba = m.NewBoolVar(""), m.NewBoolVar("")
            if kind == "terminal":
                m.Add(ab + ba <= lit)
            else:
                m.Add(ab + ba == lit)
            directed += [(a, b, ab), (b, a, ba)]
        for sink in _sinks(problem, n):
            balance = {}
            for a, b, lit in directed:
                f = m.NewBoolVar("")
                m.AddImplication(f, lit)
                balance.setdefault(a, []).append(-f)
                balance.setdefault(b, []).append(f)
            for v, terms in balance.items():
                m.Add(sum(terms) == (-1 if v == root else 1 if v == sink else 0))

        # a node is used only with a used wire or via on it, or as the pin
        for key in grid.nodes:
            if n in problem.allowed[key]:
                more = [pins[n][key]] if n in pins and key in pins[n] else []
                m.AddBoolOr([x[n, key].Not()] + touch.get((n, key), []) + more)

    # Pins: one a port, on a node its net takes, with its mcon and met1 pad clear
    for n, lits in pins.items():
        m.AddExactlyOne(lits.values())
        for key, lit in lits.items():
            m.AddImplication(lit, x[n, key])
            for k2 in problem.pin_keep[key]:
                for o in problem.allowed[k2]:
                    m.AddImplication(lit, x[o, k2].Not())

    for n, key in sorted(problem.beside, key=repr):
        length.append(BESIDE_COST * x[n, key])
    m.Minimize(sum(length))
    return RouteModel(m, problem, x, pins, tracks, length)


def add_cut(route_model: RouteModel, cut: A.Cut) -> None:
    """Add a row the route broke: not all of `cut.all_of` taken by its net unless one of
    `cut.one_of` is."""
    n = cut.net
    lits = ([route_model.x[n, k].Not() for k in cut.all_of]
            + [route_model.x[n, k] for k in cut.one_of if (n, k) in route_model.x])
    route_model.model.AddBoolOr(lits)


def route(frame: Frame, circuit, rules, limit: float = ROUTE_LIMIT, m1_cap: int = M1_TRACK_CAP,
          max_variables: int = MAX_VARIABLES, max_constraints: int = MAX_CONSTRAINTS,
          problem: Problem | None = None) -> Routing:
    problem = problem or build_problem(frame, circuit, rules)
    variables, constraints = model_size(problem)
    if variables > max_variables or constraints > max_constraints:
        raise ModelTooLarge(frame.cell, variables, constraints, max_variables, max_constraints)
    route_model = build_model(problem, m1_cap)
    work = 0.0
    for rnd in range(1, CUT_ROUNDS + 1):
        size = (len(route_model.model.Proto().variables), len(route_model.model.Proto().constraints))
        try:
            status, solver = solve(route_model.model, limit, frame.cell, "route",
                                   allow_infeasible=True, params=SOLVER_PARAMS)
        except SolveError as e:
            e.variables, e.constraints = size
            e.work += work
            raise
        work += solver.ResponseProto().deterministic_time

        # Raise a proof of INFEASIBLE apart from other stops, because the caller rejects the
        # placement on it and places again. Rows added after a solve are implied by the
        # rules, so the proof holds for the whole model.
        if status == "INFEASIBLE":
            raise RouteInfeasible(frame.cell, work, *size)
        used, pin_nodes = _read(route_model, solver)
        found = A.check(problem, used, pin_nodes, m1_cap=m1_cap)
        broken = [f for f in found if not isinstance(f, A.Cut)]
        if broken:
            raise SolveError(frame.cell, "route", f"a solution that breaks its own rows ({broken[0]})", work)
        if not found:
            total = int(round(solver.ObjectiveValue()))
            return _routing(problem, used, pin_nodes, status, work, total, size, rnd)
        # Rows only remove solutions, so the least cost found is a bound for the next solve.
        route_model.model.Add(sum(route_model.length) >= int(round(solver.ObjectiveValue())))
        for cut in found:
            add_cut(route_model, cut)
    raise SolveError(frame.cell, "route", f"notch or area rows still broken after {CUT_ROUNDS} solves",
                     work)


def _read(route_model: RouteModel, solver) -> tuple[dict, dict]:
    used = {}
    for (n, key), lit in route_model.x.items():
        if solver.Value(lit):
            used.setdefault(n, set()).add(key)
    pin_nodes = {n: key for n, lits in route_model.pins.items() for key, lit in lits.items()
                 if solver.Value(lit)}
    return used, pin_nodes


def _routing(problem: Problem, used, pin_nodes, status, work, length, size, rounds) -> Routing:
    routing = routing_of(problem, used, pin_nodes, status, rounds)
    routing.work, routing.length, routing.variables, routing.constraints = work, length, size[0], size[1]
    return routing


def routing_of(problem: Problem, used: dict, pin_nodes: dict, status: str, rounds: int) -> Routing:
    """The shapes, cuts and pins that a route's elements draw."""
    grid = problem.grid
    shapes, cuts, pins, stubs, m1_length = {}, [], {}, 0, 0
    for n in sorted(used):
        lst = []
        for key in sorted(used[n], key=repr):
            if key[0] == "m1" and key in grid.wires:
                a, b = grid.ends(key)
                m1_length += abs(b[1] - a[1])
            for lay, rc in grid.rects(key).items():
                if lay == "licon":
                    cuts.append(("polycont", n, rc))
                    if key[2] != 0:
                        stubs += 1
                elif lay == "mcon":
                    cuts.append(("viali", n, rc))
                else:
                    lst.append((lay, rc))
        shapes[n] = lst
    for n, key in pin_nodes.items():
        pins[n] = grid.nodes[key]["li"]
    tracks = len({k[2] for keys in used.values() for k in keys if k[0] == "m1" and k in grid.nodes})
    return Routing(problem.frame.cell, shapes, cuts, pins, status, 0.0, 0, tracks, 0, 0, stubs, rounds,
                   used, pin_nodes, m1_length)
