"""Negotiated routing search."""
import heapq
from dataclasses import dataclass, field

from oxflo.layout import accept as A
from oxflo.layout.grid import Problem
from oxflo.layout.solver import SolveError

ROUNDS = 200            # rip-up rounds, a count
GROWTH = 1.3            # present-congestion factor per round
PRESENT_MAX = 1e4       # cap of that factor, so every path cost stays finite
CONGESTION = 30         # cost of a node or via, times its congestion
M1_WEIGHT = 10          # met1 wires and mcon cost this many times their grid cost
FILL_PASSES = 4         # passes that close a notch or small area with one of the net's elements
NO_ROUTE = "NO ROUTE FOUND"


class NoRouteFound(SolveError):
    """A search that ended with conflicts. It proves nothing about the placement."""

    def __init__(self, cell: str, rounds: int, conflicts: int, nets: list):
        super().__init__(cell, "search", NO_ROUTE, 0.0,
                         f"{cell}: no route found in {rounds} rounds of the search; "
                         f"{conflicts} elements left in conflict, on {', '.join(nets) or 'no net'}; "
                         f"this proves nothing about the placement, and no layout is written")
        self.rounds, self.conflicts, self.nets = rounds, conflicts, nets


class SearchBroken(SolveError):
    """A conflict-free search route that breaks a row of the grid model."""

    def __init__(self, cell: str, found: list):
        super().__init__(cell, "search", "BROKEN", 0.0,
                         f"{cell}: the search's conflict-free route breaks {len(found)} rows of "
                         f"the grid model, first {found[0]}")
        self.found = found


@dataclass
class Search:
    cell: str
    used: dict                  # net -> elements of its route
    pin_nodes: dict             # port -> li1 node of its pin
    conflicts: set              # elements in conflict after the last round; empty when routed
    nets: list                  # nets on those elements
    rounds: int
    per_round: list = field(default_factory=list)   # conflicts after each round
    fills: int = 0              # elements added to close notches and small areas
    tracks: list = field(default_factory=list)      # met1 tracks used

    @property
    def routed(self) -> bool:
        return not self.conflicts


def _adjacency(problem: Problem):
    adj = {}
    grid = problem.grid
    for key, (a, b, cost, _) in list(grid.wires.items()) + list(grid.vias.items()):
        if key[0] in ("m1", "mcon"):
            cost *= M1_WEIGHT
        adj.setdefault(a, []).append((b, key, cost))
        adj.setdefault(b, []).append((a, key, cost))
    return adj


def _neighbours(pairs) -> dict:
    out = {}
    for a, b in pairs:
        out.setdefault(a, set()).add(b)
        out.setdefault(b, set()).add(a)
    return out


def used_of(problem: Problem, routes: dict) -> tuple[dict, dict]:
    """(net -> elements, port -> pin node) of the search's routes. A net starts from every node
    its first terminal owns; those that no wire or via of the route meets are left out."""
    grid = problem.grid
    used, pins = {}, {}
    for n, es in routes.items():
        met = {v for e in es if e[0] != "PIN" and e not in grid.nodes for v in grid.ends(e)}
        for e in es:
            if e[0] == "PIN":
                pins[n] = e[1]
            elif e not in grid.nodes or e in met or e not in problem.owned:
                used.setdefault(n, set()).add(e)
    return used, pins


def search(problem: Problem, rounds: int = ROUNDS, tracks=None) -> Search:
    """Route every net by rip-up and reroute on the grid of `problem`, in its net order,
    with present and history costs on shared elements and on the conflict set of each element
    (its spacing and cut pairs and the pin keep-outs). A conflict-free round whose route breaks
    a notch or area row of acceptance gets one of the net's own elements that closes it, or
    else a cost on the elements that made it, and the rounds go on. Ties go by element name,
    so the search draws no random number and needs no seed."""
    if rounds < 1:
        raise ValueError(f"{problem.frame.cell}: a search needs at least one round, not {rounds}")
    grid = problem.grid
    conf, cutc = _neighbours(problem.pairs), _neighbours(problem.cut_pairs)
    adj = _adjacency(problem)
    nets = [n for n in problem.nets if problem.arity(n) >= 2]
    use, keep, hist, avoid = {}, {}, {}, {}
    near, near_by, cut_near = {}, {}, {}
    routes = {n: set() for n in nets}

    # Keep, for each element, the uses of its conflict and cut neighbours up to date
    def take(e, n):
        if n in use.setdefault(e, set()):
            return
        use[e].add(n)
        for f in conf.get(e, ()):
            near[f] = near.get(f, 0) + 1
            by = near_by.setdefault(f, {})
            by[n] = by.get(n, 0) + 1
        for f in cutc.get(e, ()):
            cut_near[f] = cut_near.get(f, 0) + 1

    def drop(e, n):
        if n not in use.get(e, ()):
            return
        use[e].discard(n)
        for f in conf.get(e, ()):
            near[f] -= 1
            near_by[f][n] -= 1
        for f in cutc.get(e, ()):
            cut_near[f] -= 1

    for k, n in problem.owned.items():
        if n in routes:
            take(k, n)

    def allowed(n, key):
        if n not in problem.allowed.get(key, ()):
            return False
        return not (tracks and key in grid.nodes and key[0] == "m1" and key[2] not in tracks)

    # Keep each net's own arcs, so the search never looks at an element the net may not take
    reach = {n: {v: [(w, key, cost) for w, key, cost in arcs if allowed(n, key) and allowed(n, w)]
                 for v, arcs in adj.items() if allowed(n, v) or v in problem.owned}
             for n in nets}

    def cost_of(n, e, present):
        here = use.get(e, ())
        c = len(here) - (n in here) + len(keep.get(e, ()))
        c += near.get(e, 0) - near_by.get(e, {}).get(n, 0) + cut_near.get(e, 0)
        return CONGESTION * (1 + hist.get(e, 0) + avoid.get((n, e), 0)) * (1 + present * c)

    def route_net(n, present):
        terms = [set(t) for t in problem.term.get(n, [])]
        pins = set(problem.pins.get(n, []))
        tree = terms.pop(0) if terms else {min(pins)}
        need_pin, elems = bool(pins) and bool(problem.term.get(n)), set()
        while terms or need_pin:
            targets = set().union(*terms) | (pins if need_pin else set())
            dist, prev = {v: 0 for v in tree}, {}
            heap = [(0, repr(v), v) for v in tree]
            heapq.heapify(heap)
            hit = None
            while heap:
                d, _, v = heapq.heappop(heap)
                if d > dist[v]:
                    continue
                if v in targets and v not in tree:
                    hit = v
                    break
                for w, key, cost in reach[n].get(v, ()):
                    nd = d + cost + (cost_of(n, key, present) if key in grid.vias else 0)
                    nd += 0 if w in tree else cost_of(n, w, present)
                    if nd < dist.get(w, float("inf")):
                        dist[w], prev[w] = nd, (v, key)
                        heapq.heappush(heap, (nd, repr(w), w))
            if hit is None:
                raise SolveError(problem.frame.cell, "search", "NO PATH", 0.0,
                                 f"{problem.frame.cell}: {n} has no path on the grid")
            v = hit
            while v not in tree:
                tree.add(v)
                v, key = prev[v]
                elems.add(key)
            if need_pin and hit in pins:
                need_pin = False
                elems.add(("PIN", hit))
            terms = [t for t in terms if not (t & tree)]
        return tree | elems

    def conflicts():
        bad = set()
        for e, ns in use.items():
            if not ns:
                continue
            if len(ns) > 1 or keep.get(e):
                bad.add(e)
            if any(use.get(f) and len(ns | use[f]) > 1 for f in conf.get(e, ())):
                bad.add(e)
            if e in grid.vias and any(use.get(f) for f in cutc.get(e, ())):
                bad.add(e)
        return bad

    present, per_round = 0.5, []
    for rnd in range(1, rounds + 1):
        for n in nets:
            for e in routes[n]:
                if e[0] == "PIN":
                    for f in problem.pin_keep[e[1]]:
                        keep[f].discard(n)
                elif e in use and e not in problem.owned:
                    drop(e, n)
            routes[n] = route_net(n, present)
            for e in routes[n]:
                if e[0] == "PIN":
                    for f in problem.pin_keep[e[1]]:
                        keep.setdefault(f, set()).add(n)
                elif e in grid.nodes or e in grid.vias:
                    take(e, n)
        bad = conflicts()
        if not bad:
            used, pin_nodes = used_of(problem, routes)
            found, added = _close(problem, used, pin_nodes, conf, cutc)
            if not found:
                per_round.append(0)
                return Search(problem.frame.cell, used, pin_nodes, set(), [], rnd, per_round, added,
                              _tracks(problem, used))
            broken = [f for f in found if not isinstance(f, A.Cut)]
            if broken:
                raise SearchBroken(problem.frame.cell, broken)

            # Steer each net off the elements of a notch or area it could not close
            for cut in found:
                for e in cut.all_of:
                    if e not in problem.owned:
                        avoid[cut.net, e] = avoid.get((cut.net, e), 0) + 1
                        bad.add(e)
        per_round.append(len(bad))
        for e in bad:
            hist[e] = hist.get(e, 0) + 1
        present = min(present * GROWTH, PRESENT_MAX)
    used, pin_nodes = used_of(problem, routes)
    nets_bad = sorted({n for e in bad for n in use.get(e, ())} |
                      {n for n, es in used.items() if es & bad})
    return Search(problem.frame.cell, used, pin_nodes, bad, nets_bad, rounds, per_round, 0,
                  _tracks(problem, used))


def _tracks(problem: Problem, used: dict) -> list:
    """met1 tracks that a route's nodes stand on."""
    return sorted({e[2] for es in used.values() for e in es if e in problem.grid.nodes and e[0] == "m1"})


def _close(problem: Problem, used: dict, pin_nodes: dict, conf: dict, cutc: dict) -> tuple[list, int]:
    """Acceptance of a conflict-free route, after closing each broken notch or area with a free
    wire of the net whose ends the net holds or may take. Returns the rows still broken and the
    elements added; a closing element is kept only where acceptance then finds fewer rows.
    `conf` and `cutc` are the search's spacing and cut neighbours of each element."""
    grid = problem.grid
    owner = {k: n for n, ks in used.items() for k in ks}
    kept = {k for key in pin_nodes.values() for k in problem.pin_keep[key]}
    found = A.check(problem, used, pin_nodes)
    added = 0
    for _ in range(FILL_PASSES):
        cuts = [f for f in found if isinstance(f, A.Cut)]
        if not cuts or len(cuts) != len(found):
            break
        trial = {n: set(ks) for n, ks in used.items()}
        towner = dict(owner)
        grown = 0
        for cut in cuts:
            n = cut.net

            def free(k):
                if towner.get(k, n) != n or k in kept or n not in problem.allowed.get(k, ()):
                    return False
                if any(towner.get(f, n) != n for f in conf.get(k, ())):
                    return False
                return not any(f in towner for f in cutc.get(k, ()))
            best = None
            for k in cut.one_of:
                if k not in grid.wires or k in trial[n] or not free(k):
                    continue
                new = [v for v in grid.ends(k) if v not in trial[n]]
                if len(new) == 2 or not all(free(v) for v in new):
                    continue
                cost = grid.wires[k][2]
                if best is None or (cost, repr(k)) < best[0]:
                    best = ((cost, repr(k)), k, new)
            if best is None:
                continue
            for k in [best[1]] + best[2]:
                trial[n].add(k)
                towner[k] = n
                grown += 1
        if not grown:
            break
        again = A.check(problem, trial, pin_nodes)
        if len(again) >= len(found):
            break
        used.clear()
        used.update(trial)
        owner, found, added = towner, again, added + grown
    return found, added
