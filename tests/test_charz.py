"""Characteriser tests."""
import math
from pathlib import Path

import pytest

from oxflo.charz import bench, checks
from oxflo.charz.cells import LOGIC, evaluate, sense
from oxflo.charz.characterise import build, characterise
from oxflo.charz.liberty import LibertyError, interpolate, parse, table
from oxflo.charz.tables import (FIRST_LOAD, SLEW_INDEX, CharzError, check_index, load_index,
                                read_corners)
from oxflo.charz.verilog import ENTRY, VerilogError, path_delays, with_specify

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "charz"
LIMITS = ROOT / "signoff" / "oxflo.limits.toml"
LIBERTY = ROOT / "lib" / "oxflo_tt_025C_1v80.lib"
INVERTER = ROOT / "cells" / "oxf_inv_x1.toml"
INVERTER_LEF = ROOT / "lef" / "oxf_inv_x1.lef"
INVERTER_NETLIST = CASES / "oxf_inv_x1.spice"
CELL = "oxf_inv_x1"
TT = "tt_025C_1v80"


def typical():
    return read_corners(LIMITS)[TT]


def assert_names(error, cell, corner):
    """The error names `cell` and `corner` at the head of its message."""
    print(f"{cell} at {corner}: {error}")
    assert isinstance(error, CharzError)
    assert (error.cell, error.corner) == (cell, corner)
    assert str(error).startswith(f"{cell} at {corner}: ")


# Table indexes

@pytest.mark.parametrize("values,message", [
    ([0.01, 0.03, 0.02], "is not increasing \\(0.03 then 0.02\\)"),
    ([0.01, 0.02, 0.02], "is not increasing \\(0.02 then 0.02\\)"),
    ([0.0, 0.01, 0.02], "not a positive number"),
    ([-0.01, 0.01], "not a positive number"),
    ([0.01, math.nan], "not a positive number"),
    ([], "the load index is empty"),
], ids=["falling", "equal", "zero", "negative", "nan", "empty"])
def test_bad_index_fails(values, message):
    with pytest.raises(CharzError, match=message) as e:
        check_index(values, "load", CELL, TT)
    assert_names(e.value, CELL, TT)


def test_just_increasing_index_passes():
    check_index([0.01, 0.0100001, 0.0100002], "input slew", CELL, TT)
    check_index(SLEW_INDEX, "input slew", CELL, TT)
    check_index([0.5], "load", CELL, TT)


@pytest.mark.parametrize("max_capacitance", [FIRST_LOAD, 0.0004, 0.0, -0.1])
def test_load_index_refuses_a_small_max_capacitance(max_capacitance):
    with pytest.raises(ValueError, match="is not above the first load"):
        load_index(max_capacitance)


def test_load_index_runs_from_the_first_load():
    loads = load_index(0.1374)
    print(f"loads to 0.1374 pF: {loads}")
    assert len(loads) == 7
    assert (loads[0], loads[-1]) == (FIRST_LOAD, 0.1374)
    check_index(loads, "load", CELL, TT)


# Missing results

def full_results(slews, loads):
    """Arc results of the inverter that read_points takes whole, in SI units."""
    results = {"leak0": 2e-11, "leak1": 1e-11}
    for i in range(len(slews)):
        for j in range(len(loads)):
            results |= {f"p{i}{j}yrd": 2e-11, f"p{i}{j}yrt": 3e-11, f"p{i}{j}yrp": -1e-15,
                        f"p{i}{j}yrb": 0.0, f"p{i}{j}yrc": -2e-15, f"p{i}{j}yre": 0.0}
            results |= {f"p{i}{j}yfd": 3e-11, f"p{i}{j}yft": 4e-11, f"p{i}{j}yfp": -5e-15,
                        f"p{i}{j}yfb": 0.0, f"p{i}{j}yfc": 2e-15, f"p{i}{j}yfe": 1.8}
    return results


@pytest.mark.parametrize("tag", ["leak1", "p00yrd", "p21yft", "p20yfe"])
def test_missing_result_fails(tag):
    corner, logic = typical(), LOGIC["inverter"]
    slews, loads = SLEW_INDEX[:3], (0.0005, 0.002)
    results = full_results(slews, loads)

    # Read the whole set, then the set less one tag
    whole = bench.read_points(results, CELL, corner, logic, "A", slews, loads)
    assert whole.rise_capacitance == pytest.approx(2e-15 / 1.8 * 1e12)
    del results[tag]
    with pytest.raises(CharzError, match=f"1 result\\(s\\) of the A arcs are missing: {tag}") as e:
        bench.read_points(results, CELL, corner, logic, "A", slews, loads)
    assert_names(e.value, CELL, TT)


def test_unmet_measure_fails_in_ngspice(tmp_path):
    # Hold the input low, so that the measure's trigger never comes.
    deck = f"""* {CELL} with an input that never rises
.include "{INVERTER_NETLIST}"
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
vin in 0 0
xdut in vgnd vnb vpb vpwr y {CELL}
.control
tran 10p 1n
meas tran never trig v(in) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo "@ never $&never"
.endc
.end
"""
    run_dir = tmp_path / "never"
    with pytest.raises(CharzError, match="never") as e:
        bench.run(deck, ["never"], run_dir, CELL, typical())
    assert_names(e.value, CELL, TT)
    assert str(run_dir) in str(e.value)
    assert (run_dir / "ngspice.out").is_file()


# Garbled netlists

@pytest.mark.parametrize("name,message", [
    ("no_ends", "no .ends after .subckt oxf_inv_x1"),
    ("unknown_card", "'R0 Y VGND 1k': only X, M and C lines"),
    ("no_subckt", "no .subckt oxf_inv_x1"),
    ("absent", "cannot read the file"),
    ("no_body_port", "ports .* are not the cell's"),
])
def test_garbled_netlist_fails(tmp_path, name, message):
    netlist = CASES / f"{name}.spice"
    with pytest.raises(CharzError, match=message) as e:
        characterise(INVERTER, netlist, INVERTER_LEF, typical(), tmp_path)
    assert_names(e.value, CELL, TT)
    assert not (tmp_path / TT).exists()


def test_read_netlist_names_cell_and_corner():
    assert bench.read_netlist(INVERTER_NETLIST, CELL, TT).ports == [
        "A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(CharzError, match="no .ends") as e:
        bench.read_netlist(CASES / "no_ends.spice", CELL, TT)
    assert_names(e.value, CELL, TT)


# Unknown kit

def test_unknown_corner_fails_in_build(tmp_path):
    out = tmp_path / "lib"
    with pytest.raises(CharzError, match="no corner nokit in the limits file") as e:
        build([CELL], ["nokit"], out, tmp_path / "work", limits=LIMITS,
              sources=ROOT / "cells", netlists=CASES, lefs=ROOT / "lef")
    assert_names(e.value, CELL, "nokit")
    assert not out.exists()


def test_unknown_process_fails_before_ngspice(tmp_path):
    corner = read_corners(CASES / "nokit.limits.toml")["nokit_025C_1v80"]
    assert corner.process == "nokit"
    with pytest.raises(CharzError, match="corner 'nokit' is not one of") as e:
        characterise(INVERTER, INVERTER_NETLIST, INVERTER_LEF, corner, tmp_path)
    assert_names(e.value, CELL, "nokit_025C_1v80")
    assert not (tmp_path / "nokit_025C_1v80" / CELL / "max_capacitance").exists()


def test_unknown_process_fails_from_a_worker(tmp_path):
    # Use two workers, so that the error comes back pickled from another process
    out = tmp_path / "lib"
    with pytest.raises(CharzError, match="corner 'nokit' is not one of") as e:
        build([CELL], ["nokit_025C_1v80"], out, tmp_path / "work", workers=2,
              limits=CASES / "nokit.limits.toml", sources=ROOT / "cells", netlists=CASES,
              lefs=ROOT / "lef")
    assert_names(e.value, CELL, "nokit_025C_1v80")
    assert not out.exists()


# Max capacitance

def probe_results(rise, fall):
    """Transitions (s) at the two probe loads for the rise and fall edges of Y."""
    return {"m0yr": rise[0], "m1yr": rise[1], "m0yf": fall[0], "m1yf": fall[1]}


def load_at_limit(near, far):
    low, high = bench.PROBE_LOADS
    slope = (far - near) * 1e9 / (high - low)
    return low + (1.5 - near * 1e9) / slope


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_max_capacitance_takes_the_slower_edge(slower):
    slow, fast = (0.3e-9, 0.9e-9), (0.2e-9, 0.5e-9)
    rise, fall = (slow, fast) if slower == "rise" else (fast, slow)
    found = bench.max_capacitance(probe_results(rise, fall), ["Y"], CELL, TT)
    print(f"{slower} slower: max_capacitance {found:.4f} pF")
    assert found == pytest.approx(load_at_limit(*slow))
    assert found == pytest.approx(0.35)
    assert found < load_at_limit(*fast)


@pytest.mark.parametrize("rise", [(0.5e-9, 0.5e-9), (0.5e-9, 0.4e-9), (0.0, 0.4e-9),
                                  (-0.1e-9, 0.4e-9)],
                         ids=["flat", "falling", "zero", "negative"])
def test_transition_that_does_not_grow_fails(rise):
    results = probe_results(rise, (0.2e-9, 0.5e-9))
    with pytest.raises(CharzError, match="Y rise transition .* does not grow with load") as e:
        bench.max_capacitance(results, ["Y"], CELL, TT)
    assert_names(e.value, CELL, TT)


# Own checks

@pytest.mark.parametrize("tolerance", [checks.LEAKAGE_TOLERANCE, checks.ENERGY_TOLERANCE])
def test_ratio_limits(tolerance):
    for sign in (1, -1):
        inside = checks.judge_ratio(CELL, TT, "figure", 1 + sign * 0.999 * tolerance, 1.0, "nW",
                                    tolerance)
        past = checks.judge_ratio(CELL, TT, "figure", 1 + sign * 1.001 * tolerance, 1.0, "nW",
                                  tolerance)
        print(inside.text())
        print(past.text())
        assert inside.passed
        assert not past.passed
    for liberty in (2.0, 0.5, -1.0):
        assert not checks.judge_ratio(CELL, TT, "figure", liberty, 1.0, "nW", tolerance).passed
    assert checks.judge_ratio(CELL, TT, "figure", 0.0, 0.0, "nW", tolerance).passed
    assert not checks.judge_ratio(CELL, TT, "figure", 1e-6, 0.0, "nW", tolerance).passed


@pytest.mark.parametrize("ratio,passed", [
    (0.999 * checks.CAP_LOW, False), (checks.CAP_LOW, True), (1.001 * checks.CAP_LOW, True),
    (0.999 * checks.CAP_HIGH, True), (checks.CAP_HIGH, True), (1.001 * checks.CAP_HIGH, False),
    (0.5 * checks.CAP_LOW, False), (2 * checks.CAP_HIGH, False),
])
def test_capacitance_limits(ratio, passed):
    estimate = 0.0017
    row = checks.judge_capacitance(CELL, TT, "rise_capacitance of A", ratio * estimate, estimate)
    print(row.text())
    assert row.passed is passed


@pytest.mark.parametrize("estimate", [0.0, -0.0017, math.nan])
def test_capacitance_without_estimate_fails(estimate):
    with pytest.raises(checks.CheckError, match=f"^{CELL} at {TT}: rise_capacitance of A has"):
        checks.judge_capacitance(CELL, TT, "rise_capacitance of A", 0.0017, estimate)


def test_check_cell_refuses_a_liberty_without_the_cell(tmp_path):
    with pytest.raises(CharzError, match="has 0 cell\\(oxf_inv_x1\\), not one") as e:
        checks.check_cell(CASES / "no_inverter.lib", INVERTER, INVERTER_NETLIST, typical(),
                          tmp_path)
    assert_names(e.value, CELL, TT)


@pytest.mark.parametrize("name", ["equals", "cut_in_pin", "absent"])
def test_check_cell_refuses_a_garbled_liberty(tmp_path, name):
    liberty = CASES / f"{name}.lib"
    with pytest.raises(CharzError, match=f"cannot read {liberty}") as e:
        checks.check_cell(liberty, INVERTER, INVERTER_NETLIST, typical(), tmp_path)
    assert_names(e.value, CELL, TT)


# Liberty

def inverter_timing():
    library = parse(LIBERTY.read_text())
    return library.one("cell", CELL).one("pin", "Y").one("timing")


def test_committed_liberty_tables():
    timing = inverter_timing()
    assert timing.attributes["related_pin"] == "A"
    assert timing.attributes["timing_sense"] == "negative_unate"
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        slews, loads, rows = table(timing.one(kind))
        print(f"{CELL} {kind}: {len(rows)} x {len(rows[0])}, loads to {loads[-1]} pF")
        assert (len(slews), len(loads)) == (7, 7)
        assert all(len(row) == 7 for row in rows)
        assert slews == list(SLEW_INDEX)
        assert loads[0] == FIRST_LOAD
        check_index(slews, "input slew", CELL, TT)
        check_index(loads, "load", CELL, TT)


def test_interpolate_at_index_points_is_exact():
    group = inverter_timing().one("cell_rise")
    slews, loads, rows = table(group)
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            assert interpolate(group, slew, load) == rows[i][j]
    between = interpolate(group, (slews[2] + slews[3]) / 2, loads[2])
    assert between == pytest.approx((rows[2][2] + rows[3][2]) / 2)


@pytest.mark.parametrize("corner", ["slew_low", "slew_high", "load_low", "load_high"])
def test_interpolate_refuses_a_point_outside(corner):
    group = inverter_timing().one("cell_rise")
    slews, loads, _ = table(group)
    x, y = slews[3], loads[3]
    x = {"slew_low": slews[0] * 0.99, "slew_high": slews[-1] * 1.01}.get(corner, x)
    y = {"load_low": loads[0] * 0.99, "load_high": loads[-1] * 1.01}.get(corner, y)
    with pytest.raises(LibertyError, match="is outside the index"):
        interpolate(group, x, y)


def cut(text, marker):
    """`text` up to and including the first `marker`."""
    return text[:text.index(marker) + len(marker)]


@pytest.mark.parametrize("where", ["half", "last_brace", "after_cell", "after_values",
                                   "empty"])
def test_truncated_liberty_fails(where):
    text = LIBERTY.read_text()
    truncated = {"half": text[:len(text) // 2],
                 "last_brace": text.rstrip()[:-1],
                 "after_cell": cut(text, "cell ("),
                 "after_values": cut(text, "values("),
                 "empty": ""}[where]
    with pytest.raises(LibertyError) as e:
        parse(truncated)
    print(f"{where}: {e.value}")


# Verilog

def test_with_specify_is_idempotent():
    model = (ROOT / "verilog" / f"{CELL}.v").read_text()
    delays = path_delays(LIBERTY.read_text(), CELL)
    once = with_specify(model, CELL, delays, LIBERTY.name)
    twice = with_specify(once, CELL, delays, LIBERTY.name)
    assert twice == once
    assert once.count("specify\n") == 2
    assert once.count("endmodule") == 1
    assert once.splitlines()[0].endswith(f"from {LIBERTY.name}")


def test_model_without_title_or_with_two_endmodules_fails():
    model = (ROOT / "verilog" / f"{CELL}.v").read_text()
    delays = path_delays(LIBERTY.read_text(), CELL)
    untitled = "\n".join(model.splitlines()[1:]) + "\n"
    with pytest.raises(VerilogError, match=f"does not begin with a '// {CELL} ...' title"):
        with_specify(untitled, CELL, delays, LIBERTY.name)
    doubled = model + "\nmodule extra;\nendmodule\n"
    with pytest.raises(VerilogError, match="has 2 endmodule lines, not one"):
        with_specify(doubled, CELL, delays, LIBERTY.name)


def test_path_delays_take_the_entry():
    timing = inverter_timing()
    i, j = ENTRY
    rise = table(timing.one("cell_rise"))[2][i][j]
    fall = table(timing.one("cell_fall"))[2][i][j]
    delays = path_delays(LIBERTY.read_text(), CELL)
    print(f"{CELL} A to Y: rise {rise} ns, fall {fall} ns")
    assert delays == [("A", "Y", "-", rise, fall)]


# Logic

def test_sense():
    assert sense("(!A)", "A", ["A"]) == "negative_unate"
    assert sense("(A)", "A", ["A"]) == "positive_unate"
    assert sense("(A&!B)|(!A&B)", "A", ["A", "B"]) == "non_unate"


@pytest.mark.parametrize("function", ["(!C)", "(A ^ B)", "(A) + 1"])
def test_evaluate_refuses_an_unknown_token(function):
    with pytest.raises(ValueError, match="is neither a pin nor an operator"):
        evaluate(function, {"A": 1, "B": 0})


def test_jobs_start_by_rank_and_open_their_followers(monkeypatch):
    from oxflo.charz import characterise as C
    started = []

    def job(args):
        started.append(args[1][4] if args[0] == "flop" else "cell")
        return args

    monkeypatch.setattr(C, "_job", job)

    def flop(group):
        return ("flop", ("oxf_dffr_x1", None, None, "dffr", group, None, None))

    jobs = {"cell": ("cell", ()), "pins": flop("pins"), "setup": flop("setup_hold"),
            "max": flop("max_capacitance"), "pulse": flop("pulse")}
    opened = {"max": {"clk": flop("CLK"), "reset": flop("RESET_B_clk_high")}}
    results = C._run(jobs, lambda key, _result: opened.get(key, {}), workers=1)
    assert started == ["max_capacitance", "setup_hold", "CLK", "RESET_B_clk_high", "pulse",
                       "pins", "cell"]
    assert set(results) == set(jobs) | {"clk", "reset"}


def test_a_flip_flop_check_of_an_inverter_fails(tmp_path, capsys):
    code = checks.main(["oxf_inv_x1", "--corner", "tt_025C_1v80", "--check", "phases", "--lib",
                        str(tmp_path), "--work", str(tmp_path / "work"), "--report",
                        str(tmp_path / "report.txt"), "--workers", "1"])
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert "oxf_inv_x1: the phases check is for flip-flops, not inverter" in err
    assert not (tmp_path / "report.txt").exists()
