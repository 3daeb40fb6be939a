"""Asynchronous arc check tests."""
import re
from pathlib import Path

import pytest

from oxflo.charz.asyncarcs import (ARCS, PHASES, Point, check_async_arcs, deck, judge_phases,
                                   points_of, read_arcs, read_results, simulate, STEP_NS)
from oxflo.charz.tables import CharzError, Corner, corner_of, read_corners
from oxflo.circuits import load_cell, write_schematic

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
DFFSR = "oxf_dffsr_x1"
PORTS = ["CLK", "D", "Q", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR"]


def _schematic(cell, folder) -> Path:
    path = Path(folder) / f"{cell}.spice"
    path.write_text(write_schematic(load_cell(ROOT / "cells" / f"{cell}.toml"),
                                    source=f"cells/{cell}.toml"))
    return path


# Judge of one point
@pytest.mark.parametrize("liberty, passed", [(104.99, True), (105.01, False),
                                             (95.01, True), (94.99, False)])
def test_the_judge_allows_five_percent_of_the_slower_phase(liberty, passed):
    row = judge_phases("c", "tt", ARCS["RESET_B"], "delay", 0.01, 0.0005, liberty, 100.0, 90.0)
    print(row.text())
    assert row.other == 100.0
    assert row.passed is passed


@pytest.mark.parametrize("liberty, passed", [(21.99, True), (22.01, False),
                                             (18.01, True), (17.99, False)])
def test_the_judge_allows_two_ps_on_a_small_figure(liberty, passed):
    row = judge_phases("c", "tt", ARCS["SET_B"], "transition", 0.01, 0.0005, liberty, 15.0, 20.0)
    print(row.text())
    assert row.passed is passed


@pytest.mark.parametrize("low, high", [(41.2, 45.6), (45.6, 41.2)])
def test_the_slower_phase_is_taken_in_either_order(low, high):
    short = judge_phases("c", "tt", ARCS["SET_B"], "transition", 0.01, 0.0005, 41.2, low, high)
    long = judge_phases("c", "tt", ARCS["SET_B"], "transition", 0.01, 0.0005, 45.6, low, high)
    print(short.text())
    assert short.other == long.other == 45.6
    assert not short.passed and long.passed
    assert short.labels == ("Liberty", "slower phase")
    assert (f"SET_B to Q rise_transition at 0.01 ns and 0.0005 pF, slower of CLK low {low:.1f} "
            f"ps and CLK high {high:.1f} ps") == short.figure


# Liberty reader
def _timing(pin, timing_type, kinds, scale):
    lines = ["            timing () {", f'                related_pin : "{pin}";',
             f'                timing_type : "{timing_type}";']
    for kind in kinds:
        values = ", ".join(f'"{scale * (1 + i)}, {scale * (2 + i)}, {scale * (3 + i)}"'
                           for i in range(3))
        lines += [f'                {kind} ("del_1_7_7") {{',
                  '                    index_1("0.01, 0.5, 1.5");',
                  '                    index_2("0.0005, 0.01, 0.05");',
                  f"                    values({values});", "                }"]
    return lines + ["            }"]


def _liberty(folder, cell=DFFSR, clear=("cell_fall", "fall_transition"),
             preset=("cell_rise", "rise_transition"), edit=lambda text: text) -> Path:
    lines = ['library ("oxflo_tt_025C_1v80") {', f'    cell ("{cell}") {{',
             '        pin ("Q") {', '            direction : "output";']
    lines += _timing("CLK", "rising_edge", ("cell_rise",), 0.3)
    if clear:
        lines += _timing("RESET_B", "clear", clear, 0.1)
    if preset:
        lines += _timing("SET_B", "preset", preset, 0.2)
    lines += ["        }", "    }", "}"]
    path = Path(folder) / "cells.lib"
    path.write_text(edit("\n".join(lines) + "\n"))
    return path


def test_the_arcs_are_read_at_the_ends_of_their_index(tmp_path):
    arcs = read_arcs(_liberty(tmp_path), DFFSR, "dffsr", TT.name)
    assert [a.arc.pin for a in arcs] == ["RESET_B", "SET_B"]
    clear, preset = arcs
    assert clear.slews == (0.01, 1.5) and clear.loads == (0.0005, 0.05)
    assert clear.liberty[("delay", 0, 0)] == pytest.approx(100.0)
    assert clear.liberty[("delay", 0, 1)] == pytest.approx(300.0)
    assert clear.liberty[("transition", 1, 0)] == pytest.approx(300.0)
    assert preset.liberty[("delay", 1, 1)] == pytest.approx(1000.0)
    assert len(points_of(arcs)) == 16


def test_a_dffr_needs_no_preset(tmp_path):
    arcs = read_arcs(_liberty(tmp_path, cell="oxf_dffr_x1", preset=()), "oxf_dffr_x1", "dffr",
                     TT.name)
    assert [a.arc.pin for a in arcs] == ["RESET_B"]


@pytest.mark.parametrize("options, message", [
    ({"cell": "oxf_dffr_x1"}, "has 0 cell"),
    ({"clear": ()}, "related_pin RESET_B and timing_type clear"),
    ({"preset": ()}, "related_pin SET_B and timing_type preset"),
    ({"preset": ("cell_rise",)}, "rise_transition table"),
    ({"edit": lambda text: text.replace('timing_type : "preset"', 'timing_type : "clear"')},
     "related_pin SET_B and timing_type preset"),
    ({"edit": lambda text: text.replace('index_2("0.0005, 0.01, 0.05");', "")}, "index_2"),
    ({"edit": lambda text: text.replace("0.0005, 0.01, 0.05", "0.0005, 0.05, 0.01")},
     "not increasing"),
    ({"edit": lambda text: text[:len(text) // 2]}, "cannot read pin Q"),
    ({"edit": lambda text: text.replace('"0.1, 0.2', '"0.1, x')}, "not a list of numbers"),
])
def test_a_liberty_without_the_arc_fails(tmp_path, options, message):
    path = _liberty(tmp_path, **options)
    with pytest.raises(CharzError, match=message):
        check_async_arcs(path, DFFSR, "dffsr", tmp_path / "no.spice", TT, tmp_path / "work")


def test_a_missing_liberty_or_topology_fails(tmp_path):
    with pytest.raises(CharzError, match="cannot read pin Q"):
        read_arcs(tmp_path / "none.lib", DFFSR, "dffsr", TT.name)
    with pytest.raises(CharzError, match="no topology 'dff'"):
        read_arcs(_liberty(tmp_path), DFFSR, "dff", TT.name)


# Deck and results
def _points():
    return [Point(ARCS[pin], slew, load, phase, f"{pin.lower()}_{phase}")
            for pin, slew, load in (("RESET_B", 0.01, 0.0005), ("SET_B", 1.5, 0.0766))
            for phase in PHASES]


def test_every_alter_keeps_the_points_of_its_source(tmp_path):
    text, tags = deck(DFFSR, tmp_path / "cell.spice", PORTS, TT, _points())
    declared = dict(re.findall(r"^v(\w+) \w+ 0 pwl\(([^)]*)\)$", text, re.M))
    assert set(declared) == {"clk", "d", "reset_b", "set_b"}
    altered = re.findall(r"^alter @v(\w+)\[pwl\] = \[ ([^\]]*) \]$", text, re.M)
    assert len(altered) == 4 * len(_points())
    for source, values in altered:
        assert len(values.split()) == len(declared[source].split())
    steps = re.findall(r"^tran (\S+)n \S+n 0 (\S+)n$", text, re.M)
    assert [(float(a), float(b)) for a, b in steps] == [(STEP_NS, 0.99 * STEP_NS)] * 4
    assert len(tags) == 16


def _results(points, **changes):
    results = {}
    for point in points:
        rises = point.arc.edge == "rise"
        results.update({f"{point.tag}_before": 0.0 if rises else 1.8,
                        f"{point.tag}_after": 1.8 if rises else 0.0,
                        f"{point.tag}_delay": 2e-10, f"{point.tag}_transition": 4e-11})
    results.update(changes)
    return {tag: value for tag, value in results.items() if value is not None}


def test_the_results_are_read_in_ps():
    figures = read_results(_results(_points()), DFFSR, TT, _points())
    assert figures[("set_b_high", "delay")] == pytest.approx(200.0)
    assert figures[("reset_b_low", "transition")] == pytest.approx(40.0)


@pytest.mark.parametrize("changes, message", [
    ({"set_b_high_delay": None}, "set_b_high_delay is missing"),
    ({"reset_b_low_transition": "4e-11x"}, "reset_b_low_transition is '4e-11x'"),
    ({"reset_b_low_delay": float("nan")}, "reset_b_low_delay is nan"),
    ({"set_b_low_after": 1.61}, "Q is at 1.61 V at the stop"),
    ({"reset_b_high_after": 0.19}, "Q is at 0.19 V at the stop"),
    ({"set_b_high_before": 0.19}, "Q is at 0.19 V before the edge"),
    ({"set_b_low_delay": -1e-12}, "the delay is -1e-12 s, not positive"),
    ({"reset_b_high_transition": 0.0}, "the transition is 0 s, not positive"),
])
def test_a_missing_or_garbled_result_fails(changes, message):
    with pytest.raises(CharzError, match=re.escape(message)):
        read_results(_results(_points(), **changes), DFFSR, TT, _points())


def test_a_netlist_without_set_b_fails(tmp_path):
    netlist = _schematic("oxf_dffr_x1", tmp_path)
    with pytest.raises(CharzError, match="not a flip-flop's"):
        simulate("oxf_dffr_x1", netlist, TT, _points(), tmp_path / "run")


# One real run
def test_set_b_sets_q_in_both_clk_phases(tmp_path):
    corner = corner_of(read_corners(ROOT / "signoff" / "oxflo.limits.toml"), DFFSR,
                       "tt_025C_1v80")
    points = [Point(ARCS["SET_B"], 0.05, 0.005, phase, f"set_b_{phase}") for phase in PHASES]
    figures = simulate(DFFSR, _schematic(DFFSR, tmp_path), corner, points, tmp_path / "run")
    for phase in PHASES:
        print(f"CLK {phase}: delay {figures[(f'set_b_{phase}', 'delay')]:.1f} ps, "
              f"transition {figures[(f'set_b_{phase}', 'transition')]:.1f} ps")
    for figure in ("delay", "transition"):
        assert figures[("set_b_high", figure)] > figures[("set_b_low", figure)] - 0.5
