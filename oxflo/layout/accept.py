"""Route acceptance."""
from dataclasses import dataclass

import numpy as np

from oxflo.layout.geometry import Rect, groups
from oxflo.layout.grid import AREA_RULE, DRAWN, POWER, Problem, close_pairs


@dataclass(frozen=True)
class Cut:
    """A notch or area row that the route broke, as a clause on its net's elements: not all of
    `all_of` unless one of `one_of`."""
    net: str
    rule: str
    all_of: tuple
    one_of: tuple
    where: Rect

    def __str__(self):
        return f"{self.rule} of {self.net} at {self.where}"


@dataclass(frozen=True)
class Violation:
    rule: str
    text: str

    def __str__(self):
        return f"{self.rule}: {self.text}"


def check(problem: Problem, used: dict, pin_nodes: dict, m1_cap: int | None = None) -> list:
    """Every row of the grid model that the route `used` (net -> elements) and its pins
    (port -> li1 node) break: a Violation for ownership, spacing, cuts, pins, tracks and a
    terminal left out, a Cut for a loose piece, a width or notch fault of one net's shapes, or
    an area under its minimum."""
    out = []
    grid = problem.grid
    owner = {}
    for n, keys in used.items():
        for key in keys:
            if key in owner and owner[key] != n:
                out.append(Violation("ownership", f"{key} taken by {owner[key]} and {n}"))
            owner[key] = n
            if key not in problem.allowed or n not in problem.allowed[key]:
                out.append(Violation("ownership", f"{n} may not take {key}"))
                continue
            for end in grid.ends(key):
                if end != key and end not in keys:
                    out.append(Violation("connection", f"{key} of {n} ends on {end}, which {n} does not take"))

    # Spacing between nets, and cuts whatever their nets
    for ka, kb in problem.pairs:
        na, nb = owner.get(ka), owner.get(kb)
        if na is not None and nb is not None and na != nb:
            out.append(Violation("spacing", f"{ka} of {na} and {kb} of {nb}"))
    for ka, kb in problem.cut_pairs:
        if ka in owner and kb in owner:
            out.append(Violation("cut", f"{ka} of {owner[ka]} and {kb} of {owner[kb]}"))

    # Pins: one a port, a candidate, with its mcon and met1 pad clear
    for n in problem.ports:
        key = pin_nodes.get(n)
        if key is None:
            out.append(Violation("pin", f"{n} has no pin"))
            continue
        if key not in problem.pins.get(n, []) or key not in used.get(n, set()):
            out.append(Violation("pin", f"{n}'s pin {key} is not a pin position its route takes"))
            continue
        for k2 in problem.pin_keep[key]:
            if k2 in owner:
                out.append(Violation("pin", f"{k2} of {owner[k2]} crowds {n}'s pin at {key}"))

    # met1 tracks
    if m1_cap is not None:
        tracks = {k[2] for k in owner if k in grid.nodes and k[0] == "m1"}
        if len(tracks) > m1_cap:
            out.append(Violation("tracks", f"{len(tracks)} met1 tracks over the cap of {m1_cap}"))

    if any(isinstance(v, Violation) for v in out):
        return out
    for n in problem.nets:
        out += _connection(problem, n, used.get(n, set()), pin_nodes.get(n))
    out += shape_rows(problem, used)
    return out


def _connection(problem: Problem, n, keys, pin) -> list:
    """One connected route per net that reaches every terminal and the pin, with nothing loose."""
    grid = problem.grid
    ends = [("T", n, i) for i in range(len(problem.term.get(n, [])))] + ([("P", n)] if pin else [])
    if len(ends) < 2 and not keys:
        return []
    adj = {}

    def join(a, b):
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)

    for key in keys:
        if key in grid.nodes:
            adj.setdefault(key, set())
        else:
            a, b = grid.ends(key)
            join(a, key)
            join(key, b)
    for i, nodes in enumerate(problem.term.get(n, [])):
        adj.setdefault(("T", n, i), set())
        for key in nodes:
            if key in keys:
                join(("T", n, i), key)
    if pin:
        join(("P", n), pin)
    seen, todo = {ends[0]}, [ends[0]]
    while todo:
        v = todo.pop()
        for w in adj.get(v, ()):
            if w not in seen:
                seen.add(w)
                todo.append(w)
    out = [Violation("connection", f"{n}: {e} is not joined to {ends[0]}") for e in ends if e not in seen]

    # A loose piece is cut off: not all of it unless something joins it
    loose = {k for k in keys if k not in seen}
    while loose:
        first = min(loose, key=repr)
        piece, todo = {first}, [first]
        while todo:
            v = todo.pop()
            for w in adj.get(v, ()):
                if w in loose and w not in piece:
                    piece.add(w)
                    todo.append(w)
        loose -= piece
        nodes = {v for k in piece for v in grid.ends(k)}
        around = {k for k in list(grid.wires) + list(grid.vias)
                  if k not in piece and n in problem.allowed[k] and set(grid.ends(k)) & nodes}
        hull = None
        for k in piece:
            for rc in grid.rects(k).values():
                hull = rc if hull is None else hull.hull(rc)
        out.append(Cut(n, "loose piece", tuple(sorted(piece, key=repr)),
                       tuple(sorted(around, key=repr)), hull))
    return out


def net_shapes(problem: Problem, used: dict) -> dict:
    """(net, layer) -> [(element or None, Rect)]: the drawn shapes of each routed net, with the
    fixed shapes of that net (element None)."""
    grid = problem.grid
    out = {}
    for n, keys in used.items():
        for key in keys:
            for lay, rc in grid.rects(key).items():
                if lay in DRAWN:
                    out.setdefault((n, lay), []).append((key, rc))
    for lay, rc, n in problem.fixed:
        if (n, lay) in out:
            out[n, lay].append((None, rc))
    return out


def shape_rows(problem: Problem, used: dict) -> list:
    """Cuts for the width and notch faults of each net's own shapes and their small areas."""
    out = []
    index = _Index(problem)
    for (n, lay), shapes in sorted(net_shapes(problem, used).items(), key=lambda t: t[0]):
        if n in POWER:
            continue
        shapes = sorted(set(shapes), key=lambda t: (repr(t[0]), t[1].x1, t[1].y1))
        rects = [rc for _, rc in shapes]
        for rule, box in union_faults(rects, problem.width[lay], problem.space[lay]):
            near = {k for k, rc in shapes if k is not None and rc.gap(box) <= 0}
            if not near:
                continue
            fillers = index.touching(lay, n, [box]) - set(used.get(n, ()))
            out.append(Cut(n, f"{lay} {rule}", tuple(sorted(near, key=repr)),
                           tuple(sorted(fillers, key=repr)), box))
        if lay in AREA_RULE:
            out += _areas(problem, n, lay, shapes, index)
    return out


def _edges(rects: list):
    """The boundary of a union of rectangles as merged edges: (vertical, at, lo, hi, side),
    where side is +1 with the material below or to the left of the edge and -1 above or to
    the right of it."""
    xs = sorted({v for r in rects for v in (r.x1, r.x2)})
    ys = sorted({v for r in rects for v in (r.y1, r.y2)})
    xi = {v: i for i, v in enumerate(xs)}
    yi = {v: i for i, v in enumerate(ys)}
    cells = np.zeros((len(xs) + 1, len(ys) + 1), dtype=bool)
    for r in rects:
        cells[xi[r.x1] + 1:xi[r.x2] + 1, yi[r.y1] + 1:yi[r.y2] + 1] = True
    out = []
    for vertical, coords, spans, grid in ((True, xs, ys, cells), (False, ys, xs, cells.T)):
        for i, at in enumerate(coords):
            before, after = grid[i, 1:-1], grid[i + 1, 1:-1]
            run = None
            for j in range(len(spans) - 1):
                side = 1 if before[j] and not after[j] else -1 if after[j] and not before[j] else 0
                if run is not None and (side != run[2] or side == 0):
                    out.append((vertical, at, run[0], run[1], run[2]))
                    run = None
                if side and run is None:
                    run = [spans[j], spans[j + 1], side]
                elif side:
                    run[1] = spans[j + 1]
            if run is not None:
                out.append((vertical, at, run[0], run[1], run[2]))
    return out


def union_faults(rects: list, width: int, space: int) -> list:
    """(rule, box) of each pair of parallel edges of the union of `rects` that face each other
    closer than the rule: across material closer than `width` ("width"), across empty space
    closer than `space` ("notch"). Distances are Euclidean, so edges that face each other only
    corner to corner count too; edges at right angles never do."""
    out = []
    edges = _edges(rects)
    for vertical in (True, False):
        mine = [e for e in edges if e[0] == vertical]
        for e1 in mine:
            for e2 in mine:
                if e2[1] <= e1[1]:
                    continue
                gap = max(e1[2], e2[2]) - min(e1[3], e2[3])
                dist2 = (e2[1] - e1[1]) ** 2 + (gap ** 2 if gap > 0 else 0)
                if e1[4] == -1 and e2[4] == 1:
                    rule, limit = "width", width
                elif e1[4] == 1 and e2[4] == -1:
                    rule, limit = "notch", space
                else:
                    continue
                if dist2 >= limit * limit:
                    continue
                lo, hi = min(e1[2], e2[2]), max(e1[3], e2[3])
                box = Rect(e1[1], lo, e2[1], hi) if vertical else Rect(lo, e1[1], hi, e2[1])
                out.append((rule, box))
    return out


def union_area(rects: list) -> int:
    """Area of a union of rectangles, in Magic units squared."""
    xs = sorted({v for r in rects for v in (r.x1, r.x2)})
    total = 0
    for x1, x2 in zip(xs, xs[1:]):
        spans = sorted((r.y1, r.y2) for r in rects if r.x1 <= x1 and r.x2 >= x2)
        length, top = 0, None
        for y1, y2 in spans:
            if top is None or y1 > top:
                length += y2 - y1
                top = y2
            elif y2 > top:
                length += y2 - top
                top = y2
        total += length * (x2 - x1)
    return total


def _areas(problem: Problem, n, lay, shapes, index) -> list:
    """Cuts for the pieces of a net's layer, joined by touch, under the layer's least area that
    hold no fixed shape."""
    least = problem.area[lay]
    touching = [(i, j) for i, j in close_pairs(shapes, 1) if shapes[i][1].gap(shapes[j][1]) <= 0]
    out = []
    for group in groups(len(shapes), touching):
        members = [shapes[i] for i in group]
        if any(k is None for k, _ in members):
            continue
        rects = [rc for _, rc in members]
        if union_area(rects) >= least:
            continue
        keys = {k for k, _ in members}
        around = index.touching(lay, n, rects) - keys
        hull = rects[0]
        for rc in rects[1:]:
            hull = hull.hull(rc)
        out.append(Cut(n, f"{lay} area", tuple(sorted(keys, key=repr)),
                       tuple(sorted(around, key=repr)), hull))
    return out


class _Index:
    """Elements of each layer by their rectangles, for the clauses of a cut."""

    def __init__(self, problem: Problem):
        self.problem = problem
        self.items = {}
        grid = problem.grid
        for key in list(grid.nodes) + list(grid.vias) + list(grid.wires):
            for lay, rc in grid.rects(key).items():
                if lay in DRAWN:
                    self.items.setdefault(lay, []).append((key, rc))
        self.arr = {lay: np.array([(r.x1, r.y1, r.x2, r.y2) for _, r in items], dtype=np.int64)
                    for lay, items in self.items.items()}

    def touching(self, lay, n, rects) -> set:
        """Elements of `n` that touch or overlap any of `rects`."""
        if lay not in self.arr:
            return set()
        a = self.arr[lay]
        out = set()
        for r in rects:
            hit = np.nonzero((a[:, 0] <= r.x2) & (r.x1 <= a[:, 2]) & (a[:, 1] <= r.y2) & (r.y1 <= a[:, 3]))[0]
            out |= {self.items[lay][k][0] for k in hit
                    if n in self.problem.allowed.get(self.items[lay][k][0], [])}
        return out
