"""Router tests."""
import pytest

from oxflo.circuits.model import Circuit, Device
from oxflo.layout import place as P
from oxflo.layout.geometry import build_frame
from oxflo.layout.route import RouteInfeasible, fill_notches, route
from oxflo.layout.geometry import Rect
from oxflo.layout.solver import SolveError
from oxflo.rules import load_rules

DIRS = {"A": "input", "Y": "output", "VGND": "inout", "VNB": "inout", "VPB": "inout", "VPWR": "inout"}


def inverter():
    c = Circuit("inv", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], DIRS,
                [Device("inv.n", "nfet", "Y", "A", "VGND", "VNB", 0.52),
                 Device("inv.p", "pfet", "Y", "A", "VPWR", "VPB", 0.74)])
    return c, build_frame(P.place(c), c)


def test_inverter_routes():
    c, fr = inverter()
    rt = route(fr, c, load_rules())
    assert rt.status == "OPTIMAL"
    assert set(rt.pins) == {"A", "Y"}
    assert rt.length <= rt.cap


def test_no_pin_track_is_proven_infeasible():
    # With no lane centred on an li1 track no pin can be reached: the model must prove it.
    c, fr = inverter()
    fr.lanes = [(lo, hi, lo + 1, px) for lo, hi, cx, px in fr.lanes]
    with pytest.raises(RouteInfeasible):
        route(fr, c, load_rules())


def test_count_limit_fails():
    # DR7: a count limit reached in the router is a failure
    c, fr = inverter()
    with pytest.raises(SolveError) as e:
        route(fr, c, load_rules(), limit=1e-9)
    assert e.value.status not in ("OPTIMAL", "INFEASIBLE")


def test_notch_between_one_nets_shapes_is_filled():
    rules = load_rules()
    a, b = Rect(0, 0, 34, 34), Rect(40, 0, 74, 34)      # 0.03 um apart, li.3 is 0.17 um
    out = fill_notches({"n": [("li", a), ("li", b)]}, rules)["n"]
    assert ("li", Rect(34, 0, 40, 34)) in out
    far = Rect(80, 0, 114, 34)                          # 0.23 um apart: left alone
    assert len(fill_notches({"n": [("li", a), ("li", far)]}, rules)["n"]) == 2
