"""CP-SAT placement."""
from dataclasses import dataclass, field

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
            fr = [col.finger(row) for col in columns if col.finger(row)]
            if fr:
                need = len(fr) + least_islands(fr) - 1 - count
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
    pm.break_sites = 1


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


def _order(pm: PlaceModel, sv) -> list[tuple[int, tuple[bool, bool]]]:
    key = next(k for k, lit in pm.start.items() if sv.Value(lit))
    out = [key]
    while not sv.Value(pm.end[key]):
        key = next(b for (a, b), lit in pm.arc.items() if a == key and sv.Value(lit))
        out.append(key)
    return out


def read_slots(pm: PlaceModel, sv) -> list[Slot]:
    """The slots of a solution, left to right; a break moves the next gate on by its sites."""
    slots, site, prev = [], 1, None
    for c, o in _order(pm, sv):
        if prev is not None:
            site += 1 + pm.break_sites * pm.cost[prev, (c, o)]
        slots.append(Slot(pm.columns[c], site, o[0], o[1]))
        prev = (c, o)
    return slots


def _solve(pm: PlaceModel, limit: float, name: str) -> tuple[Solve, cp_model.CpSolver]:
    proto = pm.m.Proto()
    variables, constraints = len(proto.variables), len(proto.constraints)
    status, sv = solve(pm.m, limit, pm.cell, name)
    return Solve(name, status, sv.ResponseProto().deterministic_time, variables, constraints), sv


def solve_placement(pm: PlaceModel, limit: float = PLACE_LIMIT) -> Placement:
    """The width in sites first, then the row breaks at that width."""
    pm.finish()
    solves = []

    # Solve the width
    pm.m.Minimize(pm.sites)
    record, sv = _solve(pm, limit, "place:width")
    solves.append(record)
    sites = sv.Value(pm.sites)

    # Solve the row breaks from the width's answer
    pm.m.Add(pm.sites == sites)
    pm.m.ClearHints()
    for lit in list(pm.arc.values()) + list(pm.start.values()) + list(pm.end.values()):
        pm.m.AddHint(lit, sv.Value(lit))
    pm.m.Minimize(pm.row_breaks)
    record, sv = _solve(pm, limit, "place:breaks")
    solves.append(record)

    slots = read_slots(pm, sv)
    if slots[-1].site + 1 != sites:
        raise SolveError(pm.cell, "place:read", f"slots end at site {slots[-1].site} of {sites}", 0.0)

    return Placement(pm.cell, pm.fingers, pm.columns, slots, sites,
                     int(sv.Value(pm.breaks)), int(sv.Value(pm.row_breaks)),
                     len(pm.columns) + 1, pm.bound_islands, pm.break_offset, EDGE_OFFSET, solves)


def solution_key(p: Placement) -> dict:
    """The placement as a no-good cut reads it: its width and its order of orientation nodes."""
    index = {id(c): i for i, c in enumerate(p.columns)}
    nodes = [(index[id(s.column)], (s.flip_n, s.flip_p)) for s in p.slots]
    return {"sites": p.sites, "nodes": nodes}


def place(circuit: Circuit, limit: float = PLACE_LIMIT, cuts=(), split: bool = True) -> Placement:
    fingers = fingers_of(circuit)
    pm = PlaceModel(circuit.name, fingers, build_columns(fingers, split))
    add_end_contact_constraint(pm)
    add_diffusion_break_constraint(pm)
    for key in cuts:
        _add_cut(pm, key)
    return solve_placement(pm, limit)
