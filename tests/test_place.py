"""Placer tests."""
import pytest

from oxflo.circuits.model import Circuit, Device
from oxflo.layout import place as P
from oxflo.layout.geometry import build_frame
from oxflo.rules import load_rules

DIRS = {"VGND": "inout", "VNB": "inout", "VPB": "inout", "VPWR": "inout"}


def cell(name, devices, ins=(), outs=()):
    ports = sorted(set(ins) | set(outs) | set(DIRS))
    dirs = dict(DIRS, **{p: "input" for p in ins}, **{p: "output" for p in outs})
    return Circuit(name, ports, dirs, devices)


def inv(tag, a, y, wn=0.52, wp=0.74):
    return [Device(f"{tag}.n", "nfet", y, a, "VGND", "VNB", wn),
            Device(f"{tag}.p", "pfet", y, a, "VPWR", "VPB", wp)]


def test_two_inverters_known_optimum():
    # Y1 | A | VGND/VPWR shared | B | Y2: two gates at one pitch, no break, 3 sites
    p = P.place(cell("two_inv", inv("i1", "A", "Y1") + inv("i2", "B", "Y2"), ["A", "B"], ["Y1", "Y2"]))
    assert (p.sites, p.breaks) == (3, 0)
    assert p.gate_x == [P.EDGE, P.EDGE + P.GATE_PITCH]


def test_sharing_and_break_compete():
    # The N row chains only in the order A-B-C, the P row only in A-C-B; a slot holds one gate
    # net. Either one row breaks once (three slots, one break pitch: 2.38 um) or A's N and P
    # fingers take slots of their own (four slots at one pitch: 2.39 um). Both fit 5 sites,
    # so the second solve picks the one without a break.
    devs = [Device("a.n", "nfet", "n1", "A", "n2", "VNB", 0.52),
            Device("b.n", "nfet", "n2", "B", "n3", "VNB", 0.52),
            Device("c.n", "nfet", "n3", "C", "n4", "VNB", 0.52),
            Device("a.p", "pfet", "p1", "A", "p2", "VPB", 0.74),
            Device("c.p", "pfet", "p2", "C", "p3", "VPB", 0.74),
            Device("b.p", "pfet", "p3", "B", "p4", "VPB", 0.74)]
    p = P.place(cell("compete", devs, ["A", "B", "C"]))
    assert (p.sites, p.breaks) == (5, 0)
    assert p.slot["a.n"] != p.slot["a.p"]


def test_width_first_then_breaks():
    # Two unrelated nfets can only stand as two islands: the break is forced, one.
    devs = [Device("a.n", "nfet", "n1", "A", "n2", "VNB", 0.52),
            Device("b.n", "nfet", "n3", "B", "n4", "VNB", 0.52)]
    p = P.place(cell("forced", devs, ["A", "B"]))
    assert p.breaks == 1
    assert p.gate_x[1] - p.gate_x[0] == 2 * P.G2C + P.C2C_DIFF


def _islands_gap(monkeypatch, drop_break):
    if drop_break:
        monkeypatch.setattr(P, "add_diffusion_break_constraint", lambda pm: None)
    devs = [Device("a.n", "nfet", "n1", "A", "n2", "VNB", 0.52),
            Device("b.n", "nfet", "n3", "B", "n4", "VNB", 0.52)]
    c = cell("islands", devs, ["A", "B"])
    p = P.place(c)
    fr = build_frame(p, c)
    (_, r1, _), (_, r2, _) = sorted(fr.diffs, key=lambda d: d[1].x1)
    return p, (r2.x1 - r1.x2) / 200


def test_break_keeps_diff_spacing(monkeypatch):
    p, gap = _islands_gap(monkeypatch, drop_break=False)
    assert p.breaks == 1
    assert gap >= load_rules()["difftap.3"]


def test_dropped_break_islands_apart_but_too_close(monkeypatch):
    # DR5: without the break constraint the islands stay separate (each ends in its own
    # contact column) but closer than diff/tap.3, so DRC, not LVS or the build, must fail.
    p, gap = _islands_gap(monkeypatch, drop_break=True)
    assert p.breaks == 1
    assert 0 < gap < load_rules()["difftap.3"]


def test_placement_limit_reached_fails():
    devs = inv("i1", "A", "Y1") + inv("i2", "B", "Y2")
    with pytest.raises(P.SolveError) as e:
        P.place(cell("two_inv", devs, ["A", "B"], ["Y1", "Y2"]), limit=1e-9)
    assert e.value.status != "OPTIMAL"


def _f(src, drn):
    return P.Finger(f"{src}-{drn}", f"{src}-{drn}", "N", "nfet", "G", src, drn, 0.52)


def test_least_islands():
    # a chain is one trail; two unrelated fingers are two; three fingers on one net with three
    # other ends have four odd nets, so two islands
    assert P.least_islands([_f("a", "b"), _f("b", "c")]) == 1
    assert P.least_islands([_f("a", "b"), _f("c", "d")]) == 2
    assert P.least_islands([_f("x", "y"), _f("x", "z"), _f("x", "w")]) == 2
    # the bound holds in the model: the forced two islands give one break
    devs = [Device("a.n", "nfet", "n1", "A", "n2", "VNB", 0.52),
            Device("b.n", "nfet", "n3", "B", "n4", "VNB", 0.52)]
    assert P.place(cell("forced", devs, ["A", "B"])).breaks == 1


def _tg_dffr():
    """A placement case of flip-flop size, 14 transistor pairs with every finger 0.42 um.

    It is not a working flip-flop and must not be used as a circuit. The master's reset NAND
    sits in its forward path, so releasing RESET_B while CLK is high sets Q.
    """
    w = 0.42

    def inv(t, a, y):
        return [Device(t + ".n", "nfet", y, a, "VGND", "VNB", w),
                Device(t + ".p", "pfet", y, a, "VPWR", "VPB", w)]

    def tg(t, a, b, gn, gp):
        return [Device(t + ".n", "nfet", b, gn, a, "VNB", w), Device(t + ".p", "pfet", b, gp, a, "VPB", w)]

    def nand(t, a, b, y, mid):
        return [Device(t + ".pa", "pfet", y, a, "VPWR", "VPB", w), Device(t + ".pb", "pfet", y, b, "VPWR", "VPB", w),
                Device(t + ".na", "nfet", y, a, mid, "VNB", w), Device(t + ".nb", "nfet", mid, b, "VGND", "VNB", w)]

    devs = (inv("ck1", "CLK", "ckb") + inv("ck2", "ckb", "ck") + inv("din", "D", "dn")
            + tg("tg1", "dn", "m1", "ckb", "ck") + nand("mn", "m1", "RESET_B", "m2", "mx")
            + inv("mi", "m2", "m3") + tg("tg2", "m3", "m1", "ck", "ckb")
            + tg("tg3", "m2", "s1", "ck", "ckb") + nand("sn", "s1", "RESET_B", "s2", "sx")
            + inv("si", "s2", "s3") + tg("tg4", "s3", "s1", "ckb", "ck") + inv("q", "s2", "Q"))
    return cell("tg_dffr", devs, ["CLK", "D", "RESET_B"], ["Q"])


def test_flipflop_sized_placement_proves_its_optimum():
    # A model with an objective must end OPTIMAL within its committed limit, and place()
    # raises SolveError otherwise. Both lexicographic solves must have ended.
    p = P.place(_tg_dffr())
    assert len(p.work) == 2 and all(w <= P.PLACE_LIMIT for w in p.work)
