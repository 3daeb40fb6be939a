"""Routing benchmark of the flip-flop cases."""
import datetime
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oxflo.circuits import load_cell  # noqa: E402
from oxflo.cli import ReportError, clean_commit  # noqa: E402
from oxflo.layout import accept as A  # noqa: E402
from oxflo.layout import place as P  # noqa: E402
from oxflo.layout import search as S  # noqa: E402
from oxflo.layout.geometry import build_frame  # noqa: E402
from oxflo.layout.grid import build_problem  # noqa: E402
from oxflo.rules import load_rules  # noqa: E402

CASES = ["ff_dffr", "ff_dffsr"]
GOAL = 60.0            # seconds of search and acceptance a case


def bench(case: str, rules) -> dict:
    """Seconds of each step of one case's build at its committed placement."""
    circuit = load_cell(ROOT / "tests/cases/circuits" / f"{case}.toml")
    if not circuit.placement:
        raise ReportError(f"{case}: no committed placement")
    out = {"case": case}
    start = time.perf_counter()
    p = P.place_committed(circuit, P.load_committed(circuit.placement, circuit))
    out["place"] = time.perf_counter() - start

    start = time.perf_counter()
    pb = build_problem(build_frame(p, circuit), circuit, rules)
    out["problem"] = time.perf_counter() - start

    start = time.perf_counter()
    s = S.search(pb)
    out["search"] = time.perf_counter() - start
    if not s.routed:
        raise ReportError(f"{case}: no route found at its committed placement in {s.rounds} rounds")

    start = time.perf_counter()
    found = A.check(pb, s.used, s.pin_nodes)
    out["accept"] = time.perf_counter() - start
    if found:
        raise ReportError(f"{case}: acceptance finds {len(found)} rows broken, first {found[0]}")
    out.update(sites=p.sites, rounds=s.rounds, tracks=s.tracks, fills=s.fills)
    return out


def main() -> int:
    try:
        commit = clean_commit(ROOT)
    except ReportError as e:
        print(f"bench-route: {e}", file=sys.stderr)
        return 1
    rules = load_rules()
    rows = []
    for case in CASES:
        print(f"bench-route: {case}", flush=True)
        try:
            rows.append(bench(case, rules))
        except ReportError as e:
            print(f"bench-route: {e}", file=sys.stderr)
            return 1
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# Routing benchmark",
        "",
        f"Written by `make bench-route` at commit {commit}, {stamp}, on one core "
        f"(`taskset -c 0`). Each flip-flop case is placed at its committed placement, its routing "
        f"problem is built, and the search and acceptance run once. The goal is {GOAL:.0f} s of "
        "search and acceptance a case. Times are wall-clock seconds of one run and vary from run "
        "to run; the rounds do not.",
        "",
        "| case | sites | place | problem | search | rounds | acceptance | search and acceptance | "
        "goal | met1 tracks |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        total = r["search"] + r["accept"]
        lines.append(f"| {r['case']} | {r['sites']} | {r['place']:.1f} | {r['problem']:.1f} | "
                     f"{r['search']:.1f} | {r['rounds']} | {r['accept']:.1f} | {total:.1f} | "
                     f"{'met' if total <= GOAL else 'not met'} | "
                     f"{', '.join(map(str, r['tracks']))} |")
    out = ROOT / "docs/bench-route.md"
    out.write_text("\n".join(lines) + "\n")
    print(f"bench-route: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
