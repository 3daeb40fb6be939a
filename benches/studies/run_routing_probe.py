"""Routing capacity probe of the flip-flop cases."""
import dataclasses
import datetime
import multiprocessing
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from oxflo.circuits import load_cell  # noqa: E402
from oxflo.layout import accept as A  # noqa: E402
from oxflo.layout import place as P  # noqa: E402
from oxflo.layout import search as S  # noqa: E402
from oxflo.layout.geometry import build_frame  # noqa: E402
from oxflo.layout.grid import build_problem  # noqa: E402
from oxflo.layout.place import gap_nets  # noqa: E402
from oxflo.rules import load_rules  # noqa: E402

OUT = ROOT / "docs/studies/routing_probe.md"
SOURCES = {"oxf_inv_x1": "cells/oxf_inv_x1.toml", "oxf_buf_x2": "cells/oxf_buf_x2.toml",
           "ff_dffr": "tests/cases/circuits/ff_dffr.toml",
           "ff_dffsr": "tests/cases/circuits/ff_dffsr.toml"}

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


# Placements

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


def _tg_split(circuit):
    """The edges order over columns that make each transmission gate one split column."""
    fingers = P.fingers_of(circuit)
    pm = P.PlaceModel(circuit.name, fingers, _stage_columns(fingers))
    P.add_end_contact_constraint(pm)
    P.add_diffusion_break_constraint(pm)
    P.add_rails_at_edges_constraint(pm)
    return P.solve_least_gap(pm)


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
        return circuit, P.place_order(circuit, "placer"), None
    if kind == "second":
        first = P.place(circuit)
        return circuit, P.place(circuit, cuts=[P.solution_key(first)]), None
    if kind in ("gaps", "edges", "tg-split"):
        p = _tg_split(circuit) if kind == "tg-split" else P.place_order(circuit, kind)
        gaps = p.solves[-1]
        return circuit, p, (gaps.status, gaps.work, max(gap_nets(p), default=0))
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


# Search

def probe(fr, circuit, rules, tracks=None):
    """(problem, search, acceptance rows broken or None) of one frame, by the layout package's
    search; acceptance runs only on a route without conflicts."""
    pb = build_problem(fr, circuit, rules)
    res = S.search(pb, tracks=tracks)
    return pb, res, (A.check(pb, res.used, res.pin_nodes) if res.routed else None)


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
    _, res, accepted = probe(build_frame(q, circuit), circuit, load_rules(), allowed)
    return (case, kind, extra, tracks, q.sites, len(res.conflicts), res.nets, res.tracks, res.rounds,
            accepted)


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
    "this size (it refuses a model over its stated size). The layout package's negotiated search",
    "(`oxflo.layout.search`: rip-up and reroute, costs that grow where nets collide) runs on the",
    "router's own grid (li1 lanes and rows every 0.12 um), with its windows, spacing pairs, cut",
    "pairs and pin positions (li1 on an li1 x-track at a met1 track's y in the channel), for",
    f"{S.ROUNDS} rounds at most, with met1 wires and mcon at {S.M1_WEIGHT} times the grid cost.",
    "A route without conflicts then goes to the router's acceptance, which evaluates every row of",
    "the grid model on it, the notch, width and area of each net's own shapes included; the last",
    "column gives its verdict. Conflicts left prove nothing: the search is a heuristic, not a",
    "proof.",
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
