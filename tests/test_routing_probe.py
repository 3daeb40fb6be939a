"""Routing probe study tests."""
import dataclasses
import importlib.util
from pathlib import Path

import pytest

from oxflo.layout import place as P
from oxflo.layout.geometry import build_frame
from oxflo.rules import load_rules
from test_route import pins_on_tracks

SPEC = importlib.util.spec_from_file_location(
    "run_routing_probe", Path(__file__).resolve().parents[1] / "benches/studies/run_routing_probe.py")
S = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(S)
RULES = load_rules()


def test_probe_runs_the_package_search_and_acceptance():
    # The study routes the 4-site buffer with the package's search, and acceptance takes it
    c, p, _ = S.placement("oxf_buf_x2", "width")
    fr = build_frame(p, c)
    pb, res, found = S.probe(fr, c, RULES)
    assert res.routed and found == []
    pins = {n: pb.grid.nodes[k]["li"] for n, k in res.pin_nodes.items()}
    assert set(pins) == {"A", "X"} and not pins_on_tracks(fr, pins)


def test_probe_with_one_met1_track_reports_its_conflicts():
    # With met1 held to one track the inverter still routes on li1 and poly; acceptance runs
    c, p, _ = S.placement("oxf_inv_x1", "width")
    pb, res, found = S.probe(build_frame(p, c), c, RULES, tracks={4})
    assert set(res.tracks) <= {4}
    assert (found is None) == (not res.routed)


def test_gap_nets_counts_each_gap_in_both_orders():
    c, p, _ = S.placement("oxf_buf_x2", "second")
    # in, a break, then out as two fingers: n1 spans every gap, A and X only their own columns
    assert S.gap_nets(p) == [1, 2]
    mirrored = dataclasses.replace(p, slots=list(reversed(p.slots)))
    assert S.gap_nets(mirrored) == [2, 1]


def test_spread_adds_sites_at_breaks_only():
    c, p, _ = S.placement("oxf_buf_x2", "second")
    q = S.spread(p, 2)
    assert q.sites == p.sites + 2
    assert [s.site for s in q.slots] == [p.slots[0].site] + [s.site + 2 for s in p.slots[1:]]


@pytest.mark.parametrize("case, kind", [("nocase", "width"), ("oxf_inv_x1", "nokind")])
def test_unknown_case_or_placement_fails(case, kind):
    with pytest.raises(S.ProbeError):
        S.placement(case, kind)


def test_gap_solve_proves_its_optimum_on_a_buffer():
    c, p, solved = S.placement("oxf_buf_x2", "gaps")
    status, work, worst = solved
    assert status == "OPTIMAL" and worst == max(S.gap_nets(p))
    assert p.sites == P.place(c).sites
