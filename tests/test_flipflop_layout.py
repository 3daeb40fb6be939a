"""Flip-flop layout cases."""
from pathlib import Path

import pytest

from oxflo import cli
from oxflo.circuits import load_cell
from oxflo.layout import place as P
from oxflo.layout import search as S
from oxflo.layout.geometry import build_frame, island_gaps, u
from oxflo.layout.route import MAX_VARIABLES, ModelTooLarge, route
from oxflo.rules import load_rules
from test_route import pins_on_tracks

CASES = Path(__file__).resolve().parent / "cases" / "circuits"
RULES = load_rules()


@pytest.fixture(scope="module", params=["ff_dffr", "ff_dffsr"])
def built(request):
    case = request.param
    c = load_cell(CASES / f"{case}.toml")
    log = []
    try:
        fr, rt, _ = cli.layout(c, RULES, log)
    finally:
        for row in log:
            print(case, *row)
    return c, log, fr, rt


def test_flipflop_places_optimal_and_routes(built):
    # DR7, DR25, DR31: placed OPTIMAL at its committed placement, searched and accepted
    c, log, fr, rt = built
    steps = [row[0] for row in log]
    assert steps == ["place:width", "place:breaks", "search", "accept"]
    for step, status, work, *_ in log[:2]:
        assert status == "OPTIMAL" and work <= P.PLACE_LIMIT
    assert log[2][1] == "ROUTED" and log[3][1] == "ACCEPTED"
    committed = P.load_committed(c.placement, c)
    assert fr.width == committed["sites"] * u(0.48)
    assert set(rt.pins) == set(c.signal_ports) and not pins_on_tracks(fr, rt.pins)


def test_round_count_just_too_small_finds_no_route(built):
    # One round less than the committed placement's search took ends with conflicts
    c, log, fr, rt = built
    assert 1 < rt.rounds <= S.ROUNDS
    with pytest.raises(S.NoRouteFound) as e:
        cli.layout_committed(c, RULES, [], rounds=rt.rounds - 1)
    print(e.value)
    assert e.value.rounds == rt.rounds - 1 and e.value.conflicts > 0


def test_search_with_one_round_reports_no_route_found():
    c = load_cell(CASES / "ff_dffr.toml")
    log = []
    with pytest.raises(S.NoRouteFound) as e:
        cli.layout_committed(c, RULES, log, rounds=1)
    print(e.value)
    assert e.value.status == S.NO_ROUTE and "no route found in 1 rounds" in str(e.value)
    assert [row[0] for row in log] == ["place:width", "place:breaks", "search"]
    assert log[-1][1] == S.NO_ROUTE


@pytest.mark.parametrize("case", ["ff_dffr", "ff_dffsr"])
def test_dropping_the_break_constraint_moves_islands_under_the_rule(case, monkeypatch):
    # DR23: at the committed placement, a break that keeps its least width puts two islands
    # under diff/tap.3 once the break constraint is dropped, so the fault can fail DRC
    c = load_cell(CASES / f"{case}.toml")
    committed = P.load_committed(c.placement, c)
    limit = u(RULES["difftap.3"])
    kept = island_gaps(build_frame(P.place_committed(c, committed), c))
    monkeypatch.setattr(P, "add_diffusion_break_constraint", lambda pm: None)
    dropped = island_gaps(build_frame(P.place_committed(c, committed), c))
    print(case, "least island gap with the constraint", min(g for _, g, *_ in kept),
          "without", min(g for _, g, *_ in dropped), "rule", limit)
    assert all(g >= limit for _, g, *_ in kept)
    assert any(g < limit for _, g, *_ in dropped)


@pytest.mark.parametrize("case", ["ff_dffr", "ff_dffsr"])
def test_flipflop_grid_model_is_refused_by_name(case):
    # DR29: the grid model of a flip-flop is over the stated size, so it is refused before it
    # is built, with the cell and the size in the error
    c = load_cell(CASES / f"{case}.toml")
    with pytest.raises(ModelTooLarge) as e:
        route(build_frame(P.place(c), c), c, RULES)
    print(e.value)
    assert e.value.variables > MAX_VARIABLES and case in str(e.value)
    assert e.value.status == "REFUSED" and e.value.work == 0.0
