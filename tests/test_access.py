"""Pin access tests."""
import re
import tomllib
from pathlib import Path

import pytest

from oxflo.circuits import load_cell
from oxflo.layout import access as A
from oxflo.layout.geometry import Rect, u
from oxflo.rules import load_rules
from test_rules import _edit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "access"
RULES = load_rules()
LISTED = tomllib.loads((ROOT / "signoff" / "oxflo.toml").read_text())["library"]["cells"]

HEAD = """VERSION 5.7 ;
  NOWIREEXTENSIONATPIN ON ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
"""


def _lef(name, body, size="0.960 BY 3.330"):
    """Write a one-macro LEF case to tests/cases/access."""
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{name}.lef"
    path.write_text(f"{HEAD}MACRO case\n  CLASS CORE ;\n  SIZE {size} ;\n{body}END case\nEND LIBRARY\n")
    return path


def _pin(rects, layer="li1", name="A", use="SIGNAL"):
    lines = "".join(f"        RECT {r} ;\n" for r in rects)
    return (f"  PIN {name}\n    DIRECTION INPUT ;\n    USE {use} ;\n    PORT\n      LAYER {layer} ;\n"
            f"{lines}    END\n  END {name}\n")


def _obstruction(rects, layer="met1"):
    lines = "".join(f"        RECT {r} ;\n" for r in rects)
    return f"  OBS\n      LAYER {layer} ;\n{lines}  END\n"


# A pin whose li1 holds one mcon, at x = 0.24 um on the met1 track at y = 1.665 um
PIN_A = _pin(["0.155 1.580 0.325 1.750"])


@pytest.mark.parametrize("cell", LISTED)
def test_every_signal_pin_of_a_listed_cell_takes_a_stacked_via(cell):
    # DR34: each signal pin of every listed cell has an access point where an mcon with a via1
    # stacked on it keeps m1.2 from every met1 of the cell
    macro = A.read_lef(ROOT / "lef" / f"{cell}.lef")[cell]
    points = A.require_access(macro, RULES)
    circuit = load_cell(ROOT / "cells" / f"{cell}.toml")
    assert set(points) == set(circuit.signal_ports)
    assert all(len(found) >= 1 for found in points.values())


def test_stacked_pad_is_the_platform_via():
    # The block's default via1 (M1M2_PR) has a 0.32 x 0.26 um met1 pad, larger than the mcon's
    pad = A.stacked_pad(0, 0, RULES)
    assert (pad.x2 - pad.x1, pad.y2 - pad.y1) == (u(0.32), u(0.26))


def test_stacked_pad_takes_the_larger_pad_on_each_side():
    # An mcon pad longer than the via's along x wins along x, and the via's still wins along y;
    # a via pad taller than the mcon's wins along y
    wide_mcon = A.stacked_pad(0, 0, load_rules(_edit("m1_5_wide", "m1.5", "value = 0.06\n", "value = 0.1\n")))
    assert (wide_mcon.x2, wide_mcon.y2) == (u(0.085 + 0.1), u(0.13))
    tall_via = A.stacked_pad(0, 0, load_rules(_edit("via_4a_tall", "via.4a", "value = 0.055\n", "value = 0.1\n")))
    assert (tall_via.x2, tall_via.y2) == (u(0.16), u(0.075 + 0.1))


@pytest.mark.parametrize("obstruction, count", [
    ("0.080 1.935 0.400 2.075", 1),      # m1.2 above the pad
    ("0.080 1.930 0.400 2.075", 0),      # one unit nearer
    ("0.540 1.535 0.680 1.795", 1),      # m1.2 beside it
    ("0.535 1.535 0.680 1.795", 0),      # one unit nearer
])
def test_met1_one_unit_too_close_takes_the_access_away(obstruction, count):
    path = _lef(f"met1_{obstruction.split()[0]}_{obstruction.split()[1]}", PIN_A + _obstruction([obstruction]))
    macro = A.read_lef(path)["case"]
    assert A.access_points(macro, RULES) == {"A": [(u(0.24), u(1.665))][:count]}
    if count:
        assert A.require_access(macro, RULES) == {"A": [(u(0.24), u(1.665))]}
    else:
        with pytest.raises(A.AccessError, match="case: no access point .* on A"):
            A.require_access(macro, RULES)


def test_the_pins_own_met1_counts():
    # A via1 pad beside the pin's own met1 would leave a notch, so its own met1 is kept clear too
    own = PIN_A.replace("    END\n  END A", "      LAYER met1 ;\n        RECT 0.080 1.930 0.400 2.075 ;\n    END\n  END A")
    macro = A.read_lef(_lef("own_met1", own))["case"]
    assert A.access_points(macro, RULES) == {"A": []}


def test_li1_must_hold_the_whole_mcon():
    # Two rects that meet cover the mcon together, in either order; a one-unit slot does not
    halves = ["0.155 1.580 0.240 1.750", "0.240 1.580 0.325 1.750"]
    for rects in (halves, halves[::-1]):
        macro = A.read_lef(_lef("li1_halves", _pin(rects)))["case"]
        assert A.access_points(macro, RULES) == {"A": [(u(0.24), u(1.665))]}
    macro = A.read_lef(_lef("li1_slot", _pin(["0.155 1.580 0.235 1.750", "0.240 1.580 0.325 1.750"])))["case"]
    assert A.access_points(macro, RULES) == {"A": []}
    short = A.read_lef(_lef("li1_short", _pin(["0.155 1.585 0.325 1.750"])))["case"]
    assert A.access_points(short, RULES) == {"A": []}


def test_power_pins_are_not_counted():
    rail = _pin(["0.000 -0.240 0.960 0.240"], layer="met1", name="VGND", use="GROUND")
    macro = A.read_lef(_lef("power_only", rail))["case"]
    assert A.access_points(macro, RULES) == {} and A.require_access(macro, RULES) == {}


def test_covered_by_a_union():
    square = Rect(0, 0, 10, 10)
    parts = [Rect(0, 0, 5, 10), Rect(5, 0, 10, 4), Rect(4, 4, 12, 10)]
    assert A.covered(square, parts) and A.covered(square, parts[::-1])
    assert not A.covered(square, parts[:2]) and not A.covered(square, [])


@pytest.mark.parametrize("name, text, message", [
    ("no_end_library", f"{HEAD}MACRO case\n  SIZE 0.960 BY 3.330 ;\nEND case\n", "no END LIBRARY"),
    ("open_macro", f"{HEAD}MACRO case\n  SIZE 0.960 BY 3.330 ;\n", "ends inside MACRO"),
    ("unknown_statement", f"{HEAD}MACRO case\n  SIZE 0.960 BY 3.330 ;\n  NOKIT 1 ;\nEND case\nEND LIBRARY\n",
     "cannot read 'NOKIT 1 ;'"),
    ("short_rect", f"{HEAD}MACRO case\n  SIZE 0.960 BY 3.330 ;\n" + PIN_A.replace("0.155 1.580 0.325 1.750", "0.155 1.580 0.325")
     + "END case\nEND LIBRARY\n", "cannot read 'RECT 0.155 1.580 0.325 ;'"),
    ("off_grid", f"{HEAD}MACRO case\n  SIZE 0.960 BY 3.330 ;\n" + PIN_A.replace("0.155 1.580", "0.156 1.580")
     + "END case\nEND LIBRARY\n", "'0.156' is not a length on the 0.005 um grid"),
    ("empty_rect", f"{HEAD}MACRO case\n  SIZE 0.960 BY 3.330 ;\n" + PIN_A.replace("0.155 1.580 0.325", "0.325 1.580 0.155")
     + "END case\nEND LIBRARY\n", "RECT with no area"),
    ("no_size", f"{HEAD}MACRO case\n  CLASS CORE ;\nEND case\nEND LIBRARY\n", "macro case has no SIZE"),
    ("wrong_end", f"{HEAD}MACRO case\n  SIZE 0.960 BY 3.330 ;\nEND nokit\nEND LIBRARY\n", "cannot read 'END nokit'"),
    ("no_macro", f"{HEAD}END LIBRARY\n", "no MACRO"),
    ("rect_outside_a_layer", f"{HEAD}MACRO case\n  SIZE 0.960 BY 3.330 ;\n  OBS\n        RECT 0 0 1 1 ;\n  END\n"
     "END case\nEND LIBRARY\n", "cannot read 'RECT 0 0 1 1 ;'"),
])
def test_garbled_lef_fails(name, text, message):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{name}.lef"
    path.write_text(text)
    with pytest.raises(A.AccessError, match=re.escape(f"{name}.lef") + ".*" + re.escape(message)):
        A.read_lef(path)


def test_missing_lef_fails():
    with pytest.raises(A.AccessError, match="nokit.lef: cannot read"):
        A.read_lef(CASES / "nokit.lef")
