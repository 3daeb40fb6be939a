"""Router and frame tests."""
import pytest

from oxflo import template as T
from oxflo.circuits.model import Circuit, Device
from oxflo.layout import accept as A
from oxflo.layout import place as P
from oxflo.layout.geometry import LayoutError, Rect, build_frame, channel_of, u
from oxflo.layout.grid import build_problem
from oxflo.layout.route import route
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


def pins_on_tracks(fr, pins: dict) -> list:
    """Pins that are not li1 on an li1 x-track at a met1 track's y."""
    xs = {u(x) for x in T.li_x_tracks(fr.width / T.DBU_PER_UM)}
    ys = {u(T.track_y(j)) for j in range(1, T.M1_TRACKS - 1)}
    return [(n, r) for n, r in pins.items() if ((r.x1 + r.x2) // 2, (r.y1 + r.y2) // 2) not in
            {(x, y) for x in xs for y in ys} or r.x2 - r.x1 != u(RULES["li.1"])]


def test_inverter_routes_with_a_stub():
    # DR17: Y holds the drain lane through the channel, so A's pad leaves its gate lane by a
    # stub that joins it to the gate beside it
    c, fr = inverter()
    rt = route(fr, c, RULES)
    assert rt.status == "OPTIMAL"
    assert set(rt.pins) == {"A", "Y"} and not pins_on_tracks(fr, rt.pins)
    assert rt.m1_tracks == 0 and rt.stubs == 1
    pads = [r for kind, net, r in rt.cuts if kind == "polycont" and net == "A"]
    assert len(pads) == 1 and (pads[0].x1 + pads[0].x2) // 2 not in fr.gate_lanes


def test_accepted_route_breaks_no_row():
    c, fr = inverter()
    rt = route(fr, c, RULES)
    assert A.check(build_problem(fr, c, RULES), rt.used, rt.pin_nodes, m1_cap=0) == []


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
    # toward the midline, signal strips keep li.3 from the li1 rails and from the channel's
    # first and last rows
    c, fr = inverter(0.42, 0.61)
    for row, r, f in fr.diffs:
        if row == "N":
            assert r.y1 == u(T.N_EDGE) and r.y1 >= u(0.36)
        else:
            assert r.y2 == u(T.P_EDGE) and r.y2 <= u(2.96)
    rail, half = u(T.RAIL_HALF), u(RULES["li.1"]) // 2
    space = u(RULES["li.3"])
    for s in fr.strips:
        if s.net == "Y":
            assert s.strip.y1 - rail >= space
            assert fr.height - rail - s.strip.y2 >= space
        assert s.strip.y2 + space <= fr.channel.rows[0] - half or \
            s.strip.y1 - space >= fr.channel.rows[-1] + half


@pytest.mark.parametrize("wn", [0.36, 0.37])
def test_narrow_nfet_carries_a_signal_contact(wn):
    # DR32: the contact stays licon.5c inside the diffusion, and the strip's li1 runs past the
    # diffusion toward the midline, li.3 clear of the rail
    c, fr = inverter(wn, 0.42, {"N": 0.42, "P": 0.61})
    diff = next(r for row, r, f in fr.diffs if row == "N")
    strip = next(s for s in fr.strips if s.row == "N" and s.net == "Y")
    enc = u(RULES["licon.5c"])
    for ct in strip.contacts:
        assert ct.y1 - diff.y1 >= enc and diff.y2 - ct.y2 >= enc
    assert strip.strip.y1 - u(T.RAIL_HALF) >= u(RULES["li.3"])
    assert strip.strip.y2 > diff.y2
    assert route(fr, c, RULES).status == "OPTIMAL"


@pytest.mark.parametrize("caps", [CAPS, {"N": 0.42, "P": 0.61}])
def test_route_at_the_caps_holds_at_every_width(caps):
    # DR30: strips and ended gates are drawn at the caps, so the route found on the frame at
    # the caps passes the rows of the frames at the least widths and in between; the
    # flip-flops' caps leave the channel no slack
    c, fr = inverter(caps["N"], caps["P"], caps)
    rt = route(fr, c, RULES)
    middle = (round((0.36 + caps["N"]) / 2, 2), round((0.42 + caps["P"]) / 2, 2))
    for wn, wp in ((0.36, 0.42), middle, (caps["N"], caps["P"])):
        cw, fw = inverter(wn, wp, caps)
        assert [s.strip for s in fw.strips] == [s.strip for s in fr.strips]
        assert [g.poly for g in fw.gates] == [g.poly for g in fr.gates]
        assert A.check(build_problem(fw, cw, RULES), rt.used, rt.pin_nodes) == []
    narrow = inverter(0.36, 0.42, caps)[1]
    assert [d for _, d, _ in narrow.diffs] != [d for _, d, _ in fr.diffs]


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
    fr = build_frame(p, c)
    assert not fr.straight and {g.row for g in fr.gates} == {"N", "P"}
    rt = route(fr, c, RULES)
    side, end = u(RULES["licon.8"]), u(RULES["licon.8a"])
    pads = [(net, Rect(r.x1 - side, r.y1 - end, r.x2 + side, r.y2 + end))
            for kind, net, r in rt.cuts if kind == "polycont"]
    assert {net for net, _ in pads} == {"A", "B"}
    for net_a, a in pads:
        for net_b, b in pads:
            if net_a != net_b:
                assert a.gap(b) >= u(RULES["poly.2"])
