"""Flip-flop layout cases."""
from pathlib import Path

import pytest

from oxflo import cli
from oxflo.circuits import load_cell
from oxflo.layout import place as P
from oxflo.layout.route import M1_TRACK_CAP
from oxflo.rules import load_rules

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
    assert rt.status == "OPTIMAL"
    assert rt.length <= rt.cap and rt.m1_tracks <= M1_TRACK_CAP
    assert set(rt.pins) == {p for p in load_cell(CASES / f"{case}.toml").signal_ports}
