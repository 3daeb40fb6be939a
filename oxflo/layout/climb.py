"""Width climb of the routing search."""
import multiprocessing
import time
from dataclasses import dataclass

from oxflo import template as T
from oxflo.layout import place as P
from oxflo.layout.geometry import build_frame
from oxflo.layout.grid import build_problem
from oxflo.layout.search import ROUNDS, search
from oxflo.layout.solver import SolveError

CLIMB_SITES = 8         # empty sites the climb may add to one order


@dataclass
class Try:
    order: str
    sites: int
    added: tuple            # gap of each empty site added, in the order they were added
    routed: bool
    rounds: int
    conflicts: int
    nets: list
    tracks: list
    worst: int | None       # gap that gets the next empty site
    seconds: float
    placed: bool = True     # False: the order's placement model is proven INFEASIBLE


def element_x(grid, key) -> float:
    """Centre x of an element's shapes, in Magic units."""
    rects = list(grid.rects(key).values())
    return (min(r.x1 for r in rects) + max(r.x2 for r in rects)) / 2


def worst_gap(placement: P.Placement, grid, conflicts) -> int:
    """The gap between neighbouring columns with the most conflict elements strictly between
    their gates; ties go to the left."""
    if len(placement.slots) < 2:
        raise ValueError(f"{placement.cell}: a placement of one column has no gap")
    site = T.to_dbu(T.SITE_WIDTH)
    xs = [s.site * site for s in placement.slots]
    counts = [0] * (len(xs) - 1)
    for key in conflicts:
        x = element_x(grid, key)
        for k in range(len(counts)):
            if xs[k] < x < xs[k + 1]:
                counts[k] += 1
                break
    return max(range(len(counts)), key=lambda k: (counts[k], -k))


def _place(job):
    circuit, order = job
    # Keep an order that the cell cannot take, such as rails at both edges of one column, out
    # of the climb; any other status of the solve stays a failure.
    try:
        return P.place_order(circuit, order)
    except SolveError as e:
        if e.status != "INFEASIBLE":
            raise
        return None


def _search(job):
    circuit, rules, order, placement, gaps, rounds = job
    start = time.perf_counter()
    problem = build_problem(build_frame(placement, circuit), circuit, rules)
    s = search(problem, rounds)
    worst = None if s.routed else worst_gap(placement, problem.grid, s.conflicts)
    return Try(order, placement.sites, tuple(gaps), s.routed, s.rounds, len(s.conflicts), s.nets,
               s.tracks, worst, time.perf_counter() - start)


def climb(circuit, rules, orders=P.ORDERS, max_added: int = CLIMB_SITES, rounds: int = ROUNDS,
          workers: int = 1):
    """Search each order from its own placement up, one width at a time: at each width every
    order placed there is searched, and where none routes, each gets one empty site at the gap
    where its search left the most conflicts. Returns (tries, (order, placement) or None)."""
    pool = multiprocessing.Pool(workers) if workers > 1 else None
    try:
        jobs = [(circuit, o) for o in orders]
        placed = pool.map(_place, jobs) if pool else [_place(j) for j in jobs]
        current = {o: placement for o, placement in zip(orders, placed) if placement is not None}
        added = {o: [] for o in orders}
        tries = [Try(o, 0, (), False, 0, 0, [], [], None, 0.0, placed=False)
                 for o, placement in zip(orders, placed) if placement is None]
        while current:
            width = min(placement.sites for placement in current.values())
            here = [o for o in orders if o in current and current[o].sites == width]
            jobs = [(circuit, rules, o, current[o], added[o], rounds) for o in here]
            done = pool.map(_search, jobs) if pool else [_search(j) for j in jobs]
            tries += done
            for t in done:
                if t.routed:
                    return tries, (t.order, current[t.order])
            for t in done:
                if len(added[t.order]) >= max_added:
                    del current[t.order]
                else:
                    current[t.order] = P.widen(current[t.order], t.worst)
                    added[t.order].append(t.worst)
        return tries, None
    finally:
        if pool:
            pool.close()
            pool.join()
