"""Routing grid and model size tests."""
import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from oxflo import template as T
from oxflo.circuits import load_cell
from oxflo.layout import accept as A
from oxflo.layout import grid as G
from oxflo.layout import place as P
from oxflo.layout.geometry import Channel, Rect, build_frame, u
from oxflo.layout.route import ModelTooLarge, build_model, model_size, route
from oxflo.rules import load_rules
from test_rules import _edit

RULES = load_rules()
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SOURCES = ["cells/oxf_inv_x1.toml", "cells/oxf_buf_x2.toml", "tests/cases/circuits/ff_dffr.toml",
           "tests/cases/circuits/ff_dffsr.toml"]


def frame(source):
    c = load_cell(ROOT / source)
    return c, build_frame(P.place(c), c)


def test_step_divides_the_site_and_gives_the_pitch():
    # DR27: two nets' li1 stand at li.1 + li.3 rounded up to the step
    step = u(G.LI_STEP)
    assert u(T.SITE_WIDTH) % step == 0
    pitch = math.ceil(u(RULES["li.1"] + RULES["li.3"]) / step) * step
    assert pitch == u(0.36)


@pytest.mark.parametrize("source", SOURCES[:2])
def test_lanes_and_rows(source):
    c, fr = frame(source)
    g = G.build_grid(fr, RULES)
    step = u(G.LI_STEP)
    assert set(fr.lanes) <= set(g.li_x) and {s.x for s in fr.strips} <= set(g.li_x)
    assert all(b - a <= step for a, b in zip(g.li_x, g.li_x[1:]))
    low = u(T.RAIL_HALF) + u(RULES["li.3"]) + u(RULES["li.1"]) // 2
    assert low <= g.li_y[0] and g.li_y[-1] <= fr.height - low
    assert set(fr.channel.rows) <= set(g.li_y)
    assert {y for y in g.m1_y.values() if low <= y <= fr.height - low} <= set(g.li_y)
    assert all(b - a <= 2 * step for a, b in zip(g.li_y, g.li_y[1:]))


def test_pad_rows_keep_the_contact_rules():
    # A poly contact keeps licon.14 from the N cap and licon.9 + psdm.5a from the P cap: a row
    # at each limit takes pads, one unit nearer does not
    c = u(RULES["licon.1"]) // 2
    low = 100 + u(RULES["licon.14"]) + c
    high = 500 - u(RULES["licon.9"]) - u(RULES["psdm.5a"]) - c

    def rows(*ys):
        return G.pad_rows(SimpleNamespace(channel=Channel(100, 500, list(ys))), RULES)

    assert rows(low, high) == [low, high]
    assert rows(low - 1, high + 1) == []
    assert u(RULES["licon.9"]) + u(RULES["psdm.5a"]) == u(0.235)


def test_flipflop_caps_keep_pads_off_the_top_row():
    # Magic's rule for a poly contact beside P diffusion (0.235 um) leaves the top row of a
    # flip-flop's four to li1 and poly only
    c, fr = frame(SOURCES[2])
    g = G.build_grid(fr, RULES)
    pads = {k[4] for k in g.vias if k[0] == "licon"}
    assert pads == set(fr.channel.rows[:-1]) and len(fr.channel.rows) == T.FLIPFLOP_CHANNEL_ROWS


def test_lattice_keeps_a_point_half_a_step_away():
    assert G._lattice(0, 48, 24, {12}) == [0, 12, 24, 48]
    assert G._lattice(0, 48, 24, {13}) == [0, 13, 48]
    assert G._lattice(0, 48, 24, {11}) == [11, 24, 48]


@pytest.mark.parametrize("source", SOURCES[:2])
def test_model_size_counts_the_built_model(source):
    c, fr = frame(source)
    pb = G.build_problem(fr, c, RULES)
    proto = build_model(pb).model.Proto()
    assert model_size(pb) == (len(proto.variables), len(proto.constraints))


def test_model_at_the_limit_is_built_and_one_over_is_refused():
    c, fr = frame(SOURCES[0])
    pb = G.build_problem(fr, c, RULES)
    v, n = model_size(pb)
    assert route(fr, c, RULES, max_variables=v, max_constraints=n, problem=pb).status == "OPTIMAL"
    for limits in ((v - 1, n), (v, n - 1)):
        with pytest.raises(ModelTooLarge, match=f"{c.name}: the CP-SAT grid model would have {v} "
                                                f"variables and {n} constraints"):
            route(fr, c, RULES, max_variables=limits[0], max_constraints=limits[1], problem=pb)


@pytest.mark.parametrize("source", SOURCES)
def test_pin_positions_are_on_the_tracks(source):
    # DR22: every pin position of every cell and case is li1 on an li1 x-track at a met1
    # track's y inside the channel
    c, fr = frame(source)
    pb = G.build_problem(fr, c, RULES)
    xs = {u(x) for x in T.li_x_tracks(fr.width / T.DBU_PER_UM)}
    ys = {y for y in pb.grid.m1_y.values() if fr.channel.bottom < y < fr.channel.top}
    assert set(pb.pins) == set(c.signal_ports)
    for n, cand in pb.pins.items():
        assert cand and all(k[0] == "li" and k[1] in xs and k[2] in ys for k in cand), n


def _case(name):
    return tomllib.loads((CASES / "routing" / f"{name}.toml").read_text())


def test_wire_beside_a_fixed_shape_is_closed(monkeypatch):
    # DR28: a fixed shape beside the middle of a wire, clear of both its end nodes, closes the
    # wire to every other net; a route that takes it is refused
    case = _case("segment_middle")
    c, fr = frame(case["cell"])
    shape = Rect(*(u(v) for v in case["rect"]))
    real = G.fixed_shapes
    monkeypatch.setattr(G, "fixed_shapes", lambda fr, rules: real(fr, rules) + [("m1", shape, case["net"])])
    pb = G.build_problem(fr, c, RULES)
    a, b = (("m1", u(x), case["track"]) for x in case["lanes"])
    wire = ("m1", a, b)
    assert wire in pb.grid.wires
    space = u(RULES["m1.2"])
    assert pb.grid.rects(wire)["m1"].gap(shape) < space
    assert min(pb.grid.rects(k)["m1"].gap(shape) for k in (a, b)) >= space
    assert pb.allowed[wire] == [] and pb.allowed[a] and pb.allowed[b]
    found = A.check(pb, {"Y": {a, b, wire}}, {})
    assert any(isinstance(f, A.Violation) and f.rule == "ownership" and str(wire) in f.text
               for f in found)


def _cut_shapes(g, kind):
    return {key: rects for key, (_, _, _, rects) in g.vias.items() if key[0] == kind}


def test_each_cut_is_sized_by_its_own_rule():
    # DR33: a poly contact is cut by licon.1 and an mcon by ct.1. With ct.1 at 0.16 um the
    # mcon and its met1 pad shrink and every poly contact, pad and li1 stays; with licon.1 at
    # 0.18 um the poly contacts grow and every mcon stays.
    c, fr = frame(SOURCES[1])
    kit = G.build_grid(fr, RULES)
    small_rules = load_rules(_edit("ct1_016", "ct.1", "value = 0.17\n", "value = 0.16\n"))
    small_mcon = G.build_grid(fr, small_rules)
    big_licon = G.build_grid(fr, load_rules(_edit("licon1_018", "licon.1", "value = 0.17\n", "value = 0.18\n")))

    assert _cut_shapes(small_mcon, "licon") == _cut_shapes(kit, "licon")
    assert _cut_shapes(big_licon, "mcon") == _cut_shapes(kit, "mcon")
    assert set(_cut_shapes(small_mcon, "mcon")) == set(_cut_shapes(kit, "mcon"))
    for key, rects in _cut_shapes(small_mcon, "mcon").items():
        old = kit.vias[key][3]
        for layer in ("mcon", "m1"):
            r, o = rects[layer], old[layer]
            assert (r.x1 - o.x1, r.y1 - o.y1, o.x2 - r.x2, o.y2 - r.y2) == (1, 1, 1, 1), (key, layer)
        assert rects["mcon"].x2 - rects["mcon"].x1 == u(0.16)
    grown = _cut_shapes(big_licon, "licon")
    assert grown and set(grown) <= set(_cut_shapes(kit, "licon"))
    for key, rects in grown.items():
        old = kit.vias[key][3]
        assert rects["licon"].x2 - rects["licon"].x1 == u(0.18)
        for layer in ("licon", "po", "li"):
            r, o = rects[layer], old[layer]
            assert r.x1 <= o.x1 and r.y1 == o.y1 - 1 and r.y2 == o.y2 + 1 and r.x2 >= o.x2, (key, layer)

    # The rails' mcon follow ct.1
    rails = [r for layer, r, _ in G.fixed_shapes(fr, small_rules) if layer == "mcon"]
    assert rails and all(r.x2 - r.x1 == u(0.16) for r in rails)


def test_inverter_routes_with_a_smaller_mcon():
    # DR33: with ct.1 at 0.16 um the router refused oxf_inv_x1 while the poly contact was cut
    # by ct.1; cut by licon.1 it routes, and its poly contacts stay 0.17 um
    c, fr = frame(SOURCES[0])
    routing = route(fr, c, load_rules(_edit("ct1_016", "ct.1", "value = 0.17\n", "value = 0.16\n")))
    assert routing.status == "OPTIMAL"
    cuts = {(kind, r.x2 - r.x1, r.y2 - r.y1) for kind, _, r in routing.cuts}
    assert cuts == {("polycont", u(0.17), u(0.17))}


def test_pin_keep_out_is_the_pad_of_a_stacked_via():
    # DR34: met1 at m1.2 from the pad of an mcon with a via1 stacked on it is clear of a pin,
    # one unit nearer it crowds the pin, on either side; so does an mcon pad on the next track
    # that stood 0.125 um from the via1 pad over oxf_dffr_x1's CLK pin
    space = {layer: u(RULES[rule]) for layer, rule in G.SPACE_RULE.items()}
    key = ("li", u(0.24), u(1.665))
    pad = Rect(u(0.08), u(1.535), u(0.40), u(1.795))
    cases = {"above": Rect(pad.x1, pad.y2 + space["m1"], pad.x2, pad.y2 + 40),
             "above, one unit near": Rect(pad.x1, pad.y2 + space["m1"] - 1, pad.x2, pad.y2 + 40),
             "right": Rect(pad.x2 + space["m1"], pad.y1, pad.x2 + 40, pad.y2),
             "right, one unit near": Rect(pad.x2 + space["m1"] - 1, pad.y1, pad.x2 + 40, pad.y2),
             "mcon pad below": Rect(u(0.48) - 29, u(1.295) - 23, u(0.48) + 29, u(1.295) + 23)}
    crowd = [("m1", name, rect) for name, rect in cases.items()]
    assert G.pin_crowders(key, RULES, space, crowd) == sorted(
        ["above, one unit near", "right, one unit near", "mcon pad below"], key=repr)
