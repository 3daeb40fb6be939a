"""CP-SAT placement."""
import dataclasses
import json
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ortools.sat.python import cp_model

from oxflo import template as T
from oxflo.circuits.model import Circuit
from oxflo.layout.solver import SolveError, solve
from oxflo.rules import load_rules

_R = load_rules()
_u = T.to_dbu

# Lengths in Magic units (0.005 um)
SITE = _u(T.SITE_WIDTH)
# gate centre to contact centre: half a gate, licon.11, half a contact (0.075 + 0.05 + 0.085)
G2C = _u(_R["poly.1a"] / 2 + _R["licon.11"] + _R["licon.1"] / 2)
# contact centre to the end of its diffusion
C2D = _u(_R["licon.1"] / 2 + _R["licon.5a"])
# end contacts of two islands as two li1 lanes: li.1 + li.3
C2C_LI = _u(_R["li.1"] + _R["li.3"])
# end contacts of two islands that keep diff/tap.3 between them
C2C_DIFF = _u(_R["difftap.3"]) + 2 * C2D
# an end contact on its contact column, midway between two gates
END_OFFSET_COLUMN = SITE // 2
# The gate nearest a cell edge stands one site in. Its end contact moves in until the diffusion
# keeps half of diff/tap.3 from the edge, so abutted cells keep the full spacing.
EDGE_OFFSET = min(END_OFFSET_COLUMN, SITE - C2D - _u(_R["difftap.3"]) // 2)
if EDGE_OFFSET < G2C:
    raise ValueError(f"an end contact at a cell edge needs {EDGE_OFFSET} Magic units from its gate, "
                     f"under the {G2C} that a contact takes beside a gate")

ROWS = ("N", "P")
PLACE_LIMIT = 20.0     # deterministic work units per solve
BREAK_SITES = 1        # empty sites a break adds under the end-contact constraint
ORDERS = ("placer", "gaps", "edges")
RAILS = (T.GROUND_RAIL, T.POWER_RAIL)
COMMITTED_KEYS = ("order", "sites", "columns")
COMMITTED_COLUMN_KEYS = ("column", "flip_n", "flip_p", "space")


@dataclass(frozen=True)
class Finger:
    name: str          # device name, with "#i" for the i-th finger
    device: str
    row: str           # "N" or "P"
    kind: str
    gate: str
    src: str
    drn: str
    w: float

    @property
    def signature(self):
        return (self.row, self.kind, self.gate, self.src, self.drn, self.w)

    @property
    def index(self) -> int:
        _, hash_mark, k = self.name.rpartition("#")
        return int(k) if hash_mark else 0

    def left(self, flip: bool) -> str:
        return self.drn if flip else self.src

    def right(self, flip: bool) -> str:
        return self.src if flip else self.drn


@dataclass(frozen=True)
class Column:
    n: Finger | None
    p: Finger | None
    split: bool = field(init=False)

    def __post_init__(self):
        object.__setattr__(self, "split", bool(self.n and self.p and self.n.gate != self.p.gate))

    def finger(self, row: str) -> Finger | None:
        return self.n if row == "N" else self.p

    @property
    def signature(self):
        return tuple(f.signature if f else None for f in (self.n, self.p))

    @property
    def orientations(self) -> list[tuple[bool, bool]]:
        """(flip_n, flip_p) for each distinct orientation; a finger whose source and drain are
        one net is never flipped."""
        def flips(f):
            return (False, True) if f and f.src != f.drn else (False,)
        return [(fn, fp) for fn in flips(self.n) for fp in flips(self.p)]


@dataclass(frozen=True)
class Slot:
    column: Column
    site: int            # gate centre at x = site * SITE_WIDTH
    flip_n: bool         # True: the N finger's drain on the left
    flip_p: bool

    def flip(self, row: str) -> bool:
        return self.flip_n if row == "N" else self.flip_p


@dataclass
class Solve:
    name: str
    status: str
    work: float
    variables: int
    constraints: int


@dataclass
class Placement:
    cell: str
    fingers: list[Finger]
    columns: list[Column]
    slots: list[Slot]          # left to right
    sites: int
    breaks: int                # site-costing breaks
    row_breaks: int
    bound_structural: int      # sites
    bound_islands: int         # sites
    break_offset: int          # Magic units, gate to end contact at an inner break
    edge_offset: int           # Magic units, gate to end contact at a cell edge
    solves: list[Solve]
    added: tuple = ()          # empty sites added before each slot by widen; empty when none

    def space(self, k: int) -> int:
        return self.added[k] if self.added else 0

    def finger(self, row: str, k: int) -> Finger | None:
        return self.slots[k].column.finger(row)

    def left_net(self, row: str, k: int) -> str | None:
        f = self.finger(row, k)
        return f.left(self.slots[k].flip(row)) if f else None

    def right_net(self, row: str, k: int) -> str | None:
        f = self.finger(row, k)
        return f.right(self.slots[k].flip(row)) if f else None

    def shares(self, row: str, k: int) -> bool:
        if k + 1 >= len(self.slots) or self.slots[k + 1].site != self.slots[k].site + 1:
            return False
        net = self.right_net(row, k)
        return net is not None and net == self.left_net(row, k + 1)

    @property
    def width_um(self) -> float:
        return round(self.sites * T.SITE_WIDTH, 3)


def fingers_of(circuit: Circuit) -> list[Finger]:
    out = []
    for d in circuit.devices:
        ws = d.finger_widths()
        for i, w in enumerate(ws):
            name = d.name if len(ws) == 1 else f"{d.name}#{i}"
            out.append(Finger(name, d.name, T.ROW_OF[d.kind], d.kind, d.g, d.s, d.d, w))
    return out


def least_islands(fingers) -> int:
    """The fewest diffusion islands that can hold these fingers of one row: per connected group
    of source/drain nets, half its odd-degree nets, and at least one."""
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    degree = {}
    for f in fingers:
        parent[find(f.src)] = find(f.drn)
        for n in (f.src, f.drn):
            degree[n] = degree.get(n, 0) + 1
    groups = {}
    for n, d in degree.items():
        groups.setdefault(find(n), []).append(d % 2)
    return sum(max(1, sum(odd) // 2) for odd in groups.values())


def _common_net(p: Finger, n: Finger) -> bool:
    return bool({p.src, p.drn} & {n.src, n.drn})


def _stage(f: Finger) -> str | None:
    stem, dot, suffix = f.device.rpartition(".")
    return stem if dot and suffix in ("n", "p") else None


def _match(ps, ns, allowed):
    """A maximum matching of P to N fingers over the allowed pairs, by augmenting paths taken in
    name order, so the result does not depend on the netlist order."""
    owner = {}

    def augment(p, seen):
        for n in ns:
            if n.name in seen or not allowed(p, n):
                continue
            seen.add(n.name)
            if n.name not in owner or augment(owner[n.name], seen):
                owner[n.name] = p
                return True
        return False

    for p in ps:
        augment(p, set())
    by_name = {n.name: n for n in ns}
    return sorted(((p, by_name[k]) for k, p in owner.items()), key=lambda pn: (pn[0].name, pn[1].name))


def _pair(ps, ns, pairs):
    """Pair P and N fingers, those with a source/drain net in common first, then the rest in name
    order; returns the fingers left over."""
    ps = sorted(ps, key=lambda f: f.name)
    ns = sorted(ns, key=lambda f: f.name)
    for p, n in _match(ps, ns, _common_net):
        pairs.append((p, n))
        ps.remove(p)
        ns.remove(n)
    for p, n in zip(ps, ns):
        pairs.append((p, n))
    k = min(len(ps), len(ns))
    return ps[k:], ns[k:]


def build_columns(fingers: list[Finger], split: bool = True) -> list[Column]:
    pairs, left_p, left_n = [], [], []
    for gate in sorted({f.gate for f in fingers}):
        ps = [f for f in fingers if f.row == "P" and f.gate == gate]
        ns = [f for f in fingers if f.row == "N" and f.gate == gate]

        # Pair the two halves of one stage
        for p in sorted(ps, key=lambda f: f.name):
            twin = next((n for n in sorted(ns, key=lambda f: f.name)
                         if _stage(n) is not None and _stage(n) == _stage(p)
                         and n.device.endswith(".n") and p.device.endswith(".p")
                         and n.index == p.index), None)
            if twin is not None:
                pairs.append((p, twin))
                ps.remove(p)
                ns.remove(twin)

        # Pair the rest on this gate net, crosswise transmission gates included
        rest_p, rest_n = _pair(ps, ns, pairs)
        left_p += rest_p
        left_n += rest_n

    # Split columns of fingers that have no partner on their own gate net
    if split:
        left_p, left_n = _pair(left_p, left_n, pairs)

    order = {f.name: i for i, f in enumerate(fingers)}
    columns = [Column(n, p) for p, n in pairs]
    columns += [Column(n, None) for n in left_n] + [Column(None, p) for p in left_p]
    return sorted(columns, key=lambda c: min(order[f.name] for f in (c.n, c.p) if f))


def _row_breaks(a: Column, fa, b: Column, fb) -> int:
    """Rows in which both columns hold a finger and the facing nets differ."""
    count = 0
    for row, ia in zip(ROWS, (0, 1)):
        left, right = a.finger(row), b.finger(row)
        if left and right and left.right(fa[ia]) != right.left(fb[ia]):
            count += 1
    return count


class PlaceModel:
    """The order and flips of a cell's columns as one circuit through orientation nodes."""

    def __init__(self, cell: str, fingers: list[Finger], columns: list[Column]):
        if not columns:
            raise ValueError(f"{cell}: nothing to place")
        self.cell = cell
        self.fingers = fingers
        self.columns = columns
        self.break_sites = 0               # set by add_end_contact_constraint
        self.break_offset = END_OFFSET_COLUMN
        m = self.m = cp_model.CpModel()
        count = len(columns)

        # Number the orientation nodes after the depot node 0
        self.nodes = [(c, o) for c, col in enumerate(columns) for o in col.orientations]
        node_of = {key: i + 1 for i, key in enumerate(self.nodes)}

        # Link the nodes in one circuit; a self-loop skips a node, and the depot starts and ends
        # the order
        arcs = []
        self.skip, self.start, self.end, self.arc = {}, {}, {}, {}
        for key, i in node_of.items():
            self.skip[key] = m.NewBoolVar(f"skip{key}")
            self.start[key] = m.NewBoolVar(f"start{key}")
            self.end[key] = m.NewBoolVar(f"end{key}")
            arcs += [(i, i, self.skip[key]), (0, i, self.start[key]), (i, 0, self.end[key])]
        for a, i in node_of.items():
            for b, j in node_of.items():
                if a[0] != b[0]:
                    self.arc[a, b] = m.NewBoolVar(f"arc{a}{b}")
                    arcs.append((i, j, self.arc[a, b]))
        m.AddCircuit(arcs)

        # Take exactly one orientation of every column
        for c, col in enumerate(columns):
            m.AddExactlyOne(self.skip[c, o].Not() for o in col.orientations)

        # Cost the arcs
        self.row_cost = {(a, b): _row_breaks(columns[a[0]], a[1], columns[b[0]], b[1]) for a, b in self.arc}
        self.cost = {key: int(rows > 0) for key, rows in self.row_cost.items()}
        self.breaks = m.NewIntVar(0, count - 1, "breaks")
        m.Add(self.breaks == sum(lit for key, lit in self.arc.items() if self.cost[key]))
        self.row_breaks = m.NewIntVar(0, 2 * (count - 1), "row_breaks")
        m.Add(self.row_breaks == sum(self.row_cost[key] * lit for key, lit in self.arc.items()
                                     if self.row_cost[key]))

        # Bound the breaks by the islands, which in each row are parted by empty slots or breaks
        self.bound_breaks = 0
        row_bound = 0
        for row in ROWS:
            row_fingers = [col.finger(row) for col in columns if col.finger(row)]
            if row_fingers:
                need = len(row_fingers) + least_islands(row_fingers) - 1 - count
                self.bound_breaks = max(self.bound_breaks, need)
                row_bound += max(0, need)
        m.Add(self.breaks >= self.bound_breaks)
        m.Add(self.row_breaks >= row_bound)

        # Number the columns along the order
        self.pos = [m.NewIntVar(0, count - 1, f"pos{c}") for c in range(count)]
        m.AddAllDifferent(self.pos)
        for (c, o), lit in self.start.items():
            m.Add(self.pos[c] == 0).OnlyEnforceIf(lit)
        for (c, o), lit in self.end.items():
            m.Add(self.pos[c] == count - 1).OnlyEnforceIf(lit)
        for c in range(count):
            for d in range(count):
                if c != d:
                    follows = [lit for (a, b), lit in self.arc.items() if a[0] == c and b[0] == d]
                    nxt = m.NewBoolVar(f"next{c},{d}")
                    m.Add(nxt == sum(follows))
                    m.Add(self.pos[d] == self.pos[c] + 1).OnlyEnforceIf(nxt)

        # Order identical columns by index
        classes = {}
        for c, col in enumerate(columns):
            classes.setdefault(col.signature, []).append(c)
        for members in classes.values():
            for a, b in zip(members, members[1:]):
                m.Add(self.pos[a] < self.pos[b])

        # Exclude the mirror image by two columns without a twin, or by one column's half
        lone = sorted(members[0] for members in classes.values() if len(members) == 1)
        if len(lone) >= 2:
            m.Add(self.pos[lone[0]] < self.pos[lone[1]])
        elif lone and count > 1:
            m.Add(2 * self.pos[lone[0]] <= count - 1)
        elif count == 1:
            # A lone column's mirror image is the same column with every finger flipped.
            flippable = [f is not None and f.src != f.drn for f in (columns[0].n, columns[0].p)]
            for o in columns[0].orientations:
                if tuple(x != f for x, f in zip(o, flippable)) < o:
                    m.Add(self.skip[0, o] == 1)

        self.sites = m.NewIntVar(count + 1, 2 * count + 1, "sites")

    def finish(self) -> None:
        self.m.Add(self.sites == len(self.columns) + 1 + self.break_sites * self.breaks)

    @property
    def bound_islands(self) -> int:
        return len(self.columns) + 1 + self.break_sites * self.bound_breaks


def add_end_contact_constraint(pm: PlaceModel) -> None:
    """Separate islands each end in their own contact column: a break adds one site, and the two
    end contacts then stand at least li.1 + li.3 apart."""
    gap = 2 * SITE - 2 * pm.break_offset
    if gap < C2C_LI:
        raise ValueError(f"{pm.cell}: end contacts of a break stand {gap} Magic units apart, "
                         f"under the {C2C_LI} of two li1 lanes")
    pm.break_sites = BREAK_SITES


def add_diffusion_break_constraint(pm: PlaceModel) -> None:
    """The two islands of a break keep diff/tap.3 apart: their end contacts move in toward their
    gates, never closer than a contact may stand to a gate."""
    gates = (1 + pm.break_sites) * SITE
    offset = min(pm.break_offset, (gates - C2C_DIFF) // 2)
    if offset < G2C:
        raise ValueError(f"{pm.cell}: islands of a break {gates} Magic units apart cannot keep "
                         f"diff/tap.3 with their end contacts {G2C} from the gates")
    pm.break_offset = offset


def _add_cut(pm: PlaceModel, key: dict) -> None:
    """Exclude one order of orientation nodes at one width; the same order stays open wider."""
    nodes = [(c, tuple(o)) for c, o in key["nodes"]]
    if sorted(c for c, _ in nodes) != list(range(len(pm.columns))):
        raise ValueError(f"{pm.cell}: a cut names columns {sorted(c for c, _ in nodes)}, "
                         f"not the {len(pm.columns)} of this cell")
    lits = [pm.start[nodes[0]], pm.end[nodes[-1]]]
    lits += [pm.arc[a, b] for a, b in zip(nodes, nodes[1:])]
    wider = pm.m.NewBoolVar("")
    pm.m.Add(pm.sites >= key["sites"] + 1).OnlyEnforceIf(wider)
    pm.m.AddBoolOr([wider] + [x.Not() for x in lits])


def _order(pm: PlaceModel, solver) -> list[tuple[int, tuple[bool, bool]]]:
    key = next(k for k, lit in pm.start.items() if solver.Value(lit))
    out = [key]
    while not solver.Value(pm.end[key]):
        key = next(b for (a, b), lit in pm.arc.items() if a == key and solver.Value(lit))
        out.append(key)
    return out


def read_slots(pm: PlaceModel, solver) -> list[Slot]:
    """The slots of a solution, left to right; a break moves the next gate on by its sites."""
    slots, site, prev = [], 1, None
    for c, o in _order(pm, solver):
        if prev is not None:
            site += 1 + pm.break_sites * pm.cost[prev, (c, o)]
        slots.append(Slot(pm.columns[c], site, o[0], o[1]))
        prev = (c, o)
    return slots


def _solve(pm: PlaceModel, limit: float, name: str) -> tuple[Solve, cp_model.CpSolver]:
    proto = pm.m.Proto()
    variables, constraints = len(proto.variables), len(proto.constraints)
    status, solver = solve(pm.m, limit, pm.cell, name)
    return Solve(name, status, solver.ResponseProto().deterministic_time, variables, constraints), solver


def solve_placement(pm: PlaceModel, limit: float = PLACE_LIMIT) -> Placement:
    """The width in sites first, then the row breaks at that width."""
    pm.finish()
    solves = []

    # Solve the width
    pm.m.Minimize(pm.sites)
    record, solver = _solve(pm, limit, "place:width")
    solves.append(record)
    sites = solver.Value(pm.sites)

    # Solve the row breaks from the width's answer
    pm.m.Add(pm.sites == sites)
    pm.m.ClearHints()
    for lit in list(pm.arc.values()) + list(pm.start.values()) + list(pm.end.values()):
        pm.m.AddHint(lit, solver.Value(lit))
    pm.m.Minimize(pm.row_breaks)
    record, solver = _solve(pm, limit, "place:breaks")
    solves.append(record)

    slots = read_slots(pm, solver)
    if slots[-1].site + 1 != sites:
        raise SolveError(pm.cell, "place:read", f"slots end at site {slots[-1].site} of {sites}", 0.0)

    return Placement(pm.cell, pm.fingers, pm.columns, slots, sites,
                     int(solver.Value(pm.breaks)), int(solver.Value(pm.row_breaks)),
                     len(pm.columns) + 1, pm.bound_islands, pm.break_offset, EDGE_OFFSET, solves)


def solution_key(placement: Placement) -> dict:
    """The placement as a no-good cut reads it: its width and its order of orientation nodes."""
    index = {id(c): i for i, c in enumerate(placement.columns)}
    nodes = [(index[id(s.column)], (s.flip_n, s.flip_p)) for s in placement.slots]
    return {"sites": placement.sites, "nodes": nodes}


def place(circuit: Circuit, limit: float = PLACE_LIMIT, cuts=(), split: bool = True) -> Placement:
    fingers = fingers_of(circuit)
    pm = PlaceModel(circuit.name, fingers, build_columns(fingers, split))
    add_end_contact_constraint(pm)
    add_diffusion_break_constraint(pm)
    for key in cuts:
        _add_cut(pm, key)
    return solve_placement(pm, limit)


def column_id(column: Column) -> str:
    """The N and P finger names of a column, "-" for a missing finger."""
    return f"{column.n.name if column.n else '-'} {column.p.name if column.p else '-'}"


def columns_of_nets(columns: list[Column]) -> dict:
    """Signal net -> indices of the columns that carry it."""
    out = {}
    for k, column in enumerate(columns):
        for f in (column.n, column.p):
            if f is not None:
                for net in (f.gate, f.src, f.drn):
                    if net not in T.POWER_PORTS:
                        out.setdefault(net, set()).add(k)
    return out


def gap_nets(placement: Placement) -> list[int]:
    """Signal nets that cross each gap between neighbouring slots, counted from the slots."""
    nets = columns_of_nets([s.column for s in placement.slots])
    return [sum(1 for ks in nets.values() if min(ks) <= k < max(ks)) for k in range(len(placement.slots) - 1)]


def add_rails_at_edges_constraint(pm: PlaceModel) -> None:
    """The outer contacts of the first and the last column carry VPWR or VGND."""
    for ends, outer in ((pm.start, Finger.left), (pm.end, Finger.right)):
        for (c, o), lit in ends.items():
            column = pm.columns[c]
            if any(f is not None and outer(f, flip) not in RAILS
                   for f, flip in ((column.n, o[0]), (column.p, o[1]))):
                pm.m.Add(lit == 0)


def solve_least_gap(pm: PlaceModel, limit: float = PLACE_LIMIT) -> Placement:
    """The placer's width and breaks, then the fewest signal nets over the worst gap between
    neighbouring columns at that width."""
    placement = solve_placement(pm, limit)
    m, count = pm.m, len(pm.columns)
    nets = [sorted(ks) for ks in columns_of_nets(pm.columns).values() if len(ks) > 1]

    # Mark the gaps each net spans. The span is taken by min and max of the net's positions,
    # which proves the flip-flops' optimum in about half the work of a literal per column and gap.
    worst = m.NewIntVar(0, len(nets), "worst")
    crossing = {k: [] for k in range(count - 1)}
    for i, ks in enumerate(nets):
        first, last = m.NewIntVar(0, count - 1, f"first{i}"), m.NewIntVar(0, count - 1, f"last{i}")
        m.AddMinEquality(first, [pm.pos[c] for c in ks])
        m.AddMaxEquality(last, [pm.pos[c] for c in ks])
        for k in range(count - 1):
            begun, unfinished = m.NewBoolVar(f"begun{i},{k}"), m.NewBoolVar(f"unfinished{i},{k}")
            m.Add(first <= k).OnlyEnforceIf(begun)
            m.Add(first > k).OnlyEnforceIf(begun.Not())
            m.Add(last > k).OnlyEnforceIf(unfinished)
            m.Add(last <= k).OnlyEnforceIf(unfinished.Not())
            lit = m.NewBoolVar(f"crossing{i},{k}")
            m.AddBoolOr([begun.Not(), unfinished.Not(), lit])
            crossing[k].append(lit)

    # Bound every gap by the worst
    for lits in crossing.values():
        m.Add(sum(lits) <= worst)
    m.Minimize(worst)
    record, solver = _solve(pm, limit, "place:gaps")

    # Count the nets again from the slots
    q = dataclasses.replace(placement, slots=read_slots(pm, solver), breaks=int(solver.Value(pm.breaks)),
                            row_breaks=int(solver.Value(pm.row_breaks)), solves=placement.solves + [record])
    counted, solved = max(gap_nets(q), default=0), int(solver.Value(worst))
    if counted != solved or q.slots[-1].site + 1 != q.sites:
        raise SolveError(pm.cell, record.name, record.status, record.work,
                         f"{pm.cell}: the gap solve reads {solved} signal nets over its worst gap "
                         f"and {q.sites} sites, its slots {counted} nets and {q.slots[-1].site + 1} sites")
    return q


def place_order(circuit: Circuit, order: str, limit: float = PLACE_LIMIT) -> Placement:
    """The placer's own order, or that of the fewest nets over the worst gap at the placer's
    width, or the same with VPWR or VGND at both cell edges."""
    if order not in ORDERS:
        raise ValueError(f"{circuit.name}: no placement order {order!r} (orders: {', '.join(ORDERS)})")
    if order == "placer":
        return place(circuit, limit)
    fingers = fingers_of(circuit)
    pm = PlaceModel(circuit.name, fingers, build_columns(fingers))
    add_end_contact_constraint(pm)
    add_diffusion_break_constraint(pm)
    if order == "edges":
        add_rails_at_edges_constraint(pm)
    return solve_least_gap(pm, limit)


def widen(placement: Placement, gap: int) -> Placement:
    """A copy with one empty site in gap `gap`, between slots gap and gap + 1."""
    count = len(placement.slots)
    if isinstance(gap, bool) or not isinstance(gap, int) or not 0 <= gap < count - 1:
        gaps = f"gaps 0 to {count - 2}" if count > 1 else "no gap"
        raise ValueError(f"{placement.cell}: cannot widen gap {gap!r} of {count} slots ({gaps})")
    added = list(placement.added or [0] * count)
    added[gap + 1] += 1
    slots = [dataclasses.replace(s, site=s.site + (k > gap)) for k, s in enumerate(placement.slots)]
    return dataclasses.replace(placement, slots=slots, sites=placement.sites + 1, added=tuple(added),
                               solves=list(placement.solves))


def committed_text(placement: Placement, order: str, header: str) -> str:
    """A committed placement file: the header comment line, the order it was found with, its
    sites and its columns left to right. An empty header leaves the comment out, which only a
    comparison of two placements should ask for."""
    if order not in ORDERS:
        raise ValueError(f"{placement.cell}: no placement order {order!r} (orders: {', '.join(ORDERS)})")
    if "\n" in header or "\r" in header:
        raise ValueError(f"{placement.cell}: the header of a committed placement must be one line")
    lines = [header if header.startswith("#") else f"# {header}"] if header.strip() else []
    lines += [f'order = "{order}"', f"sites = {placement.sites}", "columns = ["]
    for k, s in enumerate(placement.slots):
        lines.append(f"  {{ column = {json.dumps(column_id(s.column))}, flip_n = {str(s.flip_n).lower()}, "
                     f"flip_p = {str(s.flip_p).lower()}, space = {placement.space(k)} }},")
    lines.append("]")
    return "\n".join(lines) + "\n"


def _whole(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def load_committed(path, circuit: Circuit) -> dict:
    """Read and check a committed placement of a circuit, as {"path", "order", "sites",
    "columns"} with the columns left to right as (column id, flip_n, flip_p, space)."""
    path = Path(path)

    def fail(why: str) -> ValueError:
        return ValueError(f"{circuit.name}: committed placement {path}: {why}")

    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as e:
        raise fail(f"cannot read: {e.strerror or e}") from e
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise fail(f"not valid TOML: {e}") from e

    # Check the keys
    def keys(table, expected, at=""):
        missing = [k for k in expected if k not in table]
        if missing:
            raise fail(f"{at}missing key(s) {', '.join(missing)}")
        extra = sorted(set(table) - set(expected))
        if extra:
            raise fail(f"{at}unknown key(s) {', '.join(extra)} (keys: {', '.join(expected)})")
    keys(data, COMMITTED_KEYS)
    order, sites, entries = data["order"], data["sites"], data["columns"]
    if not isinstance(order, str) or order not in ORDERS:
        raise fail(f"order {order!r} is not one of {', '.join(ORDERS)}")
    if not _whole(sites):
        raise fail(f"sites {sites!r} is not a whole number")
    if not isinstance(entries, list):
        raise fail("columns is not a list")

    # Check each column against the cell's own
    columns = {column_id(c): c for c in build_columns(fingers_of(circuit))}
    out, named = [], set()
    for k, entry in enumerate(entries):
        at = f"column {k + 1}"
        if not isinstance(entry, dict):
            raise fail(f"{at} is not a table")
        keys(entry, COMMITTED_COLUMN_KEYS, f"{at}: ")
        name = entry["column"]
        if not isinstance(name, str) or name not in columns:
            raise fail(f"{at}: {name!r} is not a column of the cell (columns: {', '.join(columns)})")
        if name in named:
            raise fail(f"{at}: {name!r} is named twice")
        at = f"{at} ({name})"
        for row, key in (("N", "flip_n"), ("P", "flip_p")):
            flip, f = entry[key], columns[name].finger(row)
            if not isinstance(flip, bool):
                raise fail(f"{at}: {key} {flip!r} is not true or false")
            if flip and f is None:
                raise fail(f"{at}: {key} flips a missing {row} finger")
            if flip and f.src == f.drn:
                raise fail(f"{at}: {key} flips {f.name}, whose source and drain are one net ({f.src})")
        space = entry["space"]
        if not _whole(space) or space < 0:
            raise fail(f"{at}: space {space!r} is not a whole number of sites, 0 or more")
        if space and not out:
            raise fail(f"{at}: space {space} stands at the cell edge; only a gap between columns takes space")
        out.append((name, entry["flip_n"], entry["flip_p"], space))
        named.add(name)
    absent = [name for name in columns if name not in named]
    if absent:
        raise fail(f"column(s) {', '.join(absent)} missing")

    # Count the sites that the order, its breaks and its space give
    given = len(out) + 1 + sum(space for *_, space in out)
    for a, b in zip(out, out[1:]):
        given += BREAK_SITES * (_row_breaks(columns[a[0]], a[1:3], columns[b[0]], b[1:3]) > 0)
    if sites != given:
        raise fail(f"sites {sites} differs from the {given} that its columns, breaks and space take")
    return {"path": str(path), "order": order, "sites": sites, "columns": out}


def place_committed(circuit: Circuit, committed: dict, limit: float = PLACE_LIMIT) -> Placement:
    """A committed order and flips solved by the usual placement model, so that it keeps every
    constraint of a placement found by the placer, then its empty sites added."""
    fingers = fingers_of(circuit)
    pm = PlaceModel(circuit.name, fingers, build_columns(fingers))
    add_end_contact_constraint(pm)
    add_diffusion_break_constraint(pm)
    where = f"committed placement {committed['path']}"

    # Map the committed columns onto the model's nodes
    index = {column_id(c): i for i, c in enumerate(pm.columns)}
    nodes = [(index.get(name), (flip_n, flip_p)) for name, flip_n, flip_p, _ in committed["columns"]]
    if sorted(c for c, _ in nodes if c is not None) != list(range(len(index))) or \
            any(node not in pm.start for node in nodes):
        raise ValueError(f"{circuit.name}: {where} does not hold each column of the cell once "
                         f"in one of its orientations")

    # Fix the order and flips
    pm.m.Add(pm.start[nodes[0]] == 1)
    pm.m.Add(pm.end[nodes[-1]] == 1)
    for a, b in zip(nodes, nodes[1:]):
        pm.m.Add(pm.arc[a, b] == 1)
    try:
        placement = solve_placement(pm, limit)
    except SolveError as e:
        raise SolveError(e.cell, e.model, e.status, e.work,
                         f"{circuit.name}: the placement model ends {e.status} on the {where} "
                         f"(model '{e.model}', {e.work:.3f} work units)") from e
    solved = [(index[column_id(s.column)], (s.flip_n, s.flip_p)) for s in placement.slots]
    if solved != nodes:
        raise ValueError(f"{circuit.name}: the solved order differs from the {where}")

    # Add the committed empty sites
    for k, (*_, space) in enumerate(committed["columns"]):
        for _ in range(space):
            placement = widen(placement, k - 1)
    if placement.sites != committed["sites"]:
        raise ValueError(f"{circuit.name}: the {where} states {committed['sites']} sites, "
                         f"its placement takes {placement.sites}")
    return placement
