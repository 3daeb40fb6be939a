"""Circuit tests."""
from pathlib import Path

import pytest

from oxflo import template as T
from oxflo.circuits import CellError, load_cell
from oxflo.circuits.__main__ import main
from oxflo.circuits.model import Circuit, Device
from oxflo.circuits.schematic import write_schematic
from oxflo.circuits.topologies import TOPOLOGIES, buffer, inverter, tap
from oxflo.circuits.widths import WidthError, check_widths

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "circuits"
CELLS = ("oxf_inv_x1", "oxf_buf_x2", "oxf_tap")
CAPS = {"N": 0.52, "P": 0.74}
LAYOUT = "[layout]\ncap_n = 0.52\ncap_p = 0.74\nchannel_rows = 2\n"
INV_WIDTHS = '[widths]\n"inv.n" = 0.52\n"inv.p" = 0.74\n'


def one(kind, w, cell="oxf_t"):
    return check_widths({"m": kind}, {"m": w}, cell=cell)


@pytest.mark.parametrize("kind,low,ok", [("nfet", 0.35, 0.36), ("pfet", 0.41, 0.42)])
def test_width_minimum(kind, low, ok):
    with pytest.raises(WidthError, match=rf"cell oxf_t: m: width {low} um is below the {kind}"):
        one(kind, low)
    assert one(kind, ok) == ({"m": ok}, {"m": 1})


def test_width_off_grid():
    with pytest.raises(WidthError, match=r"m: width 0.425 um is off the 0.01 um grid"):
        one("pfet", 0.425)


def test_width_unknown_device():
    with pytest.raises(WidthError, match=r"cell oxf_t: inv.x: names no device") as e:
        inverter("oxf_t", {"inv.n": 0.52, "inv.p": 0.74, "inv.x": 0.5})
    assert e.value.problems == [("inv.x", e.value.problems[0][1])]


def test_width_missing_device():
    with pytest.raises(WidthError, match=r"cell oxf_t: inv.p: has no width"):
        inverter("oxf_t", {"inv.n": 0.52})


def test_width_not_a_number():
    with pytest.raises(WidthError, match=r"inv.n: width"):
        inverter("oxf_t", {"inv.n": "0.52", "inv.p": 0.74})


def test_finger_below_minimum():
    # 0.80 um of pfet needs 2 fingers (cap 0.74) of 0.40 um, under the 0.42 um minimum
    with pytest.raises(WidthError, match=r"inv.p: width 0.8 um splits into 2 fingers"):
        inverter("oxf_t", {"inv.n": 0.52, "inv.p": 0.80}, CAPS)


@pytest.mark.parametrize("kind,cap", [("nfet", 0.8), ("pfet", 0.9), ("pfet_hvt", 0.9)])
def test_width_at_and_past_cap(kind, cap):
    caps = {"N": 0.8, "P": 0.9}
    assert check_widths({"m": kind}, {"m": cap}, cell="oxf_t", caps=caps)[1] == {"m": 1}
    past = round(cap + 0.01, 2)
    assert check_widths({"m": kind}, {"m": past}, cell="oxf_t", caps=caps)[1] == {"m": 2}
    assert check_widths({"m": kind}, {"m": 2 * cap}, cell="oxf_t", caps=caps)[1] == {"m": 2}
    assert check_widths({"m": kind}, {"m": round(2 * cap + 0.01, 2)}, cell="oxf_t",
                        caps=caps)[1] == {"m": 3}


def test_caps_replace_the_template_limit():
    # 0.80 um of nfet is one finger under the template's limit and two under a 0.52 um cap
    assert one("nfet", 0.80) == ({"m": 0.8}, {"m": 1})
    c = inverter("oxf_t", {"inv.n": 0.80, "inv.p": 0.74}, CAPS, 2)
    assert {d.name: d.fingers for d in c.devices} == {"inv.n": 2, "inv.p": 1}
    assert [d.finger_widths() for d in c.devices] == [[0.4, 0.4], [0.74]]
    assert (c.caps, c.channel_rows) == (CAPS, 2)


@pytest.mark.parametrize("caps,why", [
    ({"N": 0.97, "P": 0.74}, r"\(cap N\): cap 0.97 um is above the tallest N finger 0.965"),
    ({"N": 0.52, "P": 1.12}, r"\(cap P\): cap 1.12 um is above the tallest P finger 1.115"),
    ({"N": 0.35, "P": 0.74}, r"\(cap N\): cap 0.35 um is below the nfet minimum 0.36"),
    ({"N": 0.52, "P": 0.41}, r"\(cap P\): cap 0.41 um is below the pfet minimum 0.42"),
    ({"N": 0.525, "P": 0.74}, r"\(cap N\): cap 0.525 um is off the 0.01 um grid"),
    ({"N": 0.52}, r"is not a table of N and P"),
])
def test_cap_bounds(caps, why):
    with pytest.raises(WidthError, match=why):
        check_widths({"m": "nfet"}, {"m": 0.42}, cell="oxf_t", caps=caps)
    assert check_widths({"m": "nfet"}, {"m": 0.42}, cell="oxf_t",
                        caps={"N": 0.96, "P": 1.11})[1] == {"m": 1}


def test_topologies():
    assert set(TOPOLOGIES) == {"inverter", "buffer", "tap", "dffr", "dffsr"}
    inv = inverter("oxf_t", {"inv.n": 0.52, "inv.p": 0.74}, CAPS, 2)
    assert inv.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert inv.signal_ports == ["A", "Y"]
    assert [(d.name, d.kind, d.d, d.g, d.s, d.b) for d in inv.devices] == [
        ("inv.n", "nfet", "Y", "A", "VGND", "VNB"), ("inv.p", "pfet", "Y", "A", "VPWR", "VPB")]
    buf = buffer("oxf_b", {"in.n": 0.52, "in.p": 0.74, "out.n": 1.04, "out.p": 1.48}, CAPS, 2)
    assert buf.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert {d.name: d.fingers for d in buf.devices} == {"in.n": 1, "in.p": 1, "out.n": 2,
                                                        "out.p": 2}
    t = tap("oxf_tp", {})
    assert (t.ports, t.devices, t.kind) == (["VGND", "VPWR"], [], "tap")
    with pytest.raises(WidthError, match="names no device"):
        tap("oxf_tp", {"x.n": 0.5})


def test_model_name_dr1():
    c = Circuit("oxf_t", ["D", "G", "S", "B"], dict.fromkeys("DGSB", "inout"),
                [Device("a.n", "nfet", "D", "G", "S", "B", 0.36),
                 Device("b.n", "nfet", "D", "G", "S", "B", 0.42),
                 Device("c.p", "pfet", "D", "G", "S", "B", 0.42),
                 Device("d.p", "pfet_hvt", "D", "G", "S", "B", 0.42)])
    lines = write_schematic(c).splitlines()
    assert lines[2] == f"Xa_n D G S B {T.NFET_SPECIAL} w=0.36 l=0.15"
    assert lines[3] == f"Xb_n D G S B {T.NFET} w=0.42 l=0.15"
    assert lines[4] == f"Xc_p D G S B {T.PFET} w=0.42 l=0.15"
    assert lines[5] == f"Xd_p D G S B {T.PFET_HVT} w=0.42 l=0.15"
    assert T.NFET_SPECIAL == "sky130_fd_pr__special_nfet_01v8"
    assert T.NFET == "sky130_fd_pr__nfet_01v8"


def test_fingers():
    assert Device("x", "nfet", "D", "G", "S", "B", 1.04, fingers=2).finger_widths() == [0.52, 0.52]
    assert Device("x", "nfet", "D", "G", "S", "B", 0.91, fingers=2).finger_widths() == [0.46, 0.45]
    c = Circuit("oxf_t", ["D", "G", "S", "B"], dict.fromkeys("DGSB", "inout"),
                [Device("m.p", "pfet", "D", "G", "S", "B", 0.91, fingers=2)])
    assert write_schematic(c).splitlines()[2:4] == [
        f"Xm_p_f0 D G S B {T.PFET} w=0.46 l=0.15", f"Xm_p_f1 D G S B {T.PFET} w=0.45 l=0.15"]


def test_schematic_format_and_determinism():
    c = load_cell(ROOT / "cells" / "oxf_inv_x1.toml")
    text = write_schematic(c)
    assert text == write_schematic(load_cell(ROOT / "cells" / "oxf_inv_x1.toml"))
    assert text.splitlines()[0] == ("* Generated by oxflo.circuits.schematic from "
                                    "cells/oxf_inv_x1.toml; do not edit.")
    assert text.splitlines()[1] == ".subckt oxf_inv_x1 A VGND VNB VPB VPWR Y"
    assert text.endswith(".ends\n")


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematics_are_current(cell):
    src = ROOT / "cells" / f"{cell}.toml"
    assert src.read_text().startswith("#")
    assert (ROOT / "cells" / f"{cell}.spice").read_text() == write_schematic(load_cell(src))


def write_case(name, text):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{name}.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("name,text,why", [
    ("oxf_nokey", 'cell = "oxf_nokey"\n[widths]\n', "missing key"),
    ("oxf_badtopo", 'cell = "oxf_badtopo"\ntopology = "ring"\n[widths]\n', "unknown topology"),
    ("oxf_garbled", 'cell = "oxf_garbled\ntopology = inverter\n', "not valid TOML"),
    ("oxf_othername", 'cell = "oxf_x"\ntopology = "tap"\n[widths]\n', "differs from"),
    ("oxf_badwidth", 'cell = "oxf_badwidth"\ntopology = "inverter"\n' + LAYOUT
                     + '[widths]\n"inv.n" = 0.35\n"inv.p" = 0.42\n', "inv.n: width 0.35"),
    ("oxf_nocaps", 'cell = "oxf_nocaps"\ntopology = "inverter"\n' + INV_WIDTHS,
     "cell oxf_nocaps states no height caps"),
])
def test_load_cell_errors(name, text, why):
    path = write_case(name, text)
    with pytest.raises(CellError, match=why) as e:
        load_cell(path)
    assert str(path) in str(e.value)


@pytest.mark.parametrize("name,layout,why", [
    ("oxf_layout_garbled", "layout = 0.52\n", "layout is not a table"),
    ("oxf_layout_missing", "[layout]\ncap_n = 0.52\ncap_p = 0.74\n",
     r"\[layout\] has no channel_rows"),
    ("oxf_layout_unknown", LAYOUT + "cap_x = 0.5\n", r"\[layout\] has unknown key\(s\) cap_x"),
    ("oxf_layout_text", LAYOUT.replace("0.52", '"0.52"'), r"cap_n: cap '0.52' is not a number"),
    ("oxf_layout_rows", LAYOUT.replace("= 2", "= 0"), "channel_rows: 0 is less than 1"),
    ("oxf_layout_rowfloat", LAYOUT.replace("= 2", "= 2.5"),
     "channel_rows: 2.5 is not a whole number"),
    ("oxf_cap_high", LAYOUT.replace("0.74", "1.12"),
     "cap_p: cap 1.12 um is above the tallest P finger 1.115"),
    ("oxf_cap_low", LAYOUT.replace("0.52", "0.35"),
     "cap_n: cap 0.35 um is below the nfet minimum 0.36"),
    ("oxf_cap_grid", LAYOUT.replace("0.52", "0.525"),
     "cap_n: cap 0.525 um is off the 0.01 um grid"),
])
def test_layout_errors(name, layout, why):
    path = write_case(name, f'cell = "{name}"\ntopology = "inverter"\n' + layout + INV_WIDTHS)
    with pytest.raises(CellError, match=why) as e:
        load_cell(path)
    assert str(path) in str(e.value)


def test_load_cell_caps():
    layout = LAYOUT.replace("0.52", "0.8")
    path = write_case("oxf_caps", 'cell = "oxf_caps"\ntopology = "inverter"\n' + layout
                      + '[widths]\n"inv.n" = 0.81\n"inv.p" = 0.74\n')
    c = load_cell(path)
    assert (c.caps, c.channel_rows) == ({"N": 0.8, "P": 0.74}, 2)
    assert [d.finger_widths() for d in c.devices] == [[0.41, 0.4], [0.74]]
    # the tap has no devices and needs no caps
    t = load_cell(write_case("oxf_tapcase", 'cell = "oxf_tapcase"\ntopology = "tap"\n[widths]\n'))
    assert (t.caps, t.channel_rows, t.devices) == (None, 0, [])


def test_cli(capsys):
    out = CASES / "oxf_cli.spice"
    src = write_case("oxf_cli", 'cell = "oxf_cli"\ntopology = "inverter"\n' + LAYOUT
                     + '[widths]\n"inv.n" = 0.36\n"inv.p" = 0.42\n')
    assert main([str(src), "-o", str(out)]) == 0
    assert f"Xinv_n Y A VGND VNB {T.NFET_SPECIAL} w=0.36 l=0.15" in out.read_text()
    assert main([str(CASES / "oxf_absent.toml")]) == 1
    assert "oxf_absent.toml" in capsys.readouterr().err
