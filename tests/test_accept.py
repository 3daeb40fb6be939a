"""Route acceptance tests."""
import tomllib
from pathlib import Path

import pytest

from oxflo.circuits import load_cell
from oxflo.layout import accept as A
from oxflo.layout import place as P
from oxflo.layout.geometry import Rect, build_frame, u
from oxflo.layout.grid import build_problem
from oxflo.layout.route import route
from oxflo.rules import load_rules

RULES = load_rules()
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "routing"
W, S = 34, 34          # li.1 and li.3 in Magic units


def sq(x, y, half=17):
    return Rect(x - half, y - half, x + half, y + half)


def rules_of(rects, width=W, space=S):
    return sorted(rule for rule, _ in A.union_faults(rects, width, space))


def test_notch_at_the_spacing_passes_and_one_under_fails():
    assert rules_of([Rect(0, 0, 34, 100), Rect(68, 0, 102, 100), Rect(0, 0, 102, 34)]) == []
    assert rules_of([Rect(0, 0, 34, 100), Rect(67, 0, 101, 100), Rect(0, 0, 101, 34)]) == ["notch"]


def test_width_at_the_rule_passes_and_one_under_fails():
    assert rules_of([Rect(0, 0, 34, 100)]) == []
    assert rules_of([Rect(0, 0, 33, 100)]) == ["width"]
    assert rules_of([Rect(0, 0, 100, 33)]) == ["width"]


def test_corner_gap_is_euclidean_in_both_orders():
    # 24 and 24 units apart at the corner is 33.9, under 34; 24 and 25 is 34.7
    near = [sq(0, 0), sq(58, 58)]
    far = [sq(0, 0), sq(58, 59)]
    assert rules_of(near) == ["notch", "notch"] and rules_of(near[::-1]) == ["notch", "notch"]
    assert rules_of(far) == [] and rules_of(far[::-1]) == []


def test_step_between_overlapping_squares_is_a_width_fault():
    # the kit's deck reports li.1 on a step of 0.06 um and of 0.12 um; an L turn passes
    assert "width" in rules_of([sq(0, 0), sq(12, 12)])
    assert "width" in rules_of([sq(0, 0), sq(24, 24)])
    assert rules_of([Rect(-17, -17, 65, 17), Rect(31, -17, 65, 65)]) == []


def test_union_area():
    assert A.union_area([Rect(0, 0, 10, 10), Rect(5, 5, 15, 15)]) == 175
    assert A.union_area([Rect(0, 0, 10, 10), Rect(0, 0, 10, 10)]) == 100
    assert A.union_area([]) == 0


@pytest.fixture(scope="module")
def inverter():
    c = load_cell(ROOT / "cells/oxf_inv_x1.toml")
    fr = build_frame(P.place(c), c)
    pb = build_problem(fr, c, RULES)
    rt = route(fr, c, RULES, problem=pb)
    return pb, rt


def _copy(used):
    return {n: set(keys) for n, keys in used.items()}


def test_accepted_route_passes(inverter):
    pb, rt = inverter
    assert A.check(pb, rt.used, rt.pin_nodes) == []


def test_planted_spacing_conflict_is_refused(inverter):
    # an li1 node of A next to one of Y's, each net still joined
    pb, rt = inverter
    pairs = [(a, b) for a, b in pb.pairs if a in rt.used["Y"] and a[0] == "li"
             and "A" in pb.allowed.get(b, []) and b not in rt.used["Y"]]
    a, b = pairs[0]
    used = _copy(rt.used)
    used["A"].add(b)
    found = A.check(pb, used, rt.pin_nodes)
    assert any(isinstance(f, A.Violation) and f.rule == "spacing" for f in found)


def test_element_taken_by_two_nets_or_off_the_grid_is_refused(inverter):
    pb, rt = inverter
    used = _copy(rt.used)
    used["A"].add(next(k for k in sorted(rt.used["Y"], key=repr)
                       if k in pb.grid.nodes and k[0] == "li" and k not in pb.owned))
    used["Y"].add(("li", -1, -1))
    rules = {f.rule for f in A.check(pb, used, rt.pin_nodes) if isinstance(f, A.Violation)}
    assert rules == {"ownership"}


def test_missing_or_crowded_pin_is_refused(inverter):
    pb, rt = inverter
    found = A.check(pb, rt.used, {"A": rt.pin_nodes["A"]})
    assert any(f.rule == "pin" and "Y has no pin" in f.text for f in found)
    key = rt.pin_nodes["Y"]
    crowd = next(k for k in pb.pin_keep[key] if "A" in pb.allowed.get(k, []) and k[0] == "mcon")
    used = _copy(rt.used)
    used["A"] |= {crowd, *pb.grid.ends(crowd)}
    assert any(f.rule == "pin" and "crowds" in f.text for f in A.check(pb, used, rt.pin_nodes))


def test_met1_over_the_cap_is_refused(inverter):
    pb, rt = inverter
    used = _copy(rt.used)
    used["Y"] |= {k for k in pb.grid.nodes if k[0] == "m1" and k[1] == u(0.48) and k[2] in (1, 2)}
    found = A.check(pb, used, rt.pin_nodes, m1_cap=1)
    assert any(f.rule == "tracks" for f in found)


def test_terminal_left_out_is_refused_and_a_loose_piece_cut(inverter):
    pb, rt = inverter
    used = _copy(rt.used)
    # drop every element of Y within the N strip's reach: the N terminal is left out
    used["Y"] = {k for k in used["Y"] if all(e[2] > u(1.0) for e in pb.grid.ends(k))}
    found = A._connection(pb, "Y", used["Y"], rt.pin_nodes["Y"])
    assert any(isinstance(f, A.Violation) and "is not joined" in f.text for f in found)
    # an li1 wire off by itself is a loose piece, cut with the wires and vias that could join it
    wire = next(k for k in pb.grid.wires if k[0] == "li" and "A" in pb.allowed[k]
                and k not in rt.used["A"] and all(e not in rt.used["A"] for e in pb.grid.ends(k)))
    loose = _copy(rt.used)
    loose["A"] |= {wire, *pb.grid.ends(wire)}
    cuts = [f for f in A._connection(pb, "A", loose["A"], rt.pin_nodes["A"]) if isinstance(f, A.Cut)]
    assert len(cuts) == 1 and wire in cuts[0].all_of and cuts[0].one_of


def test_small_piece_is_cut(inverter):
    # one li1 node of A alone: 0.17 x 0.17 um is under li.6
    pb, rt = inverter
    node = next(k for k in pb.grid.nodes if k[0] == "li" and "A" in pb.allowed[k]
                and all(pb.grid.rects(k)["li"].gap(pb.grid.rects(j)["li"]) > S
                        for j in rt.used["A"] if "li" in pb.grid.rects(j)))
    used = _copy(rt.used)
    used["A"].add(node)
    cuts = [f for f in A.shape_rows(pb, used) if f.rule == "li area"]
    assert len(cuts) == 1 and cuts[0].all_of == (node,)


def test_notch_needs_its_fill():
    # DR28: two branches of one net on lanes 0.24 um apart leave a notch, refused as a cut;
    # the nodes of the lane between fill it, and the filled route is clean
    case = tomllib.loads((CASES / "notch_fill.toml").read_text())
    c = load_cell(ROOT / case["cell"])
    pb = build_problem(build_frame(P.place(c), c), c, RULES)
    lo, hi = (u(y) for y in case["rows"])

    def lane(x):
        ys = [y for y in pb.grid.li_y if lo <= y <= hi]
        nodes = {("li", u(x), y) for y in ys}
        wires = {k for k in pb.grid.wires if k[0] == "li" and k[1] in nodes and k[2] in nodes}
        return nodes | wires

    n = case["net"]
    apart = {n: lane(case["lanes"][0]) | lane(case["lanes"][1])}
    cuts = A.shape_rows(pb, apart)
    assert [f.rule for f in cuts] == ["li notch"]
    assert cuts[0].one_of and all(k[1] == u(case["fill"]) or k[0] == "li" for k in cuts[0].one_of)
    filled = {n: apart[n] | lane(case["fill"])}
    assert A.shape_rows(pb, filled) == []
