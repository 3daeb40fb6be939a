"""Implant strip tests."""
import pytest

from oxflo import template as T
from oxflo.circuits import load_cell
from oxflo.layout import place as P
from oxflo.layout.geometry import LayoutError, Rect, build_frame, u
from oxflo.layout.tapcell import tap_frame, tap_implants
from oxflo.rules import RuleError, load_rules

RULES = load_rules()
H = u(T.CELL_HEIGHT)
OVER = u(T.IMPLANT_OVER_RAIL)


def _frame(cell):
    c = load_cell(f"cells/{cell}.toml")
    if c.kind == "tap":
        return tap_frame(c.name, RULES)[0]
    return build_frame(P.place(c), c)


def _rail_strips(fr):
    """(bottom of nsdm, top of psdm) over the cell's whole width."""
    nsdm = [r for r in fr.implants["NSDM"] if r.x1 == 0 and r.x2 == fr.width]
    psdm = [r for r in fr.implants["PSDM"] if r.x1 == 0 and r.x2 == fr.width]
    return min(r.y1 for r in nsdm), max(r.y2 for r in psdm)


@pytest.mark.parametrize("cell", ["oxf_inv_x1", "oxf_buf_x2", "oxf_tap"])
def test_every_cell_carries_strips_past_its_rails(cell):
    print(f"strips of {cell}")
    assert _rail_strips(_frame(cell)) == (-OVER, H + OVER)


def test_tap_implants_clear_of_the_strips():
    fr, shapes = tap_frame("oxf_tap", RULES)
    taps = {t: r for t, r in shapes if t in ("psubdiff", "nsubdiff")}
    nsdm = sorted(fr.implants["NSDM"], key=lambda r: r.y1)
    psdm = sorted(fr.implants["PSDM"], key=lambda r: r.y1)

    # the ptap's psdm sits between the VGND strip and the midline, enclosing the tap
    assert nsdm[0].y2 == psdm[0].y1 == taps["psubdiff"].y1 - u(RULES["psd.5b"])
    assert psdm[0].y2 <= u(T.MIDLINE) - u(RULES["psdm.1"])

    # the ntap's nsdm sits between the midline and the VPWR strip, enclosing the tap
    assert nsdm[1].y2 == psdm[1].y1 == taps["nsubdiff"].y2 + u(RULES["nsd.5b"])
    assert nsdm[1].y1 >= u(T.MIDLINE) + u(RULES["nsdm.1"])

    # no implant of one kind overlaps the other
    assert not any(n.overlaps(p) for n in nsdm for p in psdm)


def _taps(ptap_y1, ntap_y2, height=84):
    x1, x2 = 31, 65
    return {"psubdiff": Rect(x1, ptap_y1, x2, ptap_y1 + height),
            "nsubdiff": Rect(x1, ntap_y2 - height, x2, ntap_y2)}


def test_strip_at_the_width_rule_passes():
    # VGND strip from -0.19 um to 0.19 um: exactly nsdm.2 (0.38 um)
    ptap_y1 = u(0.19) + u(RULES["psd.5b"])
    implants = tap_implants("edge", u(T.SITE_WIDTH), H, _taps(ptap_y1, H - ptap_y1), RULES)
    assert implants["NSDM"][0].y2 - implants["NSDM"][0].y1 == u(RULES["nsdm.2"])


def test_strip_just_under_the_width_rule_fails():
    # one grid step lower: the VGND strip is 0.375 um, under nsdm.2
    ptap_y1 = u(0.19) + u(RULES["psd.5b"]) - 1
    with pytest.raises(LayoutError, match="NSDM"):
        tap_implants("narrow_nsdm", u(T.SITE_WIDTH), H, _taps(ptap_y1, H - u(0.19) - u(RULES["nsd.5b"])), RULES)


def test_psdm_strip_just_under_the_width_rule_fails():
    ptap_y1 = u(0.22) + u(RULES["psd.5b"])
    ntap_y2 = H - u(0.19) - u(RULES["nsd.5b"]) + 1
    with pytest.raises(LayoutError, match="PSDM"):
        tap_implants("narrow_psdm", u(T.SITE_WIDTH), H, _taps(ptap_y1, ntap_y2), RULES)


def test_tap_implant_at_the_midline_spacing_fails():
    # a tall ntap whose nsdm would reach below midline + nsdm.1
    low = u(T.MIDLINE) + u(RULES["nsdm.1"]) + u(RULES["nsd.5b"]) - 1
    ntap_y2 = u(3.0)
    with pytest.raises(LayoutError, match="midline"):
        tap_implants("tall_ntap", u(T.SITE_WIDTH), H, _taps(u(0.35), ntap_y2, height=ntap_y2 - low), RULES)


def test_missing_enclosure_rule_fails(tmp_path):
    bad = tmp_path / "rules.toml"
    bad.write_text(RULES.path.read_text().replace('[rules."nsd.5b"]', '[rules."nsd.5x"]'))
    with pytest.raises(RuleError, match="nsd.5b"):
        load_rules(bad)
