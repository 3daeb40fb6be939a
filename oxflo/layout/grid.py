"""Routing grid and problem."""
from dataclasses import dataclass, field

import numpy as np

from oxflo import template as T
from oxflo.layout.access import stacked_pad
from oxflo.layout.geometry import Frame, Rect, u

# li1 lanes and rows every LI_STEP: it divides the 0.48 um site and puts two nets' li1 at
# li.1 + li.3 (0.34 um) rounded up to 0.36 um. 0.06 um gives the same pitch, and CP-SAT then
# took sixteen times the work to prove oxf_buf_x2's least cost, over the routing limit.
LI_STEP = 0.12
WINDOW = 0.72               # um a net may run past its outermost terminals
M1_TRACKS = tuple(range(1, T.M1_TRACKS - 1))     # signal tracks, 1 at 0.555 um to 7 at 2.775 um

# Cost of a wire per Magic unit (0.005 um) of its length, by layer, and of a via
WEIGHT = {"li": 1, "po": 2, "m1": 2}
VIA_COST = {"licon": 20, "mcon": 40}
BESIDE_COST = 20            # an li1 node beside its own net's strip, off the strip's lane
SPACE_RULE = {"li": "li.3", "po": "poly.2", "m1": "m1.2", "licon": "licon.2", "mcon": "ct.2"}
AREA_RULE = {"li": "li.6", "m1": "m1.6"}
# Width rules: two shapes of one net that overlap without one spanning the other leave a step,
# whose facing edges keep this much apart.
WIDTH_RULE = {"li": "li.1", "po": "poly.1a", "m1": "m1.1"}
CUTS = ("licon", "mcon")
DRAWN = ("li", "po", "m1")
POWER = T.POWER_PORTS


class LayoutInputError(ValueError):
    """A frame the router cannot take (a terminal that reaches no node of the grid)."""


@dataclass
class Grid:
    """Nodes, wire edges and vias of the routing grid, each with its geometry."""
    nodes: dict = field(default_factory=dict)    # key -> {layer: Rect}
    wires: dict = field(default_factory=dict)    # key -> (a, b, cost, {layer: Rect})
    vias: dict = field(default_factory=dict)     # key -> (a, b, cost, {layer: Rect})
    m1_y: dict = field(default_factory=dict)     # track index -> y
    li_x: list = field(default_factory=list)
    li_y: list = field(default_factory=list)
    po_y: list = field(default_factory=list)     # the channel rows
    gate_end: dict = field(default_factory=dict) # (x, row) of an ended gate -> its end node

    def rects(self, key) -> dict:
        if key in self.nodes:
            return self.nodes[key]
        return (self.wires.get(key) or self.vias[key])[3]

    def ends(self, key) -> tuple:
        if key in self.nodes:
            return (key,)
        a, b = (self.wires.get(key) or self.vias[key])[:2]
        return (a, b)


def _steps(first: int, last: int, step: int) -> list[int]:
    return list(range(first, last + 1, step)) if last >= first else []


def _lattice(first: int, last: int, step: int, fixed: set) -> list[int]:
    """The points at `step` from `first` to `last`, less those within half a step of a point of
    `fixed`, with `fixed`."""
    keep = [v for v in _steps(first, last, step) if all(2 * abs(v - f) >= step for f in fixed)]
    return sorted(set(keep) | fixed)


def li_lanes(frame: Frame, rules) -> list[int]:
    """x of the li1 lanes: every LI_STEP from x = 0, which takes in the 0.24 um lanes of pins,
    poly pads and mcon, li.3 / 2 clear of each cell edge, and through every contact strip, so
    that a route meets a strip in line with it."""
    step = u(LI_STEP)
    edge = u(rules["li.3"]) // 2 + u(rules["li.1"]) // 2
    first = -(-edge // step) * step
    return sorted(set(_steps(first, frame.width - first, step)) | {s.x for s in frame.strips})


def li_rows(frame: Frame, rules, m1_y: dict) -> list[int]:
    """y of the li1 rows: every LI_STEP from li.3 above the ground rail's li1 to as far below
    the power rail's, with the frame's rows and every met1 track's y."""
    step = u(LI_STEP)
    low = u(T.RAIL_HALF) + u(rules["li.3"]) + u(rules["li.1"]) // 2
    high = frame.height - low
    fixed = {y for y in list(frame.rows) + list(m1_y.values()) if low <= y <= high}
    return _lattice(low, high, step, fixed)


def pad_rows(frame: Frame, rules) -> list[int]:
    """The channel rows that may hold a poly contact: its cut licon.14 clear of the N cap and
    licon.9 + psdm.5a clear of the P cap, as Magic's rules ask of a poly contact beside
    P diffusion."""
    c = u(rules["licon.1"]) // 2
    n_side = u(rules["licon.14"])
    p_side = u(rules["licon.9"]) + u(rules["psdm.5a"])
    ch = frame.channel
    return [y for y in ch.rows if y - c - ch.bottom >= n_side and ch.top - (y + c) >= p_side]


def build_grid(frame: Frame, rules) -> Grid:
    grid = Grid()
    hl = u(rules["li.1"]) // 2
    hp = u(rules["poly.1a"]) // 2
    hm = u(rules["m1.1"]) // 2
    c = u(rules["ct.1"]) // 2
    cl = u(rules["licon.1"]) // 2
    m1_end, m1_side = u(rules["m1.4"]), u(rules["m1.5"])
    pad_side, pad_end = u(rules["licon.8"]), u(rules["licon.8a"])
    li_end = u(rules["li.5"])
    site = u(T.SITE_WIDTH)
    grid.m1_y = {j: u(T.track_y(j)) for j in M1_TRACKS}
    grid.li_x = li_lanes(frame, rules)
    grid.li_y = li_rows(frame, rules, grid.m1_y)
    grid.po_y = list(frame.channel.rows)
    lanes = frame.lanes

    def box(x, y, h):
        return Rect(x - h, y - h, x + h, y + h)

    def wire(layer, a, b, cost):
        ra, rb = grid.nodes[a][layer], grid.nodes[b][layer]
        grid.wires[layer, a, b] = (a, b, cost, {layer: ra.hull(rb)})

    # li1: a node at every lane and row, wires between neighbours
    for x in grid.li_x:
        for y in grid.li_y:
            grid.nodes["li", x, y] = {"li": box(x, y, hl)}
    for i, x in enumerate(grid.li_x):
        for k, y in enumerate(grid.li_y):
            if i + 1 < len(grid.li_x):
                nx = grid.li_x[i + 1]
                wire("li", ("li", x, y), ("li", nx, y), WEIGHT["li"] * (nx - x))
            if k + 1 < len(grid.li_y):
                ny = grid.li_y[k + 1]
                wire("li", ("li", x, y), ("li", x, ny), WEIGHT["li"] * (ny - y))

    # met1: nodes on the tracks at the 0.24 um lanes, wires along the tracks
    for x in lanes:
        for j, y in grid.m1_y.items():
            grid.nodes["m1", x, j] = {"m1": box(x, y, hm)}
    for x, nx in zip(lanes, lanes[1:]):
        for j in grid.m1_y:
            wire("m1", ("m1", x, j), ("m1", nx, j), WEIGHT["m1"] * (nx - x))

    # poly: nodes on the channel rows at the 0.24 um lanes; rows join neighbouring lanes, and a
    # gate lane without straight gate poly joins its rows
    rows = grid.po_y
    for x in lanes:
        for y in rows:
            grid.nodes["po", x, y] = {"po": box(x, y, hp)}
    for x, nx in zip(lanes, lanes[1:]):
        for y in rows:
            wire("po", ("po", x, y), ("po", nx, y), WEIGHT["po"] * (nx - x))
    gate_x = [x for x in lanes if x % site == 0]
    for x in gate_x:
        if x in frame.straight:
            continue
        for y, ny in zip(rows, rows[1:]):
            wire("po", ("po", x, y), ("po", x, ny), WEIGHT["po"] * (ny - y))

    # An ended gate's end node, joined to the nearest channel row
    for gate in frame.gates:
        if gate.straight:
            continue
        if gate.row == "N":
            y, row = gate.poly.y2 - hp, rows[0]
        else:
            y, row = gate.poly.y1 + hp, rows[-1]
        grid.nodes["po", gate.x, y] = {"po": box(gate.x, y, hp)}
        grid.gate_end[gate.x, gate.row] = ("po", gate.x, y)
        a, b = sorted((("po", gate.x, y), ("po", gate.x, row)), key=lambda k: k[2])
        wire("po", a, b, WEIGHT["po"] * abs(row - y))

    # mcon: an li1 node on a met1 track's y, met1 pad m1.4 / m1.5 around the cut
    for x in lanes:
        for j, y in grid.m1_y.items():
            if ("li", x, y) not in grid.nodes:
                continue
            grid.vias["mcon", x, j] = (
                ("li", x, y), ("m1", x, j), VIA_COST["mcon"],
                {"mcon": box(x, y, c),
                 "m1": Rect(x - c - m1_side, y - c - m1_end, x + c + m1_side, y + c + m1_end)})

    # licon on poly: poly pad licon.8 / licon.8a (the long side along y), li1 pad li.5 along x
    # (h) or along y (v). A pad stands on a gate lane, or on a contact lane as a stub whose
    # poly reaches the gate lane beside it (a narrower join would leave a poly.2 notch).
    pads = pad_rows(frame, rules)
    for x in lanes:
        sides = [0] if x % site == 0 else [s for s in (-1, 1) if 0 < x + s * site // 2 < frame.width]
        for y in pads:
            if ("li", x, y) not in grid.nodes:
                continue
            cut = box(x, y, cl)
            ppad = Rect(x - cl - pad_side, y - cl - pad_end, x + cl + pad_side, y + cl + pad_end)
            for kind, li in (("h", Rect(x - cl - li_end, y - cl, x + cl + li_end, y + cl)),
                             ("v", Rect(x - cl, y - cl - li_end, x + cl, y + cl + li_end))):
                if li.x1 < hl or li.x2 > frame.width - hl:
                    continue
                for side in sides:
                    gx = x + side * site // 2
                    poly = ppad.hull(Rect(gx - hp, ppad.y1, gx + hp, ppad.y2))
                    grid.vias["licon", kind, side, x, y] = (
                        ("po", gx, y), ("li", x, y), VIA_COST["licon"],
                        {"licon": cut, "po": poly, "li": li})
    return grid


def fixed_shapes(frame: Frame, rules) -> list:
    """(layer, Rect, net) of what placement fixed: contact strips and their contacts, gate poly,
    rails and the rails' mcon."""
    fixed = [("li", s.strip, s.net) for s in frame.strips]
    fixed += [("licon", ct, s.net) for s in frame.strips for ct in s.contacts]
    fixed += [("po", gate.poly, gate.net) for gate in frame.gates]
    rh = u(T.RAIL_HALF)
    c = u(rules["ct.1"]) // 2
    for net, y in ((T.GROUND_RAIL, 0), (T.POWER_RAIL, frame.height)):
        for lay in ("li", "m1"):
            fixed.append((lay, Rect(0, y - rh, frame.width, y + rh), net))
        for x in T.li_x_tracks(frame.width / T.DBU_PER_UM):
            fixed.append(("mcon", Rect(u(x) - c, y - c, u(x) + c, y + c), net))
    return fixed


def terminals(frame: Frame, grid: Grid):
    """net -> [node keys of each terminal], and node key -> owning net. A contact strip owns the
    li1 nodes whose centre it covers; a straight gate owns its poly nodes on the channel rows,
    and an ended gate its end node."""
    term, owned = {}, {}

    def own(net, keys, what):
        if not keys:
            raise LayoutInputError(f"{frame.cell}: {what} reaches no node of the routing grid")
        for key in keys:
            if owned.get(key, net) != net:
                raise LayoutInputError(f"{frame.cell}: node {key} is owned by {owned[key]} and {net}")
            owned[key] = net
        term.setdefault(net, []).append(keys)

    for s in frame.strips:
        r = s.strip
        keys = [("li", x, y) for x in grid.li_x if r.x1 <= x <= r.x2 for y in grid.li_y if r.y1 <= y <= r.y2]
        own(s.net, keys, f"contact strip at x={s.x / T.DBU_PER_UM:.3f} um")
    for gate in frame.gates:
        if gate.straight:
            keys = [("po", gate.x, y) for y in grid.po_y]
        else:
            keys = [grid.gate_end[gate.x, gate.row]]
        own(gate.net, keys, f"gate at x={gate.x / T.DBU_PER_UM:.3f} um")
    return term, owned


def gaps(rects: np.ndarray, r: Rect) -> np.ndarray:
    """Euclidean gap of each rectangle in `rects` (n x 4) to `r`; zero or negative where they
    touch or overlap."""
    dx = np.maximum(r.x1 - rects[:, 2], rects[:, 0] - r.x2)
    dy = np.maximum(r.y1 - rects[:, 3], rects[:, 1] - r.y2)
    both = (dx > 0) & (dy > 0)
    return np.where(both, np.hypot(np.maximum(dx, 0), np.maximum(dy, 0)), np.maximum(dx, dy))


def close_pairs(items: list, reach: int) -> list[tuple[int, int]]:
    """Index pairs (i, j), i < j, of (key, Rect) items closer than `reach`."""
    if not items:
        return []
    arr = np.array([(r.x1, r.y1, r.x2, r.y2) for _, r in items], dtype=np.int64)
    order = np.argsort(arr[:, 0], kind="stable")
    arr_sorted = arr[order]
    x1 = arr_sorted[:, 0]
    out = []
    for pos in range(len(order)):
        a = arr_sorted[pos]
        stop = np.searchsorted(x1, a[2] + reach, side="left")
        if stop <= pos + 1:
            continue
        rest = arr_sorted[pos + 1:stop]
        near = np.nonzero(gaps(rest, Rect(*a)) < reach)[0]
        i = order[pos]
        for k in near:
            j = order[pos + 1 + k]
            out.append((i, j) if i < j else (j, i))
    return sorted(out)


@dataclass
class Problem:
    """What every router of a frame shares: the grid, the terminals, the elements each net may
    take, the spacing pairs between elements and the pin candidates."""
    frame: Frame
    grid: Grid
    fixed: list
    term: dict
    owned: dict
    nets: list
    ports: list
    allowed: dict            # element (node, via or wire) -> nets that may take it
    pairs: list              # (a, b): elements of one layer closer than its spacing
    cut_pairs: list          # (a, b): cuts closer than theirs, whatever their nets
    pins: dict               # port -> [li1 nodes it may take as its pin]
    beside: set              # (net, li1 node) beside that net's own strip, off its lane
    pin_keep: dict           # pin node -> elements whose met1 or mcon would crowd its access
    space: dict              # layer -> spacing, Magic units
    width: dict              # layer -> width, Magic units
    area: dict               # layer -> least area, Magic units squared

    def arity(self, n) -> int:
        """Terminals plus the pin: the ends that a net's route joins."""
        return len(self.term.get(n, [])) + (1 if n in self.pins else 0)


def build_problem(frame: Frame, circuit, rules) -> Problem:
    grid = build_grid(frame, rules)
    fixed = fixed_shapes(frame, rules)
    term, owned = terminals(frame, grid)
    ports = list(circuit.signal_ports)
    nets = sorted((set(term) | set(ports)) - set(POWER))
    for n in ports:
        term.setdefault(n, [])
    space = {lay: u(rules[SPACE_RULE[lay]]) for lay in SPACE_RULE}

    # Elements by layer; wires take part only in the nearness of fixed shapes
    elements = list(grid.nodes) + list(grid.vias)
    by_layer = {}
    for key in elements:
        for lay, rc in grid.rects(key).items():
            by_layer.setdefault(lay, []).append((key, rc))
    wires_by_layer = {}
    for key, (a, b, cost, rects) in grid.wires.items():
        for lay, rc in rects.items():
            wires_by_layer.setdefault(lay, []).append((key, rc))

    # Pairs closer than their layer's spacing; elements that share an end always overlap
    pairs, cut_pairs = set(), set()
    for lay, items in by_layer.items():
        for i, j in close_pairs(items, space[lay]):
            ka, kb = items[i][0], items[j][0]
            if ka == kb:
                continue
            pair = (ka, kb) if repr(ka) < repr(kb) else (kb, ka)
            if lay in CUTS:
                cut_pairs.add(pair)
            elif not set(grid.ends(ka)) & set(grid.ends(kb)):
                pairs.add(pair)

    # Nets of the fixed shapes each element comes too close to; a cut too close to a fixed cut
    # is closed to every net
    near = {}
    for lay in set(by_layer) | set(wires_by_layer):
        items = by_layer.get(lay, []) + wires_by_layer.get(lay, [])
        if not items:
            continue
        arr = np.array([(r.x1, r.y1, r.x2, r.y2) for _, r in items], dtype=np.int64)
        for flay, rc, net in fixed:
            if flay != lay:
                continue
            for k in np.nonzero(gaps(arr, rc) < space[lay])[0]:
                near.setdefault(items[k][0], set()).add("*" if lay in CUTS else net)

    # Window of each net around its terminals
    window = {}
    for n in nets:
        xs = [k[1] for keys in term[n] for k in keys]
        lo, hi = (min(xs), max(xs)) if xs else (0, frame.width)
        window[n] = (lo - u(WINDOW), hi + u(WINDOW))

    def inside(n, key):
        lo, hi = window[n]
        return all(lo <= k[1] <= hi for k in grid.ends(key))

    # Nets that may take each node and via: none on a power net's or two nets' terminal, none
    # near another net's fixed shape, only the owner on a terminal
    allowed = {}
    for key in elements:
        own_nets = {owned[k] for k in grid.ends(key) if k in owned}
        blocked = near.get(key, set())
        if own_nets & set(POWER) or len(own_nets) > 1 or "*" in blocked:
            allowed[key] = []
            continue
        cand = [n for n in nets if inside(n, key) and not (blocked - {n})]
        if own_nets:
            cand = [n for n in cand if n in own_nets]
        allowed[key] = cand
    # An li1 node beside its own net's strip, off the strip's lane, may leave a notch or a
    # step; the router's cost steers away from such nodes
    beside = set()
    li_nodes = [(k, grid.nodes[k]["li"]) for k in grid.nodes if k[0] == "li" and k not in owned]
    li_arr = np.array([(r.x1, r.y1, r.x2, r.y2) for _, r in li_nodes], dtype=np.int64)
    for s in frame.strips:
        if s.net in POWER:
            continue
        r = s.strip
        for i in np.nonzero(gaps(li_arr, r) < space["li"])[0]:
            key, rc = li_nodes[i]
            if s.net in allowed[key] and (rc.x1, rc.x2) != (r.x1, r.x2):
                beside.add((s.net, key))
    for key in grid.vias:
        a, b = grid.vias[key][:2]
        allowed[key] = [n for n in allowed[key] if n in allowed[a] and n in allowed[b]]
    for key, (a, b, cost, rects) in grid.wires.items():
        blocked = near.get(key, set())
        allowed[key] = [n for n in allowed[a] if n in allowed[b] and not (blocked - {n})]
    for key, n in owned.items():
        if n not in POWER and n not in allowed[key]:
            raise LayoutInputError(f"{frame.cell}: a terminal node {key} of {n} is blocked by a fixed shape")

    # Pins: li1 on an li1 x-track at the y of a met1 track inside the channel
    tracks_x = {u(x) for x in T.li_x_tracks(frame.width / T.DBU_PER_UM)}
    track_y = {y for y in grid.m1_y.values() if frame.channel.bottom < y < frame.channel.top}
    pins = {}
    for n in ports:
        cand = [k for k in grid.nodes if k[0] == "li" and k[1] in tracks_x and k[2] in track_y
                and n in allowed[k]]
        if not cand:
            raise LayoutInputError(f"{frame.cell}: {n} has no pin position in its window")
        pins[n] = sorted(cand)
    crowd = [(lay, k, r) for lay in ("m1", "mcon") for k, r in by_layer.get(lay, [])]
    pin_keep = {key: pin_crowders(key, rules, space, crowd)
                for key in sorted({k for cand in pins.values() for k in cand})}
    width = {lay: u(rules[WIDTH_RULE[lay]]) for lay in WIDTH_RULE}
    area = {lay: round(rules[AREA_RULE[lay]] / T.GRID ** 2) for lay in AREA_RULE}
    return Problem(frame, grid, fixed, term, owned, nets, ports, allowed, sorted(pairs), sorted(cut_pairs),
                   pins, beside, pin_keep, space, width, area)


def pin_crowders(key, rules, space, crowd) -> list:
    """Elements of `crowd` ((element, Rect) on met1 or mcon) that would come too close to the
    mcon of a pin on the li1 node `key`, or to the met1 pad of that mcon with a via1 stacked on
    it, whatever their net."""
    c = u(rules["ct.1"]) // 2
    _, px, py = key
    near = {"m1": stacked_pad(px, py, rules), "mcon": Rect(px - c, py - c, px + c, py + c)}
    return sorted({k for lay, k, r in crowd if r.gap(near[lay]) < space[lay]}, key=repr)
