"""Routing probe study tests."""
import dataclasses
import importlib.util
from pathlib import Path

import pytest

from oxflo.layout import place as P
from oxflo.layout import route as R
from oxflo.layout.geometry import build_frame
from oxflo.rules import load_rules

SPEC = importlib.util.spec_from_file_location(
    "run_routing_probe", Path(__file__).resolve().parents[1] / "benches/studies/run_routing_probe.py")
S = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(S)
RULES = load_rules()


def test_probe_routes_the_inverter_and_cpsat_accepts_it():
    c, p, _ = S.placement("oxf_inv_x1", "width")
    res = S.probe(build_frame(p, c), c, RULES)
    assert not res.bad and not res.nets and res.rounds <= S.ITERATIONS
    assert S.confirm(res)[0] == "OPTIMAL"


def test_cpsat_rejects_a_broken_route():
    # Drop the li1 nodes and wires of A's route: fixed to it, A's poly contact lands on no li1.
    c, p, _ = S.placement("oxf_inv_x1", "width")
    res = S.probe(build_frame(p, c), c, RULES)
    res.routes["A"] = {e for e in res.routes["A"] if e[0] != "li"}
    assert any(e[0].startswith("licon") for e in res.routes["A"])
    assert S.confirm(res)[0] == "INFEASIBLE"


def test_probe_agrees_with_the_router_on_the_buffer():
    # The 4-site buffer is proven INFEASIBLE by the router (test_route); its 5-site one routes.
    c, p4, _ = S.placement("oxf_buf_x2", "width")
    c, p5, _ = S.placement("oxf_buf_x2", "second")
    assert (p4.sites, p5.sites) == (4, 5)
    res = S.probe(build_frame(p4, c), c, RULES, iterations=20)
    assert res.bad and res.nets and res.rounds == 20
    res = S.probe(build_frame(p5, c), c, RULES)
    assert not res.bad and S.confirm(res)[0] == "OPTIMAL"


def test_half_lanes_are_added_and_removed():
    c, p, _ = S.placement("oxf_inv_x1", "width")
    fr = build_frame(p, c)
    plain = R.build_grid(fr, RULES)
    with S.half_lanes():
        more = R.build_grid(fr, RULES)
    assert R.build_grid is S.BUILD_GRID
    halves = [k for k in more.nodes if k[0] == "li" and k[1] not in fr.lanes]
    assert halves and all(fr.channel.bottom < k[2] < fr.channel.top for k in halves)
    assert set(plain.nodes) < set(more.nodes)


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
