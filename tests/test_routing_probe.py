"""Routing probe study tests."""
import dataclasses
import importlib.util
from pathlib import Path

import pytest

from oxflo.layout import accept as A
from oxflo.layout import place as P
from oxflo.layout.geometry import build_frame
from oxflo.rules import load_rules
from test_route import pins_on_tracks

SPEC = importlib.util.spec_from_file_location(
    "run_routing_probe", Path(__file__).resolve().parents[1] / "benches/studies/run_routing_probe.py")
S = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(S)
RULES = load_rules()


def _pins(res):
    return {n: res.problem.grid.nodes[e[1]]["li"] for n, es in res.routes.items() for e in es
            if e[0] == "PIN"}


def test_probe_routes_the_inverter_within_the_model_rows():
    # The search keeps ownership, spacing, cut and pin rows; acceptance may still cut its
    # notches, which the search does not see
    c, p, _ = S.placement("oxf_inv_x1", "width")
    fr = build_frame(p, c)
    res = S.probe(fr, c, RULES)
    assert not res.bad and not res.nets and res.rounds <= S.ITERATIONS
    assert not [f for f in S.confirm(res) if isinstance(f, A.Violation)]
    assert set(_pins(res)) == {"A", "Y"} and not pins_on_tracks(fr, _pins(res))


def test_acceptance_refuses_a_broken_route():
    # Drop the li1 nodes and wires of A's route: its poly contact lands on no li1.
    c, p, _ = S.placement("oxf_inv_x1", "width")
    res = S.probe(build_frame(p, c), c, RULES)
    res.routes["A"] = {e for e in res.routes["A"] if e[0] != "li"}
    assert any(e[0] == "licon" for e in res.routes["A"])
    assert any(isinstance(f, A.Violation) for f in S.confirm(res))


@pytest.mark.parametrize("kind, sites", [("width", 4), ("second", 5)])
def test_probe_routes_the_buffer(kind, sites):
    # DR27: on the grid at the rules' pitch the 4-site buffer routes, as its next placement does
    c, p, _ = S.placement("oxf_buf_x2", kind)
    assert p.sites == sites
    fr = build_frame(p, c)
    res = S.probe(fr, c, RULES)
    assert not res.bad and not [f for f in S.confirm(res) if isinstance(f, A.Violation)]
    assert set(_pins(res)) == {"A", "X"} and not pins_on_tracks(fr, _pins(res))


def test_round_count_too_small_leaves_conflicts():
    # The 4-site buffer needs more than one round; a search that ends with conflicts says so
    c, p, _ = S.placement("oxf_buf_x2", "width")
    res = S.probe(build_frame(p, c), c, RULES, iterations=1)
    assert res.rounds == 1 and res.bad and res.nets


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
