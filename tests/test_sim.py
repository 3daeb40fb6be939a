"""ngspice runner tests."""
import pytest

from oxflo import template as T
from oxflo.circuits.model import Circuit, Device
from oxflo.circuits.schematic import write_schematic
from oxflo.sim import SimError, run_deck
from oxflo.sim.ngspice import run_control, spice_number


def nfet_deck(title, subckt_text, cell):
    """One DC point of a single nfet at VGS = VDS = 1.8 V; id is the current out of its source
    (max over the single point: `find ... at=` fails on a one-point sweep)."""
    return f"""{title}
{subckt_text}Xdut d g s 0 {cell}
VD d 0 1.8
VG g 0 1.8
VS s 0 0
.dc VD 1.8 1.8 0.1
.meas dc id max i(VS)
.end
"""


def nfet_cell(w):
    cell = f"dr1_n{round(w * 100):03d}"
    c = Circuit(cell, ["D", "G", "S", "B"], dict.fromkeys("DGSB", "inout"),
                [Device("m.n", "nfet", "D", "G", "S", "B", w)])
    return cell, write_schematic(c, source="tests/test_sim.py")


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("w,model", [(0.36, T.NFET_SPECIAL), (0.42, T.NFET)])
def test_dr1_nfet_runs(tmp_path, w, model, corner):
    cell, sub = nfet_cell(w)
    assert f" {model} w={w} l=0.15" in sub
    run = tmp_path / f"{cell}_{corner}"
    res = run_deck(nfet_deck(f"DR1 {cell} {corner}", sub, cell), run, corner, measures=["id"])
    print(f"DR1 | {cell} | {model} | {corner} | id = {res['id']:.4e} A | {run}")
    # the right order: 100 to 1000 uA per um of width at VGS = VDS = 1.8 V
    assert 1e-4 * w < res["id"] < 1e-3 * w
    assert (run / ".spiceinit").read_text().endswith("set num_threads=1\n")


def test_ngspice_error(tmp_path):
    # DR1 itself: the plain nfet_01v8 model has no bin at 0.36 um
    sub = f".subckt dr1_bad D G S B\nXm D G S B {T.NFET} w=0.36 l=0.15\n.ends\n"
    run = tmp_path / "dr1_bad"
    with pytest.raises(SimError, match="could not find a valid modelname") as e:
        run_deck(nfet_deck("DR1 nfet_01v8 at 0.36", sub, "dr1_bad"), run, "tt")
    assert str(run) in str(e.value)


def test_failed_and_missing_measure(tmp_path):
    cell, sub = nfet_cell(0.42)
    deck = nfet_deck("missing vector", sub, cell).replace(
        ".end\n", ".meas dc bad max i(Vnone)\n.end\n")
    with pytest.raises(SimError, match="no such vector") as e:
        run_deck(deck, tmp_path / "bad", "tt")
    assert str(tmp_path / "bad") in str(e.value)
    with pytest.raises(SimError, match="measure\\(s\\) missing from the output: idsat"):
        run_deck(nfet_deck("absent", sub, cell), tmp_path / "absent", "tt", measures=["idsat"])


def test_pdk_root(tmp_path, monkeypatch):
    cell, sub = nfet_cell(0.42)
    deck = nfet_deck("no kit", sub, cell)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimError, match="PDK_ROOT is not set"):
        run_deck(deck, tmp_path / "a", "tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimError, match="nokit/sky130A/libs.tech/combined/sky130.lib.spice is miss"):
        run_deck(deck, tmp_path / "b", "tt")


def test_refused_before_the_run(tmp_path):
    cell, sub = nfet_cell(0.42)
    deck = nfet_deck("refused", sub, cell)
    with pytest.raises(SimError, match="corner 'hh' is not one of"):
        run_deck(deck, tmp_path / "a", "hh")
    used = tmp_path / "used"
    used.mkdir()
    (used / "deck.spice").write_text("old\n")
    with pytest.raises(SimError, match="already used"):
        run_deck(deck, used, "tt")
    with pytest.raises(SimError, match="more than 100000 steps"):
        run_deck(deck.replace(".dc VD 1.8 1.8 0.1", ".tran 1p 1u"), tmp_path / "b", "tt")
    with pytest.raises(SimError, match="does not end with .end"):
        run_deck(deck.replace(".end\n", ""), tmp_path / "c", "tt")
    with pytest.raises(SimError, match="its own .lib"):
        run_deck(deck.replace(".end\n", '.lib "x.lib" tt\n.end\n'), tmp_path / "d", "tt")


@pytest.mark.parametrize("text, value", [("1.6209e-16", 1.6209e-16), ("500a", 5e-16),
                                         ("10pF", 1e-11), ("2meg", 2e6), ("3m", 3e-3),
                                         ("0.5f", 5e-16), ("7", 7.0)])
def test_spice_number_reads_each_scale(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f10", "1.2.3", "e-16"])
def test_spice_number_refuses_a_garbled_number(text):
    with pytest.raises(ValueError, match="is not a SPICE number"):
        spice_number(text)


CONTROL_DECK = """* control deck
v1 a 0 1
r1 a 0 1k
.control
op
let current = i(v1)
echo "@ current $&current"
.endc
.end
"""


def test_control_deck_returns_its_tags(tmp_path):
    results = run_control(CONTROL_DECK, tmp_path / "run", "tt", ["current"])
    assert results["current"] == pytest.approx(-1e-3, rel=1e-6)


def test_control_deck_missing_tag_fails(tmp_path):
    with pytest.raises(SimError, match="1 result\\(s\\) missing from the output: voltage"):
        run_control(CONTROL_DECK, tmp_path / "run", "tt", ["current", "voltage"])


def test_control_deck_refused_before_the_run(tmp_path):
    with pytest.raises(SimError, match="corner 'nokit' is not one of"):
        run_control(CONTROL_DECK, tmp_path / "a", "nokit", [])
    with pytest.raises(SimError, match="no .control block"):
        run_control("* plain\nv1 a 0 1\n.op\n.end\n", tmp_path / "b", "tt", [])
    with pytest.raises(SimError, match="more than 100000 steps"):
        run_control(CONTROL_DECK.replace("op\n", "tran 1p 1u\n"), tmp_path / "c", "tt", [])
    with pytest.raises(SimError, match="its own .lib"):
        run_control(CONTROL_DECK.replace("r1 a 0 1k\n", 'r1 a 0 1k\n.lib "x.lib" tt\n'),
                    tmp_path / "d", "tt", [])
    with pytest.raises(SimError, match="does not end with .end"):
        run_control(CONTROL_DECK.replace(".end\n", ""), tmp_path / "e", "tt", [])


def test_control_deck_garbled_result_fails(tmp_path):
    deck = CONTROL_DECK.replace('echo "@ current $&current"', 'echo "@ current none"')
    with pytest.raises(SimError, match="result current is not a number"):
        run_control(deck, tmp_path / "run", "tt", ["current"])

