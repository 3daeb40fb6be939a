"""Flip-flop layout cases."""
from pathlib import Path

import pytest

from oxflo import cli
from oxflo.circuits import load_cell
from oxflo.layout import place as P
from oxflo.layout.geometry import build_frame
from oxflo.layout.route import M1_TRACK_CAP, MAX_VARIABLES, ModelTooLarge, route
from oxflo.rules import load_rules
from conftest import read_misses
from test_route import pins_on_tracks

CASES = Path(__file__).resolve().parent / "cases" / "circuits"


@pytest.mark.parametrize("case", ["ff_dffr", "ff_dffsr"])
def test_flipflop_places_optimal_and_routes(case):
    # DR7: a flip-flop-sized netlist placed OPTIMAL and routed within the committed limits
    log = []
    try:
        fr, rt, _ = cli.layout(load_cell(CASES / f"{case}.toml"), load_rules(), log)
    finally:
        for row in log:
            print(case, *row)
    for step, status, work, *_ in log:
        if step.startswith("place"):
            assert status == "OPTIMAL" and work <= P.PLACE_LIMIT
    assert rt.status == "OPTIMAL" and rt.m1_tracks <= M1_TRACK_CAP
    assert set(rt.pins) == {p for p in load_cell(CASES / f"{case}.toml").signal_ports}
    assert not pins_on_tracks(fr, rt.pins)


@pytest.mark.parametrize("case", ["ff_dffr", "ff_dffsr"])
def test_flipflop_grid_model_is_refused_by_name(case):
    # The grid model of a flip-flop is over the stated size: it is refused before it is built,
    # with the cell and the size in the error, and the listed miss gives that size
    c = load_cell(CASES / f"{case}.toml")
    with pytest.raises(ModelTooLarge) as e:
        route(build_frame(P.place(c), c), c, load_rules())
    print(e.value)
    assert e.value.variables > MAX_VARIABLES and case in str(e.value)
    assert e.value.status == "REFUSED" and e.value.work == 0.0
    reason = read_misses()[f"tests/test_flipflop_layout.py::test_flipflop_places_optimal_and_routes[{case}]"]
    assert f"{e.value.variables} variables and {e.value.constraints} constraints" in reason
