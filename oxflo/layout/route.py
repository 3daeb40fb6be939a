"""CP-SAT routing."""
from dataclasses import dataclass

from ortools.sat.python import cp_model

from oxflo import template as T
from oxflo.layout.geometry import Frame, Rect, u
from oxflo.layout.solver import solve

ROUTE_LIMIT = 60.0        # deterministic work units
LENGTH_CAP_FACTOR = 0.6   # cap = factor * sum over nets of (terminals) * (lanes + rows)
COST = {"li": 1, "po": 2, "m1": 3, "licon": 1, "mcon": 3}   # length units per grid step
SPACE_RULE = {"li": "li.3", "po": "poly.2", "m1": "m1.2", "mcon": "ct.2", "licon": "licon.2"}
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


class RouteInfeasible(Exception):
    def __init__(self, cell, work):
        super().__init__(f"{cell}: routing proven INFEASIBLE")
        self.cell, self.work = cell, work


@dataclass
class Elem:
    rects: dict           # layer -> Rect (a via has a rect on several layers: li, po, m1, licon, mcon)


class Grid:
    """Nodes, edges and vias of the routing grid, each with its geometry."""

    def __init__(self, fr: Frame, rules):
        hl = u(rules["li.1"]) // 2
        hp = u(rules["poly.1a"]) // 2
        hm = u(rules["m1.1"]) // 2
        c = u(rules["ct.1"]) // 2
        m1e = u(rules["m1.4"])
        m1d = u(rules["m1.5"])
        pe = u(rules["licon.8"])
        pd = u(rules["licon.8a"])
        le = u(rules["li.5"])
        edge_li = u(rules["li.3"]) // 2
        edge_po = u(rules["poly.2"]) // 2
        edge_m1 = u(rules["m1.2"]) // 2
        W = fr.width
        li_rows, po_rows = list(T.ROUTE_ROWS), list(T.POLY_CONTACT_ROWS)
        self.li_rows, self.po_rows = li_rows, po_rows
        Y = {j: u(T.track_y(j)) for j in range(T.M1_TRACKS)}
        self.Y = Y
        L = fr.lanes
        self.nodes, self.edges = {}, {}   # key -> Elem ; edge key -> (Elem, a, b, cost)

        def ok(lo, hi, half, margin):
            return lo - half >= margin and hi + half <= W - margin

        for i, (lo, hi, cx, px) in enumerate(L):
            for j in li_rows:
                if ok(lo, hi, hl, edge_li):
                    self.nodes["li", i, j] = Elem({"li": Rect(lo - hl, Y[j] - hl, hi + hl, Y[j] + hl)})
                if ok(cx, cx, c + m1d, edge_m1):
                    self.nodes["m1", i, j] = Elem({"m1": Rect(cx - hm, Y[j] - hm, cx + hm, Y[j] + hm)})
            for j in po_rows:
                if ok(px, px, hp, edge_po):
                    self.nodes["po", i, j] = Elem({"po": Rect(px - hp, Y[j] - hp, px + hp, Y[j] + hp)})

        def add_edge(kind, a, b, rects, cost):
            if a in self.nodes and b in self.nodes:
                k = (kind, a, b)
                self.edges[k] = (Elem(rects), a, b, cost)

        for i, (lo, hi, cx, px) in enumerate(L):
            for j in li_rows:
                if i + 1 < len(L):
                    hi2 = L[i + 1][1]
                    add_edge("li", ("li", i, j), ("li", i + 1, j),
                             {"li": Rect(lo - hl, Y[j] - hl, hi2 + hl, Y[j] + hl)}, COST["li"])
                    add_edge("m1", ("m1", i, j), ("m1", i + 1, j),
                             {"m1": Rect(cx - hm, Y[j] - hm, L[i + 1][2] + hm, Y[j] + hm)}, COST["m1"])
                if j + 1 in li_rows:
                    add_edge("li", ("li", i, j), ("li", i, j + 1),
                             {"li": Rect(lo - hl, Y[j] - hl, hi + hl, Y[j + 1] + hl)}, COST["li"])
                # mcon: li1 node to met1 node; li1 covers the cut, met1 pad m1.4/m1.5 around it
                add_edge("mcon", ("li", i, j), ("m1", i, j),
                         {"mcon": Rect(cx - c, Y[j] - c, cx + c, Y[j] + c),
                          "li": Rect(cx - c, Y[j] - c, cx + c, Y[j] + c),
                          "m1": Rect(cx - c - m1d, Y[j] - c - m1e, cx + c + m1d, Y[j] + c + m1e)},
                         COST["mcon"])
            for j in po_rows:
                if i + 1 < len(L):
                    add_edge("po", ("po", i, j), ("po", i + 1, j),
                             {"po": Rect(px - hp, Y[j] - hp, L[i + 1][3] + hp, Y[j] + hp)}, COST["po"])
                if j + 1 in po_rows:
                    add_edge("po", ("po", i, j), ("po", i, j + 1),
                             {"po": Rect(px - hp, Y[j] - hp, px + hp, Y[j + 1] + hp)}, COST["po"])
                # licon on poly: poly pad licon.8 / licon.8a (along y); the li1 pad takes li.5
                # along x ("licon-h") or along y ("licon-v")
                if ok(px, px, c + pe, edge_po):
                    cut = Rect(px - c, Y[j] - c, px + c, Y[j] + c)
                    ppad = Rect(px - c - pe, Y[j] - c - pd, px + c + pe, Y[j] + c + pd)
                    if ok(px, px, c + le, edge_li):
                        add_edge("licon-h", ("po", i, j), ("li", i, j),
                                 {"licon": cut, "po": ppad,
                                  "li": Rect(px - c - le, Y[j] - c, px + c + le, Y[j] + c)}, COST["licon"])
                    if ok(px, px, c, edge_li):
                        add_edge("licon-v", ("po", i, j), ("li", i, j),
                                 {"licon": cut, "po": ppad,
                                  "li": Rect(px - c, Y[j] - c - le, px + c, Y[j] + c + le)}, COST["licon"])


def _fixed_shapes(fr: Frame):
    """(layer, Rect, net) of what placement fixed: contact strips, gate lines, rails."""
    fixed = [("li", col.strip, col.net) for col in fr.columns]
    fixed += [("po", gl.poly, gl.net) for gl in fr.gates]
    rh = u(T.RAIL_HALF)
    for net, y in ((T.GROUND_RAIL, 0), (T.POWER_RAIL, fr.height)):
        for lay in ("li", "m1"):
            fixed.append((lay, Rect(0, y - rh, fr.width, y + rh), net))
    return fixed


def _terminals(fr: Frame, g: Grid, nets):
    """net -> [(terminal id, node keys the terminal owns)], and node key -> owning net. A contact
    column owns the li1 nodes its strip overlaps; a gate line owns the poly nodes it crosses."""
    um = T.DBU_PER_UM
    term = {n: [] for n in nets}
    for k, col in enumerate(fr.columns):
        if col.net in term:
            keys = [key for key, e in g.nodes.items() if key[0] == "li" and e.rects["li"].overlaps(col.strip)]
            if not keys:
                raise LayoutInputError(f"{fr.cell}: contact column at x={col.x / um:.3f} um reaches no li1 node")
            term[col.net].append((("T", "col", k), keys))
    for k, gl in enumerate(fr.gates):
        keys = [key for key, e in g.nodes.items() if key[0] == "po" and e.rects["po"].overlaps(gl.poly)]
        if not keys:
            raise LayoutInputError(f"{fr.cell}: gate line at x={gl.x / um:.3f} um reaches no poly node")
        term[gl.net].append((("T", "gate", k), keys))
    owned = {}
    for n, ts in term.items():
        for _, keys in ts:
            for key in keys:
                if owned.get(key, n) != n:
                    raise LayoutInputError(f"{fr.cell}: node {key} is owned by {owned[key]} and {n}")
                owned[key] = n
    return term, owned


def _net_flow(m, g: Grid, x, n, ts, pin_cands, owned):
    """One net as a connected tree: a flow from its first terminal to every other terminal and
    to one pin access point. Flow runs one way along an arc, and a depth that grows along every
    arc carrying flow forbids cycles, so each used element carries flow to a terminal. Returns
    the length terms, the pin access literals and the net's terminal count."""
    K = len(ts) + (1 if pin_cands is not None else 0)
    arcs = [(a, b, x[n, key], cost, True) for key, (e, a, b, cost) in g.edges.items()]
    arcs += [(tid, key, None, 0, False) for tid, keys in ts for key in keys]
    pins = {}
    if pin_cands is not None:
        for key in pin_cands:
            pa = m.NewBoolVar(f"pin[{n},{key}]")
            pins[key] = pa
            m.AddImplication(pa, x[n, key])
            arcs.append((key, ("P", n), pa, 0, False))
        m.AddExactlyOne(pins.values())
    depth = {}

    def dvar(v):
        if v not in depth:
            depth[v] = m.NewIntVar(0, len(g.nodes) + len(ts) + 2, "")
        return depth[v]

    bal, length = {}, []
    top = max(K - 1, 1)
    for a, b, lit, cost, physical in arcs:
        f1, f2 = m.NewIntVar(0, top, ""), m.NewIntVar(0, top, "")
        on1, on2 = m.NewBoolVar(""), m.NewBoolVar("")
        m.Add(f1 >= 1).OnlyEnforceIf(on1)
        m.Add(f1 == 0).OnlyEnforceIf(on1.Not())
        m.Add(f2 >= 1).OnlyEnforceIf(on2)
        m.Add(f2 == 0).OnlyEnforceIf(on2.Not())
        m.Add(dvar(b) >= dvar(a) + 1).OnlyEnforceIf(on1)
        m.Add(dvar(a) >= dvar(b) + 1).OnlyEnforceIf(on2)
        if lit is None:
            m.Add(f1 + f2 <= K - 1)
        else:
            m.Add(f1 + f2 <= (K - 1) * lit)
            if physical:
                m.Add(f1 + f2 >= lit)
                length.append(cost * lit)
        bal.setdefault(a, []).extend([(f1, -1), (f2, 1)])
        bal.setdefault(b, []).extend([(f1, 1), (f2, -1)])
    ends = [t for t, _ in ts] + ([("P", n)] if pin_cands is not None else [])
    for v, lst in bal.items():
        demand = -(K - 1) if v == ends[0] else (1 if v in ends else 0)
        m.Add(sum(f * s for f, s in lst) == demand)
    # a node is used only with a used element on it (or when a terminal owns it)
    inc = {}
    for key, (e, a, b, cost) in g.edges.items():
        inc.setdefault(a, []).append(x[n, key])
        inc.setdefault(b, []).append(x[n, key])
        m.AddImplication(x[n, key], x[n, a])
        m.AddImplication(x[n, key], x[n, b])
    for key in g.nodes:
        if owned.get(key) != n:
            m.Add(x[n, key] <= sum(inc.get(key, [])))
    return length, pins, K


def _spacing(m, g: Grid, x, nets, fixed, owned, space):
    """Elements of two nets closer than their layer's spacing exclude each other; so do an
    element and a fixed shape of another net; two cuts closer than their spacing exclude each
    other whatever their nets. Returns the elements by layer (for the pin access rule)."""
    by_layer = {}
    for key, e in list(g.nodes.items()) + [(key, t[0]) for key, t in g.edges.items()]:
        for lay, rc in e.rects.items():
            by_layer.setdefault(lay, []).append((key, rc))
    for lay in ("li", "po", "m1"):
        fx = [(rc, n) for (l2, rc, n) in fixed if l2 == lay]
        for key, rc in by_layer.get(lay, []):
            for frc, fn in fx:
                if rc.gap(frc) < space[lay]:
                    for n in nets:
                        if n != fn and owned.get(key) != n:
                            m.Add(x[n, key] == 0)
    for lay, lst in by_layer.items():
        lst.sort(key=lambda t: t[1].x1)
        for ia, (ka, ra) in enumerate(lst):
            for kb, rb in lst[ia + 1:]:
                if rb.x1 - ra.x2 >= space[lay]:
                    break
                if ka == kb or ra.gap(rb) >= space[lay]:
                    continue
                if lay in ("mcon", "licon"):
                    m.AddAtMostOne([x[n, ka] for n in nets] + [x[n, kb] for n in nets])
                elif not _incident(ka, kb, g):
                    for n in nets:
                        others = [x[o, kb] for o in nets if o != n]
                        if others:
                            m.Add(x[n, ka] + sum(others) <= 1)
    return by_layer


def route(fr: Frame, circuit, rules, limit: float = ROUTE_LIMIT) -> Routing:
    g = Grid(fr, rules)
    cell = fr.cell
    m = cp_model.CpModel()
    fixed = _fixed_shapes(fr)
    nets = sorted({c.net for c in fr.columns} | {gl.net for gl in fr.gates}
                  | set(circuit.signal_ports))
    nets = [n for n in nets if n not in POWER]
    term, owned = _terminals(fr, g, nets)
    tracks = {u(t) for t in T.li_x_tracks(fr.width / T.DBU_PER_UM)}
    pin_cands = [key for key in g.nodes if key[0] == "li" and fr.lanes[key[1]][2] in tracks]
    x = {(n, key): m.NewBoolVar(f"x[{n},{key}]") for n in nets for key in list(g.nodes) + list(g.edges)}
    for key, n in owned.items():
        m.Add(x[n, key] == 1)
    for key in g.nodes:
        m.AddAtMostOne(x[n, key] for n in nets)
    # no mcon on a node over a diffusion contact strip (no stacked contacts)
    for key, (e, a, b, cost) in g.edges.items():
        if key[0] == "mcon" and a in owned:
            for n in nets:
                m.Add(x[n, key] == 0)
    length, pinacc, cap = [], {}, 0
    for n in nets:
        has_pin = n in circuit.signal_ports
        ln, pins, K = _net_flow(m, g, x, n, term[n], pin_cands if has_pin else None, owned)
        length += ln
        pinacc.update({(n, key): pa for key, pa in pins.items()})
        cap += int(LENGTH_CAP_FACTOR * K * (len(fr.lanes) + len(g.li_rows)))
    space = {lay: u(rules[SPACE_RULE[lay]]) for lay in SPACE_RULE}
    by_layer = _spacing(m, g, x, nets, fixed, owned, space)
    # pin access: the met1 pad of a via on the access point is clear of other nets' met1
    c, m1d, m1e = u(rules["ct.1"]) // 2, u(rules["m1.5"]), u(rules["m1.4"])
    for (n, key), pa in pinacc.items():
        _, i, j = key
        cx = fr.lanes[i][2]
        pad = Rect(cx - c - m1d, g.Y[j] - c - m1e, cx + c + m1d, g.Y[j] + c + m1e)
        for k2, rc in by_layer.get("m1", []):
            if rc.gap(pad) < space["m1"]:
                for o in nets:
                    if o != n:
                        m.AddImplication(pa, x[o, k2].Not())
    # Cap the wire length instead of minimising it, so a found route is final.
    m.Add(sum(length) <= cap)
    # search: decide element by element, trying 'unused' first (a satisfaction search; the
    # length cap above is the only bound on wire length)
    order = [x[n, k] for n in nets for k in list(g.edges) + list(g.nodes)]
    m.AddDecisionStrategy(order, cp_model.CHOOSE_FIRST, cp_model.SELECT_MIN_VALUE)
    status, sv = solve(m, limit, cell, "route", allow_infeasible=True,
                       fixed_search=True)
    work = sv.ResponseProto().deterministic_time
    # Raise a proof of INFEASIBLE apart from other stops, because the caller rejects the
    # placement on it and places again.
    if status == "INFEASIBLE":
        raise RouteInfeasible(cell, work)
    shapes, cuts, pins = {}, [], {}
    for n in nets:
        for key, e in g.nodes.items():
            if sv.Value(x[n, key]):
                shapes.setdefault(n, []).extend(e.rects.items())
        for key, (e, a, b, cost) in g.edges.items():
            if sv.Value(x[n, key]):
                for lay, rc in e.rects.items():
                    if lay in ("mcon", "licon"):
                        cuts.append(("viali" if lay == "mcon" else "polycont", n, rc))
                    else:
                        shapes.setdefault(n, []).append((lay, rc))
    h = u(rules["li.1"]) // 2
    for (n, key), pa in pinacc.items():
        if sv.Value(pa):
            cx, y = fr.lanes[key[1]][2], g.Y[key[2]]
            pins[n] = Rect(cx - h, y - h, cx + h, y + h)
    # the fixed shapes of each routed net take part in its notch filling
    for lay, rc, n in fixed:
        if n in shapes:
            shapes[n].append((lay, rc))
    total = int(sum(sv.Value(t) for t in length))
    return Routing(cell, fill_notches(shapes, rules), cuts, pins, status, work, total, cap)


def _incident(ka, kb, g: Grid) -> bool:
    """Two elements that share a node: they are one net whenever both are used."""
    def ends(k):
        return {k} if k in g.nodes else {g.edges[k][1], g.edges[k][2]}
    return bool(ends(ka) & ends(kb))


class LayoutInputError(ValueError):
    """A frame the router cannot take (a terminal that reaches no node of the grid)."""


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

