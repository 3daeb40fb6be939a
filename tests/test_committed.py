"""Placement orders and committed placements."""
import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from oxflo import template as T
from oxflo.circuits import CellError, load_cell
from oxflo.circuits.model import Circuit, Device
from oxflo.layout import place as P
from oxflo.layout.geometry import LayoutError, Rect, build_frame, island_gaps
from oxflo.layout.solver import SolveError
from oxflo.rules import load_rules

ROOT = Path(__file__).resolve().parent.parent
FF_DFFR = ROOT / "tests" / "cases" / "circuits" / "ff_dffr.toml"
DIFF_SPACE = T.to_dbu(load_rules()["difftap.3"])
HEADER = "written by tests/test_committed.py"


def finger(name, row, gate, src, drn):
    return P.Finger(name, name, row, "nfet" if row == "N" else "pfet", gate, src, drn, 0.42)


def hand_placement(columns, sites):
    """A placement of columns at the given gate sites, no flips, without a solve."""
    slots = [P.Slot(c, site, False, False) for c, site in zip(columns, sites)]
    fingers = [f for c in columns for f in (c.n, c.p) if f]
    return P.Placement("hand", fingers, columns, slots, sites[-1] + 1, 0, 0, 0, 0,
                       P.END_OFFSET_COLUMN, P.EDGE_OFFSET, [])


def row_breaks(p):
    """Rows in which neighbouring slots face different nets, counted from the slots."""
    return sum(1 for k in range(len(p.slots) - 1) for row in P.ROWS
               if p.finger(row, k) and p.finger(row, k + 1)
               and p.right_net(row, k) != p.left_net(row, k + 1))


@pytest.fixture(scope="module")
def ff():
    return load_cell(FF_DFFR)


@pytest.fixture(scope="module")
def placer(ff):
    return P.place_order(ff, "placer")


@pytest.fixture(scope="module")
def orders(ff, placer):
    """Each order's placement of ff_dffr, solved once for the module."""
    out = {order: placer if order == "placer" else P.place_order(ff, order) for order in P.ORDERS}
    for order, p in out.items():
        print(f"ff_dffr {order}: {p.sites} sites, at most {max(P.gap_nets(p))} nets over a gap")
    return out


@pytest.fixture(scope="module")
def widened(placer):
    """The placer's ff_dffr with one empty site in its first gap of shared diffusion."""
    slots = placer.slots
    gap = next(k for k in range(len(slots) - 1) if slots[k + 1].site == slots[k].site + 1)
    return P.widen(placer, gap)


@pytest.fixture(scope="module")
def committed(ff, widened, tmp_path_factory):
    path = tmp_path_factory.mktemp("committed") / "ff_dffr.place.toml"
    path.write_text(P.committed_text(widened, "placer", HEADER))
    return P.load_committed(path, ff)


# Orders

def test_each_order_places_ff_dffr_optimal(orders):
    placer, gaps, edges = (orders[order] for order in P.ORDERS)
    assert [s.name for s in placer.solves] == ["place:width", "place:breaks"]
    for p in (gaps, edges):
        assert [s.name for s in p.solves] == ["place:width", "place:breaks", "place:gaps"]
    for p in orders.values():
        assert all(s.status == "OPTIMAL" and s.work <= P.PLACE_LIMIT for s in p.solves)
        assert p.slots[-1].site + 1 == p.sites
        assert p.row_breaks == row_breaks(p)

    # Keep the placer's width, and never more nets over the worst gap
    assert gaps.sites == placer.sites and gaps.breaks == placer.breaks
    assert max(P.gap_nets(gaps)) <= max(P.gap_nets(placer))
    assert edges.sites >= placer.sites

    # Put VPWR or VGND on both outer contacts of the edges order
    last = len(edges.slots) - 1
    outer = [edges.left_net(row, 0) for row in P.ROWS] + [edges.right_net(row, last) for row in P.ROWS]
    assert set(outer) - {None} <= set(P.RAILS)


def test_unknown_order_fails(ff):
    with pytest.raises(ValueError, match="ff_dffr: no placement order 'nokind'"):
        P.place_order(ff, "nokind")


def test_gap_nets_on_a_hand_placement():
    # x runs through every column, y joins the last two; VGND and VPWR are not counted
    a = P.Column(finger("a", "N", "A", "VGND", "x"), finger("ap", "P", "A", "VPWR", "x"))
    b = P.Column(finger("b", "N", "B", "x", "y"), None)
    c = P.Column(finger("c", "N", "x", "VGND", "y"), None)
    p = hand_placement([a, b, c], [1, 2, 3])
    assert P.gap_nets(p) == [1, 2]
    assert P.gap_nets(hand_placement([c, b, a], [1, 2, 3])) == [2, 1]
    assert P.gap_nets(hand_placement([a], [1])) == []


# Widening

def _hand_row():
    a = P.Column(finger("a", "N", "A", "VGND", "x"), None)
    b = P.Column(finger("b", "N", "B", "x", "y"), None)
    c = P.Column(finger("c", "N", "C", "z", "VGND"), None)
    return hand_placement([a, b, c], [1, 2, 4])


def test_widen_first_and_last_gap():
    p = _hand_row()
    assert p.shares("N", 0) and p.added == ()

    first = P.widen(p, 0)
    assert [s.site for s in first.slots] == [1, 3, 5] and first.sites == p.sites + 1
    assert first.added == (0, 1, 0) and not first.shares("N", 0)

    last = P.widen(P.widen(p, 1), 1)
    assert [s.site for s in last.slots] == [1, 2, 6] and last.sites == p.sites + 2
    assert last.added == (0, 0, 2) and last.shares("N", 0)
    assert [s.site for s in p.slots] == [1, 2, 4]


@pytest.mark.parametrize("gap", [-1, 2, True])
def test_widen_out_of_range_fails(gap):
    with pytest.raises(ValueError, match=r"hand: cannot widen gap .* of 3 slots \(gaps 0 to 1\)"):
        P.widen(_hand_row(), gap)


# Committed placements

def test_committed_round_trip(ff, widened, committed):
    text = P.committed_text(widened, "placer", HEADER)
    assert text.splitlines()[0] == f"# {HEADER}"
    assert P.committed_text(widened, "placer", f"# {HEADER}") == text
    assert P.committed_text(widened, "placer", "") == text.split("\n", 1)[1]
    with pytest.raises(ValueError, match="ff_dffr: the header of a committed placement must be one line"):
        P.committed_text(widened, "placer", f"{HEADER}\nsecond line")
    with pytest.raises(ValueError, match="ff_dffr: no placement order 'nokind'"):
        P.committed_text(widened, "nokind", HEADER)
    assert committed["sites"] == widened.sites and committed["order"] == "placer"
    p = P.place_committed(ff, committed)
    assert p.slots == widened.slots and p.sites == widened.sites
    assert p.added == widened.added and sum(p.added) == 1
    assert all(s.status == "OPTIMAL" for s in p.solves)


def _mutate(text, change):
    lines = text.splitlines()
    sites = int(lines[2].split("=")[1])
    first, second = lines[4], lines[5]
    name = re.search(r'column = "([^"]+)"', first).group(1)
    edits = {
        "garbled": lambda: lines[:1] + ["order = "] + lines[2:],
        "no sites": lambda: lines[:2] + lines[3:],
        "unknown key": lambda: lines[:3] + ["width = 3"] + lines[3:],
        "bad order": lambda: lines[:1] + ['order = "nokind"'] + lines[2:],
        "no flip_p": lambda: lines[:4] + [re.sub(r" flip_p = \w+,", "", first)] + lines[5:],
        "column key": lambda: lines[:4] + [first.replace(" }", ", gap = 1 }")] + lines[5:],
        "not a column": lambda: lines[:4] + [first.replace(name, "ck1.n ck2.p")] + lines[5:],
        "named twice": lambda: lines[:5] + [re.sub(r'column = "[^"]+"', f'column = "{name}"', second)]
        + lines[6:],
        "column missing": lambda: lines[:-2] + lines[-1:],
        "flip not bool": lambda: lines[:4] + [re.sub(r"flip_n = \w+", "flip_n = 1", first)] + lines[5:],
        "space negative": lambda: lines[:5] + [re.sub(r"space = \d+", "space = -1", second)] + lines[6:],
        "space fraction": lambda: lines[:5] + [re.sub(r"space = \d+", "space = 0.5", second)] + lines[6:],
        "space at edge": lambda: lines[:4] + [first.replace("space = 0", "space = 1")] + lines[5:],
        "sites over": lambda: lines[:2] + [f"sites = {sites + 1}"] + lines[3:],
        "sites under": lambda: lines[:2] + [f"sites = {sites - 1}"] + lines[3:],
    }
    return "\n".join(edits[change]()) + "\n"


@pytest.mark.parametrize("change, why", [
    ("garbled", "not valid TOML"),
    ("no sites", r"missing key\(s\) sites"),
    ("unknown key", r"unknown key\(s\) width"),
    ("bad order", "order 'nokind' is not one of placer, gaps, edges"),
    ("no flip_p", r"column 1: missing key\(s\) flip_p"),
    ("column key", r"column 1: unknown key\(s\) gap"),
    ("not a column", "column 1: 'ck1.n ck2.p' is not a column of the cell"),
    ("named twice", "column 2: '.*' is named twice"),
    ("column missing", r"column\(s\) .* missing"),
    ("flip not bool", "flip_n 1 is not true or false"),
    ("space negative", "space -1 is not a whole number"),
    ("space fraction", "space 0.5 is not a whole number"),
    ("space at edge", "space 1 stands at the cell edge"),
    ("sites over", "sites {over} differs from the {sites}"),
    ("sites under", "sites {under} differs from the {sites}"),
])
def test_bad_committed_file_fails(ff, widened, tmp_path, change, why):
    path = tmp_path / "ff_dffr.place.toml"
    path.write_text(_mutate(P.committed_text(widened, "placer", HEADER), change))
    why = why.format(sites=widened.sites, over=widened.sites + 1, under=widened.sites - 1)
    with pytest.raises(ValueError, match=why) as e:
        P.load_committed(path, ff)
    assert str(e.value).startswith(f"ff_dffr: committed placement {path}: ")


def test_missing_committed_file_fails(ff, tmp_path):
    path = tmp_path / "ff_dffr.place.toml"
    with pytest.raises(ValueError, match=f"ff_dffr: committed placement {re.escape(str(path))}: cannot read"):
        P.load_committed(path, ff)


def _lone_cell():
    """An inverter and a foot nfet whose source and drain are one net, alone in its column."""
    devs = [Device("i.n", "nfet", "Y", "A", "VGND", "VNB", 0.42),
            Device("i.p", "pfet", "Y", "A", "VPWR", "VPB", 0.42),
            Device("f.n", "nfet", "VGND", "EN", "VGND", "VNB", 0.42)]
    dirs = {"A": "input", "EN": "input", "Y": "output", "VGND": "inout", "VNB": "inout",
            "VPB": "inout", "VPWR": "inout"}
    return Circuit("lone", sorted(dirs), dirs, devs, caps={"N": 0.42, "P": 0.42}, channel_rows=1)


@pytest.mark.parametrize("key, why", [
    ("flip_n", r"column \d \(f.n -\): flip_n flips f.n, whose source and drain are one net \(VGND\)"),
    ("flip_p", r"column \d \(f.n -\): flip_p flips a missing P finger"),
])
def test_flip_that_cannot_be_fails(tmp_path, key, why):
    c = _lone_cell()
    p = P.place(c)
    text = P.committed_text(p, "placer", HEADER)
    path = tmp_path / "lone.place.toml"
    path.write_text(text)
    assert P.place_committed(c, P.load_committed(path, c)).slots == p.slots
    lines = [re.sub(f"{key} = false", f"{key} = true", line) if '"f.n -"' in line else line
             for line in text.splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=f"lone: committed placement .*: {why}"):
        P.load_committed(path, c)


def test_mirror_image_is_rejected_by_the_model(ff, placer, tmp_path):
    # The model keeps one of each mirror pair, so the placer's order mirrored is refused
    flippable = {f.name for f in placer.fingers if f.src != f.drn}
    mirror = [P.Slot(s.column, placer.sites - s.site,
                     s.flip_n != (s.column.n is not None and s.column.n.name in flippable),
                     s.flip_p != (s.column.p is not None and s.column.p.name in flippable))
              for s in reversed(placer.slots)]
    path = tmp_path / "ff_dffr.place.toml"
    path.write_text(P.committed_text(dataclasses.replace(placer, slots=mirror), "placer", HEADER))
    committed = P.load_committed(path, ff)
    with pytest.raises(SolveError, match=f"ff_dffr: the placement model ends INFEASIBLE on the "
                                         f"committed placement {re.escape(str(path))}"):
        P.place_committed(ff, committed)


def test_break_constraint_keeps_islands_apart(ff, widened, committed, monkeypatch):
    # DR23: at a break of its least width the islands keep diff/tap.3 only with the constraint
    slots = widened.slots
    assert any(slots[k + 1].site - slots[k].site == 1 + P.BREAK_SITES and widened.space(k + 1) == 0
               for k in range(len(slots) - 1))
    kept = P.place_committed(ff, committed)
    monkeypatch.setattr(P, "add_diffusion_break_constraint", lambda pm: None)
    loose = P.place_committed(ff, committed)
    assert loose.slots == kept.slots == widened.slots
    close = [g for g in island_gaps(build_frame(loose, ff)) if g[1] < DIFF_SPACE]
    print(f"islands under diff/tap.3 without the constraint: {len(close)}")
    assert close
    gaps = island_gaps(build_frame(kept, ff))
    assert gaps and min(g[1] for g in gaps) >= DIFF_SPACE


# Island gaps

def _frame(*diffs):
    return SimpleNamespace(cell="islands", diffs=list(diffs))


def _diff(name, x1, x2, row="N"):
    return (row, Rect(x1, 0, x2, 84), finger(name, row, "G", "s", "d"))


def test_island_gaps_at_diff_spacing():
    # b to c stands exactly diff/tap.3 apart, c to d one unit under
    b, c = 300, 300 + DIFF_SPACE + 100
    diffs = [_diff("a", 0, 200), _diff("ab", 150, b), _diff("c", b + DIFF_SPACE, c),
             _diff("d", c + DIFF_SPACE - 1, c + DIFF_SPACE + 99), _diff("p", 0, 90, "P")]
    gaps = island_gaps(_frame(*diffs))
    assert gaps == [("N", DIFF_SPACE, "ab", "c"), ("N", DIFF_SPACE - 1, "c", "d")]
    assert island_gaps(_frame(*reversed(diffs))) == gaps
    assert [g for g in gaps if g[1] < DIFF_SPACE] == [("N", DIFF_SPACE - 1, "c", "d")]


def test_island_gaps_touching_is_one_island():
    assert island_gaps(_frame(_diff("a", 0, 100), _diff("b", 100, 200))) == []
    assert island_gaps(_frame(_diff("a", 0, 100), _diff("b", 101, 200))) == [("N", 1, "a", "b")]


@pytest.mark.parametrize("diff", [_diff("a", 100, 100), _diff("a", 0, 100, row="X"), ("N", None, None),
                                  ("N", Rect(0, 0, 100, 84), None)])
def test_island_gaps_garbled_diffusion_fails(diff):
    with pytest.raises(LayoutError, match="islands: diffusion"):
        island_gaps(_frame(_diff("b", 200, 300), diff))


# Source key

def _source(tmp_path, name, extra):
    text = FF_DFFR.read_text().replace('cell = "ff_dffr"', f'cell = "{name}"')
    text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("placement ="))
    text = text.replace("channel_rows = 4\n", f"channel_rows = 4\n{extra}")
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def test_source_names_its_placement(ff, tmp_path):
    assert load_cell(ROOT / "cells/oxf_inv_x1.toml").placement is None
    assert ff.placement == str(FF_DFFR.parent / "ff_dffr.place.toml")
    assert load_cell(_source(tmp_path, "ff_unkeyed", "")).placement is None
    c = load_cell(_source(tmp_path, "ff_keyed", 'placement = "ff_keyed.place.toml"\n'))
    assert c.placement == str((tmp_path / "ff_keyed.place.toml").resolve())


@pytest.mark.parametrize("extra, why", [
    ("placement = 3\n", r"placement: 3 is not a file name relative to the source"),
    ('placement = ""\n', r"placement: '' is not a file name"),
    ('placement = "/ff.place.toml"\n', r"placement: '/ff.place.toml' is not a file name"),
    ('placements = "ff.place.toml"\n', r"unknown key\(s\) placements"),
])
def test_bad_placement_key_fails(tmp_path, extra, why):
    path = _source(tmp_path, "ff_badkey", extra)
    with pytest.raises(CellError, match=why) as e:
        load_cell(path)
    assert str(path) in str(e.value)
