"""Routing search tests."""
import pytest

from oxflo.circuits import load_cell
from oxflo.layout import accept as A
from oxflo.layout import climb as C
from oxflo.layout import place as P
from oxflo.layout import search as S
from oxflo.layout.geometry import build_frame
from oxflo.layout.grid import build_problem
from oxflo.rules import load_rules
from test_route import pins_on_tracks

RULES = load_rules()


def problem_of(cell):
    c = load_cell(f"cells/{cell}.toml")
    fr = build_frame(P.place(c), c)
    return fr, build_problem(fr, c, RULES)


@pytest.fixture(scope="module")
def buffer():
    fr, pb = problem_of("oxf_buf_x2")
    return fr, pb, S.search(pb)


def test_search_routes_the_inverter_through_acceptance():
    # The probe's inverter route broke an li1 notch row of Y; the search now closes or avoids it
    fr, pb = problem_of("oxf_inv_x1")
    s = S.search(pb)
    print("inverter:", s.rounds, "rounds,", s.fills, "elements added")
    assert s.routed and A.check(pb, s.used, s.pin_nodes) == []
    assert set(s.pin_nodes) == {"A", "Y"}


def test_search_routes_the_buffer_through_acceptance(buffer):
    fr, pb, s = buffer
    print("buffer:", s.rounds, "rounds, per round", s.per_round)
    assert s.routed and not s.conflicts and not s.nets
    assert A.check(pb, s.used, s.pin_nodes) == []
    pins = {n: pb.grid.nodes[k]["li"] for n, k in s.pin_nodes.items()}
    assert set(pins) == {"A", "X"} and not pins_on_tracks(fr, pins)


def test_round_count_just_too_small_fails(buffer):
    # One round less than the search took leaves conflicts, and they are reported
    fr, pb, s = buffer
    assert s.rounds > 1
    short = S.search(pb, rounds=s.rounds - 1)
    assert not short.routed and short.conflicts and short.nets
    assert short.rounds == s.rounds - 1 and short.per_round[-1] == len(short.conflicts)


def test_search_needs_a_round():
    fr, pb = problem_of("oxf_inv_x1")
    with pytest.raises(ValueError, match="oxf_inv_x1"):
        S.search(pb, rounds=0)


def test_acceptance_refuses_a_planted_spacing_conflict(buffer):
    # Give X a free li1 node that stands within li.3 of an element of A's route
    fr, pb, s = buffer
    owner = {k: n for n, ks in s.used.items() for k in ks}
    planted = None
    for a, b in pb.pairs:
        for mine, other in ((a, b), (b, a)):
            if owner.get(mine) == "A" and other not in owner and other in pb.grid.nodes \
                    and "X" in pb.allowed.get(other, ()):
                planted = other
                break
        if planted:
            break
    assert planted is not None
    used = {n: set(ks) for n, ks in s.used.items()}
    used["X"].add(planted)
    found = A.check(pb, used, s.pin_nodes)
    assert any(isinstance(f, A.Violation) and f.rule == "spacing" for f in found)


def test_no_route_found_is_reported_as_such():
    fr, pb = problem_of("oxf_buf_x2")
    s = S.search(pb, rounds=1)
    e = S.NoRouteFound(fr.cell, s.rounds, len(s.conflicts), s.nets)
    assert e.status == "NO ROUTE FOUND" and "proves nothing" in str(e)
    assert "infeasible" not in str(e).lower()


class _Grid:
    """Elements as points: key ("e", x) has one shape at x."""

    def rects(self, key):
        from oxflo.layout.geometry import Rect
        return {"li": Rect(key[1] - 1, 0, key[1] + 1, 2)}


def _placement(sites):
    fingers = [P.Finger(f"n{k}", f"n{k}", "N", "nfet", "g", "a", "b", 0.42) for k in range(len(sites))]
    slots = [P.Slot(P.Column(f, None), s, False, False) for f, s in zip(fingers, sites)]
    return P.Placement("nokit_case", fingers, [s.column for s in slots], slots, sites[-1] + 1, 0, 0,
                       0, 0, 0, 0, [])


def test_worst_gap_takes_the_most_conflicts_in_either_order():
    p = _placement([1, 2, 3])          # gates at x = 96, 192, 288
    left = [("e", 100), ("e", 110), ("e", 200)]
    right = [("e", 100), ("e", 200), ("e", 210)]
    assert C.worst_gap(p, _Grid(), left) == 0
    assert C.worst_gap(p, _Grid(), right) == 1


def test_worst_gap_ties_go_left_and_gate_lanes_count_nowhere():
    p = _placement([1, 2, 3])
    assert C.worst_gap(p, _Grid(), [("e", 100), ("e", 200)]) == 0
    assert C.worst_gap(p, _Grid(), [("e", 192), ("e", 192), ("e", 200)]) == 1
    assert C.worst_gap(p, _Grid(), []) == 0


def test_worst_gap_of_one_column_fails():
    with pytest.raises(ValueError, match="nokit_case"):
        C.worst_gap(_placement([1]), _Grid(), [])


def _fake_climb(monkeypatch, routes_at):
    # Every order starts from the buffer's 4-site placement; an order routes at the width given
    c = load_cell("cells/oxf_buf_x2.toml")
    base = P.place(c)
    monkeypatch.setattr(C, "_place", lambda job: base)

    def fake(job):
        circuit, rules, order, p, gaps, rounds = job
        routed = p.sites >= routes_at.get(order, 99)
        return C.Try(order, p.sites, tuple(gaps), routed, 1, 0 if routed else 3, [], [],
                     None if routed else {"placer": 0, "gaps": 1, "edges": 0}[order], 0.0)
    monkeypatch.setattr(C, "_search", fake)
    return c


def test_climb_widens_every_order_at_its_own_worst_gap(monkeypatch):
    c = _fake_climb(monkeypatch, {"gaps": 6, "edges": 6})
    tries, found = C.climb(c, RULES, max_added=4)
    assert [(t.order, t.sites, t.added) for t in tries] == [
        ("placer", 4, ()), ("gaps", 4, ()), ("edges", 4, ()),
        ("placer", 5, (0,)), ("gaps", 5, (1,)), ("edges", 5, (0,)),
        ("placer", 6, (0, 0)), ("gaps", 6, (1, 1)), ("edges", 6, (0, 0))]
    # the first order that routes, in the stated order, is taken
    order, p = found
    assert order == "gaps" and p.sites == 6 and p.added == (0, 0, 2)


def test_climb_that_reaches_its_count_of_sites_finds_nothing(monkeypatch):
    c = _fake_climb(monkeypatch, {"placer": 7})
    tries, found = C.climb(c, RULES, max_added=2)
    assert found is None and len(tries) == 9 and max(t.sites for t in tries) == 6
