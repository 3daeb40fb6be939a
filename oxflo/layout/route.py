"""CP-SAT routing."""
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from oxflo import template as T
from oxflo.layout.geometry import Frame, Rect, u
from oxflo.layout.solver import SolveError, solve

ROUTE_LIMIT = 60.0          # deterministic work units
M1_TRACK_CAP = 2            # met1 tracks a cell may use; each is an obstruction to the block router
LENGTH_CAP_FACTOR = 1.0     # cap = factor * sum over nets of (terminals - 1) * (width + height)
WINDOW_LANES = 3            # a net may use lanes this far past its terminals
FIXED_SEARCH = False        # the fixed search stopped at its limit where the default proved a case
# Full linearisation and no probing: on the flip-flop pieces these proved INFEASIBLE in a fifth
# of the default's work.
SOLVER_PARAMS = {"linearization_level": 2, "cp_model_probing_level": 0}

# Length of one step in 0.01 um, weighted by layer
WEIGHT = {"li": 1, "po": 2, "m1": 2}
VIA_COST = {"licon": 10, "mcon": 20}
SPACE_RULE = {"li": "li.3", "po": "poly.2", "m1": "m1.2", "licon": "licon.2", "mcon": "ct.2"}
CUTS = ("licon", "mcon")
POWER = T.POWER_PORTS


@dataclass
class Routing:
    cell: str
    shapes: dict          # net -> list of (layer, Rect)
    cuts: list            # (kind, net, Rect): kind "polycont" or "viali"
    pins: dict            # port -> Rect on li1
    status: str
    work: float
    length: int
    cap: int
    m1_tracks: int = 0
    variables: int = 0
    constraints: int = 0
    stubs: int = 0        # poly pads moved off their gate lane


class RouteInfeasible(Exception):
    def __init__(self, cell, work, variables=0, constraints=0):
        super().__init__(f"{cell}: routing proven INFEASIBLE")
        self.cell, self.work = cell, work
        self.variables, self.constraints = variables, constraints


class LayoutInputError(ValueError):
    """A frame the router cannot take (a terminal that reaches no node of the grid)."""


@dataclass
class Grid:
    """Nodes, wire edges and vias of the routing grid, each with its geometry."""
    nodes: dict = field(default_factory=dict)    # key -> {layer: Rect}
    wires: dict = field(default_factory=dict)    # key -> (a, b, cost, {layer: Rect})
    vias: dict = field(default_factory=dict)     # key -> (a, b, cost, {layer: Rect})
    m1_y: dict = field(default_factory=dict)     # track index -> y
    li_y: list = field(default_factory=list)


def build_grid(fr: Frame, rules) -> Grid:
    g = Grid()
    hl = u(rules["li.1"]) // 2
    hp = u(rules["poly.1a"]) // 2
    hm = u(rules["m1.1"]) // 2
    c = u(rules["ct.1"]) // 2
    m1_end, m1_side = u(rules["m1.4"]), u(rules["m1.5"])
    pad_side, pad_end = u(rules["licon.8"]), u(rules["licon.8a"])
    li_end = u(rules["li.5"])
    H = fr.height
    low = u(T.RAIL_HALF) + u(rules["li.3"]) + hl
    m1_y = {j: u(T.track_y(j)) for j in range(1, T.M1_TRACKS - 1)}
    li_y = sorted(set(fr.rows) | {y for y in m1_y.values() if low <= y <= H - low})
    g.m1_y, g.li_y = m1_y, li_y
    X = fr.lanes
    channel = fr.channel.rows

    def box(x, y, h):
        return Rect(x - h, y - h, x + h, y + h)

    # Nodes: li1 everywhere, met1 on its tracks, poly on the channel rows
    for x in X:
        for y in li_y:
            g.nodes["li", x, y] = {"li": box(x, y, hl)}
        for j, y in m1_y.items():
            g.nodes["m1", x, j] = {"m1": box(x, y, hm)}
        for y in channel:
            g.nodes["po", x, y] = {"po": box(x, y, hp)}

    def wire(layer, a, b, cost):
        ra, rb = g.nodes[a][layer], g.nodes[b][layer]
        g.wires[layer, a, b] = (a, b, cost, {layer: ra.hull(rb)})

    # Wires: li1 along every li1 y and lane, met1 along tracks, poly along gate lanes and rows
    for i, x in enumerate(X):
        nxt = X[i + 1] if i + 1 < len(X) else None
        for k, y in enumerate(li_y):
            if nxt is not None:
                wire("li", ("li", x, y), ("li", nxt, y), WEIGHT["li"] * (nxt - x) // 2)
            if k + 1 < len(li_y):
                wire("li", ("li", x, y), ("li", x, li_y[k + 1]), WEIGHT["li"] * (li_y[k + 1] - y) // 2)
        for j in m1_y:
            if nxt is not None:
                wire("m1", ("m1", x, j), ("m1", nxt, j), WEIGHT["m1"] * (nxt - x) // 2)
        for k, y in enumerate(channel):
            if nxt is not None:
                wire("po", ("po", x, y), ("po", nxt, y), WEIGHT["po"] * (nxt - x) // 2)
            if k + 1 < len(channel) and x in fr.gate_lanes:
                wire("po", ("po", x, y), ("po", x, channel[k + 1]), WEIGHT["po"] * (channel[k + 1] - y) // 2)

    # mcon: an li1 node on a met1 track's y, met1 pad m1.4 / m1.5 around the cut
    for x in X:
        for j, y in m1_y.items():
            if ("li", x, y) not in g.nodes:
                continue
            g.vias["mcon", ("li", x, y), ("m1", x, j)] = (
                ("li", x, y), ("m1", x, j), VIA_COST["mcon"],
                {"mcon": box(x, y, c),
                 "m1": Rect(x - c - m1_side, y - c - m1_end, x + c + m1_side, y + c + m1_end)})

    # licon on poly: poly pad licon.8 / licon.8a (the long side along y), li1 pad li.5 along
    # x (licon-h) or along y (licon-v)
    for x in X:
        for y in channel:
            cut = box(x, y, c)
            ppad = Rect(x - c - pad_side, y - c - pad_end, x + c + pad_side, y + c + pad_end)
            for kind, li in (("licon-h", Rect(x - c - li_end, y - c, x + c + li_end, y + c)),
                             ("licon-v", Rect(x - c, y - c - li_end, x + c, y + c + li_end))):
                if li.x1 < hl or li.x2 > fr.width - hl:
                    continue
                g.vias[kind, ("po", x, y), ("li", x, y)] = (
                    ("po", x, y), ("li", x, y), VIA_COST["licon"], {"licon": cut, "po": ppad, "li": li})
    return g


def _fixed_shapes(fr: Frame):
    """(layer, Rect, net) of what placement fixed: contact strips, gate poly, rails."""
    fixed = [("li", s.strip, s.net) for s in fr.strips]
    fixed += [("licon", ct, s.net) for s in fr.strips for ct in s.contacts]
    fixed += [("po", gl.poly, gl.net) for gl in fr.gates]
    rh = u(T.RAIL_HALF)
    for net, y in ((T.GROUND_RAIL, 0), (T.POWER_RAIL, fr.height)):
        for lay in ("li", "m1"):
            fixed.append((lay, Rect(0, y - rh, fr.width, y + rh), net))
    return fixed


def _terminals(fr: Frame, g: Grid):
    """net -> [node keys of each terminal], and node key -> owning net. A contact strip owns the
    li1 nodes of its lane whose centre it covers; a gate owns the poly node its line ends on."""
    term, owned = {}, {}

    def own(net, keys, what):
        if not keys:
            raise LayoutInputError(f"{fr.cell}: {what} reaches no node of the routing grid")
        for key in keys:
            if owned.get(key, net) != net:
                raise LayoutInputError(f"{fr.cell}: node {key} is owned by {owned[key]} and {net}")
            owned[key] = net
        term.setdefault(net, []).append(keys)

    half = u(T.SITE_WIDTH) // 4
    for s in fr.strips:
        lane = min(fr.lanes, key=lambda x: abs(x - s.x))
        if abs(lane - s.x) >= half:
            raise LayoutInputError(f"{fr.cell}: contact at x={s.x / T.DBU_PER_UM:.3f} um is off its lane")
        keys = [("li", lane, y) for y in g.li_y if s.strip.y1 <= y <= s.strip.y2]
        own(s.net, keys, f"contact strip at x={s.x / T.DBU_PER_UM:.3f} um")
    for gl in fr.gates:
        y = fr.channel.rows[0] if gl.row == "N" else fr.channel.rows[-1]
        own(gl.net, [("po", gl.x, y)], f"gate at x={gl.x / T.DBU_PER_UM:.3f} um")
    return term, owned


def _conflicts(g: Grid, fixed, space):
    """Pairs of elements (nodes and vias) closer than a layer's spacing, pairs of cuts closer
    than theirs, and element -> nets of fixed shapes it comes too close to."""
    elems = [(k, r) for k, r in g.nodes.items()] + [(k, v[3]) for k, v in g.vias.items()]
    by_layer = {}
    for key, rects in elems:
        for lay, rc in rects.items():
            by_layer.setdefault(lay, []).append((key, rc))
    pairs, cut_pairs = set(), set()
    for lay, lst in by_layer.items():
        lst.sort(key=lambda t: t[1].x1)
        for ia, (ka, ra) in enumerate(lst):
            for kb, rb in lst[ia + 1:]:
                if rb.x1 - ra.x2 >= space[lay]:
                    break
                if ka == kb or ra.gap(rb) >= space[lay]:
                    continue
                pair = (ka, kb) if repr(ka) < repr(kb) else (kb, ka)
                (cut_pairs if lay in CUTS else pairs).add(pair)
    near = {}
    for lay, rc, net in fixed:
        for key, er in by_layer.get(lay, []):
            if er.gap(rc) < space[lay]:
                near.setdefault(key, set()).add(net)
    return sorted(pairs), sorted(cut_pairs), near


def _ends(g: Grid, key):
    if key in g.vias:
        return {g.vias[key][0], g.vias[key][1]}
    return {key}


@dataclass
class RouteModel:
    model: cp_model.CpModel
    grid: Grid
    x: dict
    nets: list
    term: dict
    owned: dict
    pins: dict
    tracks: dict
    length: list
    cap: int
    fixed: list
    occ: dict = field(default_factory=dict)      # element -> occupancy literal
    flows: dict = field(default_factory=dict)    # net -> [(a, b, element or None, f_ab, f_ba)]


def route(fr: Frame, circuit, rules, limit: float = ROUTE_LIMIT, fixed_search: bool = FIXED_SEARCH,
          m1_cap: int = M1_TRACK_CAP) -> Routing:
    rm = build_model(fr, circuit, rules, m1_cap)
    m, x = rm.model, rm.x
    if fixed_search:
        order = [x[n, k] for n in rm.nets for k in list(rm.grid.wires) + list(rm.grid.vias) + list(rm.grid.nodes)
                 if (n, k) in x]
        m.AddDecisionStrategy(order, cp_model.CHOOSE_FIRST, cp_model.SELECT_MIN_VALUE)
    size = (len(m.Proto().variables), len(m.Proto().constraints))
    try:
        status, sv = solve(m, limit, fr.cell, "route", allow_infeasible=True,
                           fixed_search=fixed_search, params=SOLVER_PARAMS)
    except SolveError as e:
        e.variables, e.constraints = size
        raise
    work = sv.ResponseProto().deterministic_time

    # Raise a proof of INFEASIBLE apart from other stops, because the caller rejects the
    # placement on it and places again.
    if status == "INFEASIBLE":
        raise RouteInfeasible(fr.cell, work, *size)
    return _read(fr, rm.grid, sv, x, rm.nets, rm.term, rm.owned, rm.pins, rm.tracks, rm.length,
                 rm.cap, rules, status, work, size, rm.fixed)


def build_model(fr: Frame, circuit, rules, m1_cap: int = M1_TRACK_CAP) -> RouteModel:
    g = build_grid(fr, rules)
    cell = fr.cell
    m = cp_model.CpModel()
    fixed = _fixed_shapes(fr)
    term, owned = _terminals(fr, g)
    ports = set(circuit.signal_ports)
    nets = sorted((set(term) | ports) - set(POWER))
    for n in ports:
        term.setdefault(n, [])
    space = {lay: u(rules[SPACE_RULE[lay]]) for lay in SPACE_RULE}
    pairs, cut_pairs, near = _conflicts(g, fixed, space)

    # Give each net a window of lanes around its terminals.
    lane_index = {x: i for i, x in enumerate(fr.lanes)}
    window = {}
    for n in nets:
        xs = [lane_index[k[1]] for keys in term[n] for k in keys]
        lo, hi = (min(xs), max(xs)) if xs else (0, len(fr.lanes) - 1)
        window[n] = (fr.lanes[max(0, lo - WINDOW_LANES)], fr.lanes[min(len(fr.lanes) - 1, hi + WINDOW_LANES)])

    def inside(n, key):
        lo, hi = window[n]
        return all(lo <= k[1] <= hi for k in _ends(g, key))

    # Decide which nets may take each element: not a power net's, not near another net's fixed shape.
    elements = list(g.nodes) + list(g.vias)
    allowed = {}
    for key in elements:
        own_nets = {owned[k] for k in _ends(g, key) if k in owned}
        if own_nets & set(POWER) or len(own_nets) > 1:
            allowed[key] = []
            continue
        blocked = near.get(key, set())
        cand = [n for n in nets if inside(n, key) and not (blocked - {n})]
        if own_nets:
            cand = [n for n in cand if n in own_nets]
        allowed[key] = cand
    for key in g.vias:
        a, b = g.vias[key][0], g.vias[key][1]
        allowed[key] = [n for n in allowed[key] if n in allowed[a] and n in allowed[b]]
    x = {}
    for key in elements:
        for n in allowed[key]:
            x[n, key] = m.NewBoolVar("")
    for key in g.wires:
        a, b = g.wires[key][0], g.wires[key][1]
        for n in nets:
            if (n, a) in x and (n, b) in x:
                x[n, key] = m.NewBoolVar("")
    for key, n in owned.items():
        if n in POWER:
            continue
        if (n, key) not in x:
            raise LayoutInputError(f"{cell}: a terminal node {key} of {n} is blocked by a fixed shape")
        m.Add(x[n, key] == 1)

    # Occupancy: one net a node or via at most
    occ = {}
    for key in elements:
        lits = [x[n, key] for n in allowed[key]]
        if lits:
            o = m.NewBoolVar("")
            m.Add(sum(lits) == o)
            occ[key] = o

    # A via or wire is used only with both its ends on the same net
    for key, (a, b, cost, rects) in list(g.vias.items()) + list(g.wires.items()):
        for n in nets:
            if (n, key) in x:
                m.AddImplication(x[n, key], x[n, a])
                m.AddImplication(x[n, key], x[n, b])

    # One cut per grid point
    for key in g.nodes:
        if key[0] == "po":
            here = [occ[v] for v in g.vias if v[1] == key and v in occ]
            if len(here) > 1:
                m.AddAtMostOne(here)

    # Spacing: written once per pair through the occupancy of the second element
    for ka, kb in pairs:
        if ka not in occ or kb not in occ or _ends(g, ka) & _ends(g, kb):
            continue
        common = [n for n in allowed[ka] if (n, kb) in x]
        for n in common:
            m.Add(x[n, ka] + occ[kb] - x[n, kb] <= 1)
        if len(common) < len(allowed[ka]):
            m.Add(occ[ka] - sum(x[n, ka] for n in common) + occ[kb] <= 1)
    for ka, kb in cut_pairs:
        if ka in occ and kb in occ and ka != kb:
            m.AddBoolOr([occ[ka].Not(), occ[kb].Not()])

    # met1 tracks used, capped
    track_used = {j: m.NewBoolVar(f"track{j}") for j in g.m1_y}
    for key in g.nodes:
        if key[0] == "m1" and key in occ:
            m.AddImplication(occ[key], track_used[key[2]])
    m.Add(sum(track_used.values()) <= m1_cap)

    # Nets as trees: a flow from the first terminal to every other terminal and to one pin
    length, pin_lits, cap, flows = [], {}, 0, {}
    for n in nets:
        ts = term[n]
        has_pin = n in ports
        K = len(ts) + (1 if has_pin else 0)
        if K < 2:
            continue
        cap += int(LENGTH_CAP_FACTOR * (K - 1) * (fr.width + fr.height))
        arcs, touch = [], {}
        for key, (a, b, cost, rects) in list(g.wires.items()) + list(g.vias.items()):
            if (n, key) in x:
                arcs.append((a, b, x[n, key], key))
                length.append(cost * x[n, key])
                touch.setdefault(a, []).append(x[n, key])
                touch.setdefault(b, []).append(x[n, key])
        for i, keys in enumerate(ts):
            for key in keys:
                arcs.append((("T", n, i), key, None, None))
        ends = [("T", n, i) for i in range(len(ts))]
        if has_pin:
            pins = {}
            for key in g.nodes:
                if key[0] != "li" or (n, key) not in x or key[1] in fr.gate_lanes:
                    continue
                if key[2] not in g.m1_y.values() or not fr.channel.bottom < key[2] < fr.channel.top:
                    continue
                pins[key] = m.NewBoolVar("")
                m.AddImplication(pins[key], x[n, key])
                arcs.append((key, ("P", n), pins[key], None))
            if not pins:
                raise LayoutInputError(f"{cell}: {n} has no pin position in its window")
            m.AddExactlyOne(pins.values())
            pin_lits[n] = pins
            ends.append(("P", n))
        balance = {}
        for a, b, lit, key in arcs:
            f_ab, f_ba = m.NewIntVar(0, K - 1, ""), m.NewIntVar(0, K - 1, "")
            flows.setdefault(n, []).append((a, b, key, f_ab, f_ba))
            if lit is not None:
                m.Add(f_ab + f_ba <= (K - 1) * lit)
            balance.setdefault(a, []).extend([(f_ab, -1), (f_ba, 1)])
            balance.setdefault(b, []).extend([(f_ab, 1), (f_ba, -1)])
        for v, terms in balance.items():
            demand = -(K - 1) if v == ends[0] else (1 if v in ends else 0)
            m.Add(sum(f * s for f, s in terms) == demand)

        # a node is used only with a used wire or via on it, or when a terminal owns it
        for key in g.nodes:
            if (n, key) in x and owned.get(key) != n:
                m.Add(x[n, key] <= sum(touch.get(key, [])))

    # Pin access: the met1 pad and the cut of an mcon on the pin keep clear of other nets
    for n, pins in pin_lits.items():
        for key, lit in pins.items():
            for k2 in pin_crowders(g, key, rules, space):
                for o in allowed.get(k2, []):
                    if o != n:
                        m.AddImplication(lit, x[o, k2].Not())

    # Cap the wire length instead of minimising it, so a found route is final.
    m.Add(sum(length) <= cap)
    return RouteModel(m, g, x, nets, term, owned, pin_lits, track_used, length, cap, fixed, occ, flows)


def pin_crowders(g: Grid, key, rules, space) -> list:
    """Elements whose met1 or mcon would come too close to the mcon and met1 pad of a pin on
    the li1 node `key`."""
    c, side, end = u(rules["ct.1"]) // 2, u(rules["m1.5"]), u(rules["m1.4"])
    _, px, py = key
    pad = Rect(px - c - side, py - c - end, px + c + side, py + c + end)
    cut = Rect(px - c, py - c, px + c, py + c)
    return [k for k, rects in list(g.nodes.items()) + [(k, v[3]) for k, v in g.vias.items()]
            if ("m1" in rects and rects["m1"].gap(pad) < space["m1"])
            or ("mcon" in rects and rects["mcon"].gap(cut) < space["mcon"])]


def tree_of(adj: dict, ends: set):
    """The nodes and edges of a net's route that join its terminals and pin (`ends`): what is
    reached from them, less the branches that end elsewhere. `adj` maps a node to its (neighbour,
    edge) pairs. Loops that the satisfaction model left apart are never reached, and a trimmed
    branch would leave an li1 or met1 stub under its minimum area."""
    seen, keep = set(ends), set()
    todo = sorted(ends, key=repr)
    while todo:
        v = todo.pop()
        for w, key in adj.get(v, []):
            keep.add(key)
            if w not in seen:
                seen.add(w)
                todo.append(w)

    # Trim leaves that are not ends, until none is left
    degree = {v: sum(1 for _, key in adj.get(v, []) if key in keep) for v in seen}
    leaves = sorted((v for v in seen if v not in ends and degree[v] <= 1), key=repr)
    while leaves:
        v = leaves.pop()
        seen.discard(v)
        for w, key in adj.get(v, []):
            if key in keep:
                keep.discard(key)
                degree[w] -= 1
                if w in seen and w not in ends and degree[w] <= 1:
                    leaves.append(w)
    return seen, keep


def _read(fr, g, sv, x, nets, term, owned, pin_lits, track_used, length, cap, rules, status,
          work, size, fixed) -> Routing:
    used = {key for key in x if sv.Value(x[key])}
    shapes, cuts, pins = {}, [], {}
    stubs = 0
    for n in nets:
        adj = {}
        for key, (a, b, cost, rects) in list(g.wires.items()) + list(g.vias.items()):
            if (n, key) in used:
                adj.setdefault(a, []).append((b, key))
                adj.setdefault(b, []).append((a, key))
        ends = set(k for keys in term.get(n, []) for k in keys)
        for p, lit in pin_lits.get(n, {}).items():
            if sv.Value(lit):
                ends.add(p)
        seen, keep = tree_of(adj, ends)
        lst = []
        for key in seen:
            if key in g.nodes:
                lst.extend(g.nodes[key].items())
        for key in keep:
            rects = (g.wires.get(key) or g.vias[key])[3]
            for lay, rc in rects.items():
                if lay == "licon":
                    cuts.append(("polycont", n, rc))
                    if key[1][1] not in fr.gate_lanes:
                        stubs += 1
                elif lay == "mcon":
                    cuts.append(("viali", n, rc))
                else:
                    lst.append((lay, rc))
        if lst:
            shapes[n] = lst
    h = u(rules["li.1"]) // 2
    for n, pl in pin_lits.items():
        for key, lit in pl.items():
            if sv.Value(lit):
                pins[n] = Rect(key[1] - h, key[2] - h, key[1] + h, key[2] + h)

    # the fixed shapes of each routed net take part in its notch filling
    for lay, rc, n in fixed:
        if n in shapes and lay in ("li", "po", "m1"):
            shapes[n].append((lay, rc))
    total = int(sum(sv.Value(t) for t in length))
    tracks = sum(sv.Value(t) for t in track_used.values())
    return Routing(fr.cell, fill_notches(shapes, rules), cuts, pins, status, work, total, cap,
                   tracks, size[0], size[1], stubs)


def fill_notches(shapes: dict, rules) -> dict:
    """Close gaps narrower than the layer's spacing between shapes of one net (a notch is a
    spacing error even on one net): add the rectangle between two shapes that face each other.
    Shapes that meet only corner to corner get the rectangle spanning both corners' gap."""
    space = {lay: u(rules[SPACE_RULE[lay]]) for lay in ("li", "po", "m1")}
    out = {}
    for net, lst in shapes.items():
        by = {}
        for lay, rc in lst:
            by.setdefault(lay, []).append(rc)
        res = []
        for lay, rects in by.items():
            rects = list(dict.fromkeys(rects))
            changed = True
            while changed:
                changed = False
                for ia in range(len(rects)):
                    for ib in range(ia + 1, len(rects)):
                        a, b = rects[ia], rects[ib]
                        gp = a.gap(b)
                        if not (0 < gp < space[lay]):
                            continue
                        xo = (max(a.x1, b.x1), min(a.x2, b.x2))
                        yo = (max(a.y1, b.y1), min(a.y2, b.y2))
                        if xo[0] < xo[1]:
                            br = Rect(xo[0], min(a.y2, b.y2), xo[1], max(a.y1, b.y1))
                        elif yo[0] < yo[1]:
                            br = Rect(min(a.x2, b.x2), yo[0], max(a.x1, b.x1), yo[1])
                        else:
                            br = Rect(min(a.x2, b.x2), min(a.y2, b.y2), max(a.x1, b.x1), max(a.y1, b.y1))
                        if br.x1 >= br.x2 or br.y1 >= br.y2 or br in rects:
                            continue
                        rects.append(br)
                        changed = True
                        break
                    if changed:
                        break
            res += [(lay, r) for r in rects]
        out[net] = res
    return out
