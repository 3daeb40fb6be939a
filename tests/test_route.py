"""Router and frame tests."""
import pytest

from oxflo import template as T
from oxflo.circuits.model import Circuit, Device
from oxflo.circuits.topologies import buffer
from oxflo.layout import place as P
from oxflo.layout.geometry import LayoutError, Rect, build_frame, channel_of, u
from oxflo.layout.route import RouteInfeasible, fill_notches, route, tree_of
from oxflo.layout.solver import SolveError
from oxflo.rules import load_rules

RULES = load_rules()
DIRS = {"A": "input", "Y": "output", "VGND": "inout", "VNB": "inout", "VPB": "inout", "VPWR": "inout"}
CAPS = {"N": 0.52, "P": 0.74}


def inverter(wn=0.52, wp=0.74, caps=CAPS):
    c = Circuit("inv", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], DIRS,
                [Device("inv.n", "nfet", "Y", "A", "VGND", "VNB", wn),
                 Device("inv.p", "pfet", "Y", "A", "VPWR", "VPB", wp)], caps=caps, channel_rows=2)
    return c, build_frame(P.place(c), c)


def test_inverter_routes_with_a_stub():
    # DR17: Y holds the drain lane through the channel, so A's pad cannot stay on its gate
    # lane beside it; a poly stub moves it to the source lane, where the pin is.
    c, fr = inverter()
    rt = route(fr, c, RULES)
    assert rt.status == "OPTIMAL"
    assert set(rt.pins) == {"A", "Y"}
    assert rt.length <= rt.cap and rt.m1_tracks == 0
    assert rt.stubs == 1
    pads = [r for kind, net, r in rt.cuts if kind == "polycont" and net == "A"]
    assert len(pads) == 1 and (pads[0].x1 + pads[0].x2) // 2 not in fr.gate_lanes


def test_unroutable_buffer_is_proven_infeasible():
    # The 4-site buffer: no lane is left for A's pad (see test_cli)
    c = buffer("buf", {"in.n": 0.52, "in.p": 0.74, "out.n": 1.04, "out.p": 1.48}, CAPS, 2)
    p = P.place(c)
    assert p.sites == 4
    with pytest.raises(RouteInfeasible) as e:
        route(build_frame(p, c), c, RULES)
    assert e.value.work > 0


def test_count_limit_fails():
    # DR7: a count limit reached in the router is a failure, never a layout
    c, fr = inverter()
    with pytest.raises(SolveError) as e:
        route(fr, c, RULES, limit=1e-9)
    assert e.value.status not in ("OPTIMAL", "INFEASIBLE")


def test_channel_is_drawn_from_the_caps():
    # DR18: widths inside the caps keep the channel; the rows move only with the caps
    _, small = inverter(0.42, 0.42)
    _, large = inverter(0.52, 0.74)
    assert small.channel == large.channel and small.rows == large.rows
    bigger = channel_of({"N": 0.42, "P": 0.61}, 4, "ff")
    assert len(bigger.rows) == T.FLIPFLOP_CHANNEL_ROWS
    # one step more on a cap leaves three rows, and a flip-flop needs four
    with pytest.raises(LayoutError, match="3 li1 rows; the cell needs 4"):
        channel_of({"N": 0.43, "P": 0.61}, 4, "ff")


def test_finger_taller_than_its_cap_fails():
    with pytest.raises(LayoutError, match="taller than the N cap"):
        inverter(0.53, 0.74)


def test_rows_hang_from_the_rails():
    # DR20: the N edge at least 0.36 um from VGND, the P edge at most 2.96 um; devices grow
    # toward the midline, and signal contacts keep li.3 from the li1 rails
    c, fr = inverter(0.42, 0.61)
    for row, r, f in fr.diffs:
        if row == "N":
            assert r.y1 == u(T.N_EDGE) and r.y1 >= u(0.36)
        else:
            assert r.y2 == u(T.P_EDGE) and r.y2 <= u(2.96)
    rail = u(T.RAIL_HALF)
    for s in fr.strips:
        if s.net == "Y":
            assert s.strip.y1 - rail >= u(RULES["li.3"])
            assert fr.height - rail - s.strip.y2 >= u(RULES["li.3"])
        assert s.strip.y2 <= fr.channel.bottom or s.strip.y1 >= fr.channel.top


def test_notch_between_one_nets_shapes_is_filled():
    a, b = Rect(0, 0, 34, 34), Rect(40, 0, 74, 34)      # 0.03 um apart, li.3 is 0.17 um
    out = fill_notches({"n": [("li", a), ("li", b)]}, RULES)["n"]
    assert ("li", Rect(34, 0, 40, 34)) in out
    far = Rect(80, 0, 114, 34)                          # 0.23 um apart: left alone
    assert len(fill_notches({"n": [("li", a), ("li", far)]}, RULES)["n"]) == 2


def test_split_column_pads_keep_poly_spacing():
    # DR19: a split column's N and P gates are different nets; their pads keep poly.2
    dirs = {"A": "input", "B": "input", "Y": "output", "Z": "output",
            "VGND": "inout", "VNB": "inout", "VPB": "inout", "VPWR": "inout"}
    c = Circuit("split", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"], dirs,
                [Device("a.n", "nfet", "Y", "A", "VGND", "VNB", 0.42),
                 Device("b.p", "pfet", "Z", "B", "VPWR", "VPB", 0.42)],
                caps={"N": 0.42, "P": 0.61}, channel_rows=T.FLIPFLOP_CHANNEL_ROWS)
    p = P.place(c)
    assert [s.column.split for s in p.slots] == [True]
    rt = route(build_frame(p, c), c, RULES)
    side, end = u(RULES["licon.8"]), u(RULES["licon.8a"])
    pads = [(net, Rect(r.x1 - side, r.y1 - end, r.x2 + side, r.y2 + end))
            for kind, net, r in rt.cuts if kind == "polycont"]
    assert {net for net, _ in pads} == {"A", "B"}
    for net_a, a in pads:
        for net_b, b in pads:
            if net_a != net_b:
                assert a.gap(b) >= u(RULES["poly.2"])



def _graph(edges):
    adj = {}
    for a, b in edges:
        adj.setdefault(a, []).append((b, (a, b)))
        adj.setdefault(b, []).append((a, (a, b)))
    return adj


def test_tree_trims_dangling_branches_and_loose_loops():
    # A-x-B joins the terminals; x-y-z dangles, and the loop p-q-r touches nothing
    adj = _graph([("A", "x"), ("x", "B"), ("x", "y"), ("y", "z"),
                  ("p", "q"), ("q", "r"), ("r", "p")])
    nodes, edges = tree_of(adj, {"A", "B"})
    assert nodes == {"A", "x", "B"}
    assert edges == {("A", "x"), ("x", "B")}


def test_tree_keeps_a_terminal_at_a_leaf_and_a_lone_terminal():
    adj = _graph([("A", "x"), ("x", "y")])
    assert tree_of(adj, {"A", "y"}) == ({"A", "x", "y"}, {("A", "x"), ("x", "y")})
    assert tree_of(adj, {"A"}) == ({"A"}, set())
