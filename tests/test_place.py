"""Placer tests."""
import pytest
from ortools.sat.python import cp_model

from oxflo import template as T
from oxflo.circuits.model import Circuit, Device
from oxflo.layout import place as P
from oxflo.rules import load_rules

DIRS = {"VGND": "inout", "VNB": "inout", "VPB": "inout", "VPWR": "inout"}
RULES = load_rules()


def cell(name, devices, ins=(), outs=()):
    ports = sorted(set(ins) | set(outs) | set(DIRS))
    dirs = dict(DIRS, **{p: "input" for p in ins}, **{p: "output" for p in outs})
    return Circuit(name, ports, dirs, devices)


def inv(tag, a, y, wn=0.52, wp=0.74):
    return [Device(f"{tag}.n", "nfet", y, a, "VGND", "VNB", wn),
            Device(f"{tag}.p", "pfet", y, a, "VPWR", "VPB", wp)]


def tg(tag, a, b, gn, gp, w=0.42):
    return [Device(f"{tag}.n", "nfet", b, gn, a, "VNB", w), Device(f"{tag}.p", "pfet", b, gp, a, "VPB", w)]


def nfet(name, gate, src, drn):
    return Device(name, "nfet", drn, gate, src, "VNB", 0.52)


def names(columns):
    return {(c.n.name if c.n else None, c.p.name if c.p else None) for c in columns}


def island_gap(p, k):
    """um between the N islands of slots k and k+1, as the placement's offsets place them."""
    gates = (p.slots[k + 1].site - p.slots[k].site) * P.SITE
    return (gates - 2 * p.break_offset - 2 * P.C2D) / T.DBU_PER_UM


def test_two_inverters_known_optimum():
    # Y1 | A | VGND/VPWR shared | B | Y2: two gates one site apart, no break, 3 sites
    p = P.place(cell("two_inv", inv("i1", "A", "Y1") + inv("i2", "B", "Y2"), ["A", "B"], ["Y1", "Y2"]))
    assert (p.sites, p.breaks, p.row_breaks) == (3, 0, 0)
    assert [s.site for s in p.slots] == [1, 2]
    assert p.shares("N", 0) and p.shares("P", 0)
    assert p.bound_structural == p.bound_islands == 3
    assert [s.status for s in p.solves] == ["OPTIMAL", "OPTIMAL"]

    # The diffusion at a cell edge keeps half of diff/tap.3 from the edge
    assert p.edge_offset == T.to_dbu(0.22)
    assert P.SITE - p.edge_offset - P.C2D >= T.to_dbu(RULES["difftap.3"]) // 2


def test_forced_break_keeps_diff_spacing():
    # Two unrelated nfets can only stand as two islands: one break, one site more
    p = P.place(cell("forced", [nfet("a.n", "A", "n1", "n2"), nfet("b.n", "B", "n3", "n4")], ["A", "B"]))
    assert (p.sites, p.breaks, p.row_breaks) == (4, 1, 1)
    assert [s.site for s in p.slots] == [1, 3]
    assert not p.shares("N", 0)
    assert p.break_offset == T.to_dbu(0.22)
    assert island_gap(p, 0) >= RULES["difftap.3"]


def test_dropped_break_islands_apart_but_too_close(monkeypatch):
    # DR5: without the break constraint the islands stay separate, each ending in its own
    # contact column, but closer than diff/tap.3, so only DRC can fail.
    monkeypatch.setattr(P, "add_diffusion_break_constraint", lambda pm: None)
    p = P.place(cell("dropped", [nfet("a.n", "A", "n1", "n2"), nfet("b.n", "B", "n3", "n4")], ["A", "B"]))
    assert (p.sites, p.breaks) == (4, 1)
    assert p.break_offset == T.to_dbu(0.24)
    gap = island_gap(p, 0)
    assert gap == pytest.approx(0.23)
    assert 0 < gap < RULES["difftap.3"]


def test_break_spacing_needs_the_break_site():
    # Without the site that the end-contact constraint adds, the spacing cannot fit.
    fingers = P.fingers_of(cell("nosite", [nfet("a.n", "A", "n1", "n2")], ["A"]))
    pm = P.PlaceModel("nosite", fingers, P.build_columns(fingers))
    with pytest.raises(ValueError):
        P.add_diffusion_break_constraint(pm)


def test_crosswise_transmission_gates():
    # A TG's nfet shares its gate net with the other TG's pfet
    c = cell("tgs", tg("tg1", "a", "m", "clkp", "clkn") + tg("tg2", "m", "b", "clkn", "clkp"),
             ["clkn", "clkp"])
    cols = P.build_columns(P.fingers_of(c))
    assert names(cols) == {("tg1.n", "tg2.p"), ("tg2.n", "tg1.p")}
    assert not any(col.split for col in cols)


def test_crosswise_pairs_prefer_a_common_net():
    # In name order tg1.n would take tg3.p; the common nets pair tg1.n with tg4.p (m) and
    # tg2.n with tg3.p (s).
    devs = (tg("tg1", "a", "m", "clkp", "clkn") + tg("tg2", "c", "s", "clkp", "clkn")
            + tg("tg3", "s", "d", "clkn", "clkp") + tg("tg4", "m", "b", "clkn", "clkp"))
    cols = P.build_columns(P.fingers_of(cell("tg4", devs, ["clkn", "clkp"])))
    assert names(cols) == {("tg1.n", "tg4.p"), ("tg2.n", "tg3.p"), ("tg3.n", "tg2.p"), ("tg4.n", "tg1.p")}


def test_split_column_without_partner():
    # B drives only an nfet and C only a pfet: one split column, or two lone fingers
    devs = inv("i1", "A", "Y") + [nfet("b.n", "B", "VGND", "x"),
                                  Device("c.p", "pfet", "x", "C", "VPWR", "VPB", 0.74)]
    c = cell("split", devs, ["A", "B", "C"], ["Y"])
    p = P.place(c)
    assert len(p.columns) == 2
    assert names(c for c in p.columns if c.split) == {("b.n", "c.p")}
    p = P.place(c, split=False)
    assert len(p.columns) == 3
    assert not any(col.split for col in p.columns)
    assert names(p.columns) >= {("b.n", None), (None, "c.p")}


def test_lone_finger_column():
    # A foot nfet with no pfet on its gate net stands alone in its column
    devs = inv("i1", "A", "Y") + [nfet("f.n", "EN", "VGND", "VGND2")]
    p = P.place(cell("lone", devs, ["A", "EN"], ["Y"]))
    lone = [k for k, s in enumerate(p.slots) if s.column.p is None]
    assert len(lone) == 1
    assert p.finger("P", lone[0]) is None and p.left_net("P", lone[0]) is None
    assert p.sites == len(p.columns) + 1 + p.breaks


def test_island_bound_is_tight():
    # Three unrelated nfets: three islands in three columns need two breaks
    devs = [nfet("a.n", "A", "n1", "n2"), nfet("b.n", "B", "n3", "n4"), nfet("c.n", "C", "n5", "n6")]
    c = cell("three", devs, ["A", "B", "C"])
    fingers = P.fingers_of(c)
    pm = P.PlaceModel("three", fingers, P.build_columns(fingers))
    P.add_end_contact_constraint(pm)
    assert pm.bound_breaks == 2
    p = P.place(c)
    assert p.bound_structural == 4
    assert p.sites == p.bound_islands == 6


class Count(cp_model.CpSolverSolutionCallback):
    def __init__(self):
        super().__init__()
        self.count = 0

    def on_solution_callback(self):
        self.count += 1


def test_mirror_image_is_excluded():
    # Both orders of two inverters are optimal; the first column always stands on the left
    devs = inv("i1", "A", "Y1") + inv("i2", "B", "Y2")
    for order in (devs, devs[2:] + devs[:2]):
        p = P.place(cell("mirror", order, ["A", "B"], ["Y1", "Y2"]))
        assert [s.column for s in p.slots] == p.columns

    # Enumerate every 3-site placement: the mirror pair leaves exactly one
    fingers = P.fingers_of(cell("mirror", devs, ["A", "B"], ["Y1", "Y2"]))
    pm = P.PlaceModel("mirror", fingers, P.build_columns(fingers))
    P.add_end_contact_constraint(pm)
    pm.finish()
    pm.m.Add(pm.sites == 3)
    sv = cp_model.CpSolver()
    sv.parameters.num_workers = 1
    sv.parameters.random_seed = T.SOLVER_SEED
    sv.parameters.enumerate_all_solutions = True
    count = Count()
    assert sv.StatusName(sv.Solve(pm.m, count)) == "OPTIMAL"
    print(f"3-site placements of two inverters: {count.count}")
    assert count.count == 1


def test_no_good_cut_changes_the_answer():
    c = cell("cut", inv("i1", "A", "Y1") + inv("i2", "B", "Y2"), ["A", "B"], ["Y1", "Y2"])
    first = P.place(c)
    second = P.place(c, cuts=[P.solution_key(first)])
    assert P.solution_key(second) != P.solution_key(first)
    # The only 3-site order is cut, and its mirror is excluded: one site more
    assert second.sites == 4
    third = P.place(c, cuts=[P.solution_key(first), P.solution_key(second)])
    assert P.solution_key(third) not in (P.solution_key(first), P.solution_key(second))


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
    assert [s.status for s in p.solves] == ["OPTIMAL", "OPTIMAL"]
    assert all(s.work <= P.PLACE_LIMIT for s in p.solves)


def test_rails_at_edges_turn_the_outputs_inward():
    # The placer shares the rails in the middle. With VGND and VPWR on both outer contacts the
    # outputs face each other across a break, one site more.
    c = cell("two_inv", inv("i1", "A", "Y1") + inv("i2", "B", "Y2"), ["A", "B"], ["Y1", "Y2"])
    assert P.place_order(c, "placer").sites == 3
    p = P.place_order(c, "edges")
    assert (p.sites, p.breaks, p.row_breaks) == (4, 1, 2)
    outer = {p.left_net(row, 0) for row in P.ROWS} | {p.right_net(row, 1) for row in P.ROWS}
    assert outer == {"VGND", "VPWR"}
    assert [s.name for s in p.solves] == ["place:width", "place:breaks", "place:gaps"]
    assert P.gap_nets(p) == [0]


def test_rails_at_edges_without_a_rail_fails():
    # A lone transmission gate has no rail contact to put at an edge
    c = cell("tg_only", tg("tg1", "a", "b", "G", "G"), ["G"])
    with pytest.raises(P.SolveError, match="tg_only: CP-SAT model 'place:width' ended INFEASIBLE"):
        P.place_order(c, "edges")
