"""Routing capacity probe of the flip-flop cases."""
import dataclasses
import datetime
import heapq
import multiprocessing
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from oxflo.circuits import load_cell  # noqa: E402
from oxflo.layout import accept as A  # noqa: E402
from oxflo.layout import place as P  # noqa: E402
from oxflo.layout.geometry import build_frame  # noqa: E402
from oxflo.layout.grid import build_problem  # noqa: E402
from oxflo.layout.solver import solve  # noqa: E402
from oxflo.rules import load_rules  # noqa: E402

OUT = ROOT / "docs/studies/routing_probe.md"
SOURCES = {"oxf_inv_x1": "cells/oxf_inv_x1.toml", "oxf_buf_x2": "cells/oxf_buf_x2.toml",
           "ff_dffr": "tests/cases/circuits/ff_dffr.toml",
           "ff_dffsr": "tests/cases/circuits/ff_dffsr.toml"}
ITERATIONS = 120        # rip-up rounds, a count
GROWTH = 1.3            # present-congestion factor per round
PRESENT_MAX = 1e4       # cap of that factor, so every path cost stays finite
CONGESTION = 30         # cost of a node or via, times its congestion
M1_WEIGHT = 10          # met1 wires and mcon cost this many times their router cost
PLACE_LIMIT = 60.0      # deterministic work units of the gap solve
POWER = {"VGND", "VPWR", "VNB", "VPB"}
RAILS = {"VGND", "VPWR"}

# (case, placement, empty sites added at each break, met1 tracks allowed or "all")
RUNS = [
    ("oxf_inv_x1", "width", 0, "all"),
    ("oxf_buf_x2", "width", 0, "all"),
    ("oxf_buf_x2", "second", 0, "all"),
    ("ff_dffr", "width", 0, "3,4"),
    ("ff_dffr", "width", 0, "all"),
    ("ff_dffr", "width", 1, "all"),
    ("ff_dffr", "gaps", 0, "2,4,6"),
    ("ff_dffr", "gaps", 0, "all"),
    ("ff_dffr", "gaps", 1, "all"),
    ("ff_dffr", "edges", 0, "2,3,4,5"),
    ("ff_dffr", "edges", 0, "all"),
    ("ff_dffr", "edges", 1, "3,4,5"),
    ("ff_dffr", "edges", 1, "2,3,4,5"),
    ("ff_dffr", "edges", 1, "all"),
    ("ff_dffr", "edges", 2, "2,3,4,5"),
    ("ff_dffr", "edges", 5, "3,4,5"),
    ("ff_dffr", "tg-split", 0, "2,3,4,5"),
    ("ff_dffr", "tg-split", 0, "all"),
    ("ff_dffr", "tg-split", 1, "2,3,4,5"),
    ("ff_dffr", "rows-apart", 0, "2,3,4,5"),
    ("ff_dffr", "rows-apart", 0, "all"),
    ("ff_dffsr", "edges", 0, "2,3,4,5"),
    ("ff_dffsr", "edges", 0, "all"),
    ("ff_dffsr", "edges", 1, "2,3,4,5"),
    ("ff_dffsr", "edges", 1, "all"),
    ("ff_dffsr", "edges", 2, "2,3,4,5"),
]


class ProbeError(ValueError):
    pass


@dataclasses.dataclass
class Probe:
    bad: set           # elements left in conflict
    nets: set          # nets on them
    tracks: list       # met1 tracks used
    rounds: int
    routes: dict       # net -> nodes, wires, vias and ("PIN", node) of its route
    problem: object    # the router's routing problem of the frame


# Placements

def _columns_of_nets(columns) -> dict:
    """Signal net -> indices of the columns that carry it."""
    cols = {}
    for k, col in enumerate(columns):
        for f in (col.n, col.p):
            if f is not None:
                for n in (f.gate, f.src, f.drn):
                    if n not in POWER:
                        cols.setdefault(n, set()).add(k)
    return cols


def gap_nets(p) -> list[int]:
    """Signal nets that cross each gap between neighbouring slots, counted from the slots."""
    cols = _columns_of_nets([s.column for s in p.slots])
    return [sum(1 for ks in cols.values() if min(ks) <= k < max(ks)) for k in range(len(p.slots) - 1)]


def _stage_columns(fingers, split=True):
    """Columns of the two halves of a stage, then of fingers with a source/drain net in common,
    so that each transmission gate is one split column."""
    ps = sorted((f for f in fingers if f.row == "P"), key=lambda f: f.name)
    ns = sorted((f for f in fingers if f.row == "N"), key=lambda f: f.name)
    pairs = []
    for p in list(ps):
        twin = next((n for n in ns if P._stage(n) and P._stage(n) == P._stage(p)
                     and n.device.endswith(".n") and p.device.endswith(".p")), None)
        if twin is not None:
            pairs.append((p, twin))
            ps.remove(p)
            ns.remove(twin)
    rest_p, rest_n = P._pair(ps, ns, pairs)
    order = {f.name: i for i, f in enumerate(fingers)}
    cols = [P.Column(n, p) for p, n in pairs]
    cols += [P.Column(n, None) for n in rest_n] + [P.Column(None, p) for p in rest_p]
    return sorted(cols, key=lambda c: min(order[f.name] for f in (c.n, c.p) if f))


def _rails_at_edges(pm) -> None:
    """Forbid a first or last column whose outer contact carries a signal net."""
    for ends, outer in ((pm.start, "left"), (pm.end, "right")):
        for (c, o), lit in ends.items():
            col = pm.columns[c]
            for f, flip in ((col.n, o[0]), (col.p, o[1])):
                if f is not None and getattr(f, outer)(flip) not in RAILS:
                    pm.m.Add(lit == 0)


def _least_gap_nets(circuit, columns_of, edges):
    """The placer's width and breaks, then the fewest nets over the worst gap at that width."""
    fingers = P.fingers_of(circuit)
    pm = P.PlaceModel(circuit.name, fingers, columns_of(fingers, True))
    P.add_end_contact_constraint(pm)
    P.add_diffusion_break_constraint(pm)
    if edges:
        _rails_at_edges(pm)
    p = P.solve_placement(pm)
    m, count = pm.m, len(pm.columns)
    m.Add(pm.sites == p.sites)
    cols = _columns_of_nets(pm.columns)
    left = {(c, k): m.NewBoolVar("") for c in range(count) for k in range(count - 1)}
    for (c, k), lit in left.items():
        m.Add(pm.pos[c] <= k).OnlyEnforceIf(lit)
        m.Add(pm.pos[c] > k).OnlyEnforceIf(lit.Not())
    worst = m.NewIntVar(0, len(cols), "worst")
    for k in range(count - 1):
        crossing = []
        for cs in cols.values():
            if len(cs) < 2:
                continue
            lit = m.NewBoolVar("")
            for a in cs:
                for b in cs:
                    if a != b:
                        m.AddBoolOr([left[a, k].Not(), left[b, k], lit])
            crossing.append(lit)
        m.Add(sum(crossing) <= worst)
    m.Minimize(worst)
    status, sv = solve(m, PLACE_LIMIT, circuit.name, "probe:gaps")
    q = dataclasses.replace(p, slots=P.read_slots(pm, sv))
    solved = (status, sv.ResponseProto().deterministic_time, int(sv.Value(worst)))
    if max(gap_nets(q)) != solved[2]:
        raise ProbeError(f"{circuit.name}: the gap solve reads {solved[2]} nets, the slots "
                         f"{max(gap_nets(q))}")
    return q, solved


def _rows_apart(circuit):
    """Each row ordered on its own by the placer, then the two rows side by side."""
    fingers = P.fingers_of(circuit)
    rows = {}
    for row in ("N", "P"):
        fr = [f for f in fingers if f.row == row]
        cols = [P.Column(f, None) if row == "N" else P.Column(None, f) for f in fr]
        pm = P.PlaceModel(circuit.name, fr, cols)
        P.add_end_contact_constraint(pm)
        P.add_diffusion_break_constraint(pm)
        rows[row] = P.solve_placement(pm)
    at = {}
    for row, p in rows.items():
        for s in p.slots:
            at.setdefault(s.site, {})[row] = s
    slots = []
    for site in sorted(at):
        n, p = at[site].get("N"), at[site].get("P")
        col = P.Column(n.column.n if n else None, p.column.p if p else None)
        slots.append(P.Slot(col, site, n.flip_n if n else False, p.flip_p if p else False))
    sites = max(p.sites for p in rows.values())
    return dataclasses.replace(rows["N"], slots=slots, sites=sites, fingers=fingers,
                               columns=[s.column for s in slots])


def placement(case: str, kind: str):
    """(circuit, placement, gap solve or None) of one case and placement kind."""
    if case not in SOURCES:
        raise ProbeError(f"no case {case!r}")
    circuit = load_cell(ROOT / SOURCES[case])
    if kind == "width":
        return circuit, P.place(circuit), None
    if kind == "second":
        first = P.place(circuit)
        return circuit, P.place(circuit, cuts=[P.solution_key(first)]), None
    if kind in ("gaps", "edges", "tg-split"):
        columns_of = _stage_columns if kind == "tg-split" else P.build_columns
        p, solved = _least_gap_nets(circuit, columns_of, kind != "gaps")
        return circuit, p, solved
    if kind == "rows-apart":
        return circuit, _rows_apart(circuit), None
    raise ProbeError(f"no placement kind {kind!r}")


def spread(p, extra: int):
    """The placement with `extra` empty sites added at each break."""
    slots, shift = [], 0
    for k, s in enumerate(p.slots):
        if k and s.site != p.slots[k - 1].site + 1:
            shift += extra
        slots.append(dataclasses.replace(s, site=s.site + shift))
    return dataclasses.replace(p, slots=slots, sites=p.sites + shift)


# Negotiated congestion

def probe(fr, circuit, rules, tracks=None, iterations=ITERATIONS) -> Probe:
    """Route every net by rip-up and reroute on the router's grid, its allowed elements, spacing
    pairs and pin rules, with congestion costs that grow each round. No conflict left means a
    route; conflicts left prove nothing."""
    pb = build_problem(fr, circuit, rules)
    g = pb.grid
    conf, cutc = {}, {}
    for a, b in pb.pairs:
        conf.setdefault(a, set()).add(b)
        conf.setdefault(b, set()).add(a)
    for a, b in pb.cut_pairs:
        cutc.setdefault(a, set()).add(b)
        cutc.setdefault(b, set()).add(a)
    adj = {}
    for key, (a, b, cost, _) in list(g.wires.items()) + list(g.vias.items()):
        if key[0] in ("m1", "mcon"):
            cost *= M1_WEIGHT
        adj.setdefault(a, []).append((b, key, cost))
        adj.setdefault(b, []).append((a, key, cost))
    nets = [n for n in pb.nets if pb.arity(n) >= 2]
    use, keep, hist, routes = {}, {}, {}, {n: set() for n in nets}
    for k, n in pb.owned.items():
        if n in routes:
            use.setdefault(k, set()).add(n)

    def allowed(n, key):
        if n not in pb.allowed.get(key, ()):
            return False
        return not (tracks and key in g.nodes and key[0] == "m1" and key[2] not in tracks)

    def cost_of(n, e, present):
        c = len(use.get(e, set()) - {n}) + len(keep.get(e, set()) - {n})
        c += sum(len(use.get(f, set()) - {n}) for f in conf.get(e, ()))
        c += sum(len(use.get(f, set())) for f in cutc.get(e, ()))
        return CONGESTION * (1 + hist.get(e, 0)) * (1 + present * c)

    def route_net(n, present):
        terms = [set(t) for t in pb.term.get(n, [])]
        pins = set(pb.pins.get(n, []))
        tree = terms.pop(0) if terms else {min(pins)}
        need_pin, elems = bool(pins) and bool(pb.term.get(n)), set()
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
                for w, key, cost in adj.get(v, ()):
                    if not (allowed(n, key) and allowed(n, w)):
                        continue
                    nd = d + cost + (cost_of(n, key, present) if key in g.vias else 0)
                    nd += 0 if w in tree else cost_of(n, w, present)
                    if nd < dist.get(w, float("inf")):
                        dist[w], prev[w] = nd, (v, key)
                        heapq.heappush(heap, (nd, repr(w), w))
            if hit is None:
                raise ProbeError(f"{fr.cell}: {n} has no path on the grid")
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

    present = 0.5
    for rnd in range(1, iterations + 1):
        for n in nets:
            for e in routes[n]:
                if e[0] == "PIN":
                    for f in pb.pin_keep[e[1]]:
                        keep[f].discard(n)
                elif e in use and e not in pb.owned:
                    use[e].discard(n)
            routes[n] = route_net(n, present)
            for e in routes[n]:
                if e[0] == "PIN":
                    for f in pb.pin_keep[e[1]]:
                        keep.setdefault(f, set()).add(n)
                elif e in g.nodes or e in g.vias:
                    use.setdefault(e, set()).add(n)
        bad = set()
        for e, ns in use.items():
            if not ns:
                continue
            if len(ns | keep.get(e, set())) > 1:
                bad.add(e)
            if any(use.get(f) and len(ns | use[f]) > 1 for f in conf.get(e, ())):
                bad.add(e)
            if e in g.vias and any(use.get(f) for f in cutc.get(e, ())):
                bad.add(e)
        tracks_used = sorted({e[2] for e, ns in use.items() if ns and e[0] == "m1"})
        if not bad:
            return Probe(set(), set(), tracks_used, rnd, routes, pb)
        for e in bad:
            hist[e] = hist.get(e, 0) + 1
        present = min(present * GROWTH, PRESENT_MAX)
    return Probe(bad, {n for e in bad for n in use[e]}, tracks_used, iterations, routes, pb)


def confirm(res: Probe) -> list:
    """The rows of the grid model that a probe route breaks, by the router's acceptance: an
    empty list accepts it. The search starts a net from every node its first terminal owns;
    those that no wire or via of the route meets are left out."""
    g = res.problem.grid
    used, pins = {}, {}
    for n, es in res.routes.items():
        met = {v for e in es if e[0] != "PIN" and e not in g.nodes for v in g.ends(e)}
        for e in es:
            if e[0] == "PIN":
                pins[n] = e[1]
            elif e not in g.nodes or e in met or e not in res.problem.owned:
                used.setdefault(n, set()).add(e)
    return A.check(res.problem, used, pins)


# Study

def _place(job):
    case, kind = job
    circuit, p, solved = placement(case, kind)
    return job, p, solved


def _probe(job):
    case, kind, extra, tracks, p = job
    circuit = load_cell(ROOT / SOURCES[case])
    q = spread(p, extra)
    allowed = None if tracks == "all" else {int(t) for t in tracks.split(",")}
    res = probe(build_frame(q, circuit), circuit, load_rules(), allowed)
    accepted = confirm(res) if not res.bad else None
    return case, kind, extra, tracks, q.sites, len(res.bad), sorted(res.nets), res.tracks, res.rounds, accepted


def main() -> None:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    kinds = sorted({(case, kind) for case, kind, _, _ in RUNS})
    with multiprocessing.Pool() as pool:
        placed = {job: (p, solved) for job, p, solved in pool.map(_place, kinds)}
        rows = pool.map(_probe, [(c, k, e, t, placed[c, k][0]) for c, k, e, t in RUNS])
    lines = [f"Written from one run of `python benches/studies/run_routing_probe.py` at commit "
             f"{commit}, {stamp}.", "", *INTRO, "",
             "| case | placement | sites | most nets over a gap | gap solve |", "|---|---|---|---|---|"]
    for (case, kind), (p, solved) in sorted(placed.items()):
        gap = f"{solved[0]}, {solved[1]:.2f} work units" if solved else "none"
        lines.append(f"| {case} | {kind} | {p.sites} | {max(gap_nets(p), default=0)} | {gap} |")
    lines += ["", "| case | placement | empty sites added per break | sites | met1 tracks allowed | "
              "conflicts left | nets in them | met1 tracks used | rounds | acceptance |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for case, kind, extra, tracks, sites, bad, nets, used, rounds, accepted in rows:
        cpsat = "not run" if accepted is None else "accepted" if not accepted else \
            f"{len(accepted)} rows broken, first {accepted[0]}"
        lines.append(f"| {case} | {kind} | {extra} | {sites} | {tracks} | {bad} | "
                     f"{', '.join(nets) or 'none'} | {', '.join(map(str, used)) or 'none'} | {rounds} | "
                     f"{cpsat} |")
    OUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUT}")


INTRO = [
    "# Routing probe: room in the channel of the column template",
    "",
    "This study is for design-review cases C4 and C5. It asks whether the flip-flop cases can be",
    "routed at all within a met1 budget like the kit's, which the CP-SAT router does not take at",
    "this size (it refuses a model over its stated size). A negotiated-congestion router (rip-up",
    "and reroute, costs that grow where nets collide) runs on the router's own grid (li1 lanes and",
    "rows every 0.12 um), with its windows, spacing pairs, cut pairs and pin positions (li1 on an",
    f"li1 x-track at a met1 track's y in the channel). It runs {ITERATIONS} rounds at most; met1",
    f"wires and mcon cost {M1_WEIGHT} times the router's cost. No conflict left means a route that",
    "keeps the model's occupancy, spacing, cut and pin rules. Each such route is then put to the",
    "router's acceptance, which evaluates every row of the grid model on it, the notch, width and",
    "area of each net's own shapes included; the last column gives its verdict. Conflicts left",
    "prove nothing: the probe is a heuristic, not a proof.",
    "",
    "Placements: width is the placer's (width, then breaks); second is its next one after a no-good",
    "cut; gaps adds a third solve for the fewest nets over the worst gap between neighbouring",
    "columns; edges does the same with VPWR and VGND at both cell edges; tg-split also makes each",
    "transmission gate one split column; rows-apart orders the N and P rows each on its own and",
    "sets them side by side. The nets over each gap are counted again from the slots, and the run",
    "stops where that count differs from the solve's. The met1 tracks are numbered from VGND (1 at",
    "y = 0.555 um to 7 at y = 2.775 um); 3 to 5 lie in the channel of a flip-flop.",
]


if __name__ == "__main__":
    main()
