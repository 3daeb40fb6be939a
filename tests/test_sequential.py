"""Flip-flop characteriser tests."""
import re
from pathlib import Path

import pytest

from oxflo.charz import sequential as S
from oxflo.charz.tables import CharzError, read_corners
from oxflo.sim.ngspice import run_control

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "charz"
TT = "tt_025C_1v80"
PORTS = ["CLK", "D", "Q", "RESET_B", "VGND", "VNB", "VPB", "VPWR"]


def typical():
    return read_corners(ROOT / "signoff" / "oxflo.limits.toml")[TT]


def corners_of(wave):
    """Times (ns) of each PWL corner of a wave at a numeric offset."""
    times = []
    for when, _level, slew in wave.edges:
        centre = eval(when)
        times += [centre - S.ramp(slew) / 2, centre + S.ramp(slew) / 2]
    return times


# Probe timing

@pytest.mark.parametrize("flop", ["dffr", "dffsr"])
def test_every_probe_keeps_its_pwl_in_order(flop):
    flop = S.FLOPS[flop]
    builders = []
    for clock in S.CONSTRAINT_INDEX:
        for other in S.CONSTRAINT_INDEX:
            bracket = S.constraint_bracket(clock, other)
            for rising in (True, False):
                builders.append((S.setup_probe(flop, clock, other, rising, bracket), bracket))
                builders.append((S.hold_probe(flop, clock, other, rising, bracket), bracket))
            for pin in filter(None, (flop.clear, flop.preset)):
                builders.append((S.recovery_probe(flop, pin, clock, other, bracket), bracket))
                builders.append((S.removal_probe(flop, pin, clock, other, bracket), bracket))
    for _name, pin, high in S.pulse_kinds(flop):
        for slew in S.CONSTRAINT_INDEX:
            for side in (0, 1):
                builders.append((S.pulse_probe(flop, pin, high, slew, side),
                                 (S.ramp(slew) + 0.001, S.ramp(slew) + 1.5)))
    references = 0
    for (build, reference), (low, high) in builders:
        probes = [build(str(offset)) for offset in (low, (low + high) / 2, high)]
        if reference:
            probes.append(reference)
            references += 1
        for probe in probes:
            for pin, wave in probe.waves.items():
                times = corners_of(wave)
                assert all(b > a for a, b in zip(times, times[1:])), (pin, times)
                assert not times or times[0] > 0, (pin, times)
    assert references
    print(f"{len(builders)} probes, each in order at both ends and the middle, "
          f"and {references} reference probes")


def test_leakage_states_are_the_kit_s():
    dffr = [S._when(state, S.FLOPS["dffr"]) for state, _w, _s in S.leakage_states(S.FLOPS["dffr"])]
    dffsr = [S._when(state, S.FLOPS["dffsr"])
             for state, _w, _s in S.leakage_states(S.FLOPS["dffsr"])]
    assert len(set(dffr)) == len(dffr) == 12
    assert len(set(dffsr)) == len(dffsr) == 20
    assert "RESET_B&CLK&D&!Q" in dffr and "!RESET_B&!CLK&!D&!Q" in dffr
    assert "!SET_B&!RESET_B&CLK&D&!Q" in dffsr and "!SET_B&RESET_B&!CLK&D&Q" in dffsr


def test_transient_stops_on_the_10_ps_grid():
    assert S.tran_line(0.001, 3.558333) == "tran 0.001n 3.61n 0 0.00099n"
    assert S.tran_line(0.01, 6.0) == "tran 0.01n 6.05n 0 0.0099n"


def test_a_wave_of_too_many_edges_is_refused():
    wave = S.Wave(0)
    for k in range(S.EDGES + 1):
        wave.to(1 + k, (k + 1) % 2)
    with pytest.raises(ValueError, match="over 4"):
        S._alter("clk", wave, 1.8)


# Bisection against a stand-in cell whose Q never leaves VGND

@pytest.fixture(scope="module")
def stuck_run(tmp_path_factory):
    """The recovery and removal group of the stand-in: the error it ends with."""
    corner, flop = typical(), S.FLOPS["dffr"]
    with pytest.raises(CharzError) as e:
        S.run_group("oxf_dffr_x1", CASES / "stuck_dffr.spice", PORTS, corner, flop,
                    "recovery_RESET_B", tmp_path_factory.mktemp("stuck"))
    print(e.value)
    return e.value


def test_a_probe_that_never_captures_fails_with_the_cell_and_corner(stuck_run):
    # Recovery wants Q clocked high, which the reference probe never gives
    assert (stuck_run.cell, stuck_run.corner) == ("oxf_dffr_x1", TT)
    assert ("error: oxf_dffr_x1 at tt_025C_1v80: recovery of RESET_B, CLK slew 0.01 ns, "
            "RESET_B slew 0.01 ns: fails at the reference lead, 2 ns") in str(stuck_run)


def test_a_bracket_that_does_not_straddle_fails(stuck_run):
    # Removal wants Q left low, which the near end gives too
    assert ("error: oxf_dffr_x1 at tt_025C_1v80: removal of RESET_B, CLK slew 0.01 ns, "
            "RESET_B slew 0.01 ns: passes at the near end too") in str(stuck_run)


# CLK pin charge (finding DR35)

def _clock_cap(tmp_path, name, text):
    """CLK's charge over VDD, the mean of both edges, from the pins deck run for CLK alone."""
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(text)
    corner, flop = typical(), S.FLOPS["dffr"]
    deck, tags = S.pins_deck("oxf_dffr_x1", netlist, PORTS, corner, flop, (0.0531329,), [],
                             inputs=("CLK",))
    results = run_control(deck, tmp_path / name, "tt", tags)
    return (results["clk0zc"] - results["clk0ac"]) / 2 / corner.vdd


def test_clock_charge_runs_from_edge_to_next_edge(tmp_path):
    from oxflo.circuits import load_cell, write_schematic
    schematic = write_schematic(load_cell(ROOT / "cells" / "oxf_dffr_x1.toml"),
                                source="cells/oxf_dffr_x1.toml")
    loaded = schematic.replace(".ends", "cextra clkn VGND 5f\n.ends")
    wider = re.sub(r"^(Xck1_p .* w=)0\.42\b", r"\g<1>0.84", schematic, flags=re.M)
    assert loaded != schematic and wider != schematic
    base = _clock_cap(tmp_path, "schematic", schematic)
    with_load = _clock_cap(tmp_path, "loaded", loaded)
    with_pfet = _clock_cap(tmp_path, "wider", wider)
    print(f"CLK {base * 1e15:.4f} fF, 5 fF on clkn {with_load * 1e15:.4f} fF, "
          f"ck1 pfet 0.84 um {with_pfet * 1e15:.4f} fF")
    assert abs(with_load - base) < 0.001 * base
    assert with_pfet - base > 0.05 * base


# Own checks of the flip-flops

@pytest.mark.parametrize("bench,table,passed", [
    (30.0, 32.0, True), (30.0, 32.01, False), (30.0, 27.99, False),
    (300.0, 315.0, True), (300.0, 315.1, False), (300.0, 284.9, False),
    (300.0, 600.0, False), (600.0, 300.0, False)])
def test_budget_agreement_limits(bench, table, passed):
    from oxflo.charz.flopchecks import judge_agreement
    row = judge_agreement("oxf_dffr_x1", TT, "setup", bench_ps=bench, table_ps=table)
    print(row.text())
    assert row.passed == passed
    assert row.labels == ("characteriser", "budget bench")


def test_budget_bench_without_its_figures_fails(tmp_path):
    from oxflo.charz.flopchecks import budget_figures
    bench = tmp_path / "silent.sp"
    bench.write_text("* a bench that prints nothing\nvdd vpwr 0 {vdd}\n.control\nop\n.endc\n.end\n")
    with pytest.raises(CharzError, match="oxf_dffr_x1 at tt_025C_1v80: the budget bench printed "
                                         "no clkq_ps, setup_ps"):
        budget_figures("oxf_dffr_x1", bench, CASES / "stuck_dffr.spice", typical(),
                       tmp_path / "run")


@pytest.mark.parametrize("as_held,longer,passed", [
    (518.6, 519.09, True), (518.6, 519.11, False), (519.11, 518.6, False),
    (519.09, 518.6, True), (527.9, 518.6, False)])
def test_settling_limits(as_held, longer, passed):
    from oxflo.charz.flopchecks import judge_settling
    row = judge_settling("oxf_dffsr_x1", TT, "D's edge", as_held, longer)
    print(row.text())
    assert row.passed == passed


@pytest.mark.parametrize("flop", ["dffr", "dffsr"])
def test_settling_set_ups_keep_their_pwl_in_order(flop):
    from oxflo.charz.flopchecks import settling_waves
    flop = S.FLOPS[flop]
    cases = settling_waves(flop, S.SETTLED, S.LEAD)
    assert len(cases) == 4 + bool(flop.preset)
    for name, waves, edge, _timed in cases:
        assert set(waves) == set(flop.inputs), name
        for pin, wave in waves.items():
            times = corners_of(wave)
            assert all(b > a for a, b in zip(times, times[1:])), (name, pin, times)
            assert not times or (times[0] > 0 and times[-1] <= edge + 0.01), (name, pin)


def test_settling_of_a_garbled_or_stuck_cell_fails(tmp_path):
    from oxflo.charz.flopchecks import check_settling
    with pytest.raises(CharzError, match="oxf_dffr_x1 at tt_025C_1v80: the extracted netlist "
                                         "cannot be read"):
        check_settling("oxf_dffr_x1", "dffr", CASES / "stuck_dffr.spice", typical(), tmp_path)

    # Q held at VGND by a capacitor alone never crosses, so no clk-to-Q is measured
    stuck = tmp_path / "held.spice"
    stuck.write_text(".subckt oxf_dffr_x1 " + " ".join(PORTS) + "\ncq Q VGND 1f\n.ends\n")
    with pytest.raises(CharzError, match="oxf_dffr_x1 at tt_025C_1v80: run .*settling") as e:
        check_settling("oxf_dffr_x1", "dffr", stuck, typical(), tmp_path / "held")
    print(e.value)


def test_flop_check_refuses_a_liberty_without_the_cell(tmp_path):
    from oxflo.charz.flopchecks import check_flop
    with pytest.raises(CharzError, match="oxf_dffr_x1 at tt_025C_1v80: cannot read the CLK "
                                         "capacitance"):
        check_flop(CASES / "no_inverter.lib", "oxf_dffr_x1", "dffr",
                   CASES / "stuck_dffr.spice", ROOT / "benches" / "budget_dffr_x1.sp", typical(),
                   tmp_path)


# Liberty and Verilog of the committed flip-flops

def test_flop_specify_takes_its_table_entries():
    from oxflo.charz.liberty import parse, table
    from oxflo.charz.verilog import CHECK_ENTRY, ENTRY, flop_specify
    text = (ROOT / "lib" / "oxflo_tt_025C_1v80.lib").read_text()
    lines = flop_specify(text, "oxf_dffsr_x1")
    print("\n".join(lines))
    cell = parse(text).one("cell", "oxf_dffsr_x1")
    clock = next(t for t in cell.one("pin", "Q").find("timing")
                 if t.attributes["related_pin"] == "CLK")
    rise = table(clock.one("cell_rise"))[2][ENTRY[0]][ENTRY[1]]
    assert f"(posedge CLK => (Q : D)) = ({rise:.3f}:{rise:.3f}:{rise:.3f}," in lines[0]
    setup = {t.attributes["timing_type"]: t for t in cell.one("pin", "D").find("timing")}
    worst = max(table(setup["setup_rising"].one(edge))[2][CHECK_ENTRY[0]][CHECK_ENTRY[1]]
                for edge in ("rise_constraint", "fall_constraint"))
    assert any(line.startswith(f"$setuphold(posedge CLK, posedge D, {worst:.3f}:")
               for line in lines)
    assert sum(line.startswith("$width(") for line in lines) == 4
    assert sum(line.startswith("$recrem(") for line in lines) == 2


def test_committed_flops_have_the_kit_s_groups():
    from oxflo.charz.liberty import parse, table
    library = parse((ROOT / "lib" / "oxflo_ss_100C_1v60.lib").read_text())
    for name, clear_preset in (("oxf_dffr_x1", None), ("oxf_dffsr_x1", "L")):
        cell = library.one("cell", name)
        ff = cell.one("ff")
        assert ff.attributes["clocked_on"] == "CLK" and ff.attributes["next_state"] == "D"
        assert ff.attributes.get("clear_preset_var1") == clear_preset
        types = {t.attributes["timing_type"]
                 for pin in cell.find("pin") for t in pin.find("timing")}
        assert {"rising_edge", "clear", "setup_rising", "hold_rising", "recovery_rising",
                "removal_rising", "min_pulse_width"} <= types
        setup = next(t for t in cell.one("pin", "D").find("timing")
                     if t.attributes["timing_type"] == "setup_rising")
        index_1, index_2, rows = table(setup.one("rise_constraint"))
        assert index_1 == index_2 == list(S.CONSTRAINT_INDEX) and len(rows) == 3


# Missing results, garbled netlists and worst cases

def test_pulse_width_is_the_wider_side_state_in_both_orders():
    view = S.FlopView("oxf_dffr_x1", 0.0, "", S.FLOPS["dffr"])
    for first, second in ((0.2, 0.3), (0.3, 0.2)):
        results = {}
        for name, _pin, _high in S.pulse_kinds(view.flop):
            for i in range(3):
                results[f"w{name}0{i}"], results[f"w{name}1{i}"] = first + i, second + i
        S.read_constraints(view, "pulse", results, typical())
        assert view.constraints["pulse_clkhigh"] == [0.3, 1.3, 2.3]


@pytest.mark.parametrize("group,tag", [("pulse", "wclklow12"), ("setup_hold", "hf21"),
                                       ("recovery_RESET_B", "rem02")])
def test_missing_constraint_result_fails(group, tag):
    view = S.FlopView("oxf_dffr_x1", 0.0, "", S.FLOPS["dffr"])
    prefixes = {"pulse": [f"w{name}{side}" for name, _p, _h in S.pulse_kinds(view.flop)
                          for side in (0, 1)],
                "setup_hold": ["sr", "sf", "hr", "hf"], "recovery_RESET_B": ["rec", "rem"]}
    suffixes = ["0", "1", "2"] if group == "pulse" else [f"{i}{j}" for i in range(3)
                                                          for j in range(3)]
    results = {p + s: 0.1 for p in prefixes[group] for s in suffixes}
    S.read_constraints(view, group, dict(results), typical())
    del results[tag]
    with pytest.raises(CharzError, match=f"oxf_dffr_x1 at tt_025C_1v80: 1 result\\(s\\) of the "
                                         f"{group} group are missing: {tag}"):
        S.read_constraints(view, group, results, typical())


def test_missing_delay_result_fails():
    view = S.FlopView("oxf_dffr_x1", 0.0, "", S.FLOPS["dffr"])
    view.slews, view.loads = (0.05,), (0.005,)
    results = {"p00e": 0.0, "p00rd": 3e-10, "p00rt": 1e-10, "p00rp": -1e-14, "p00rb": 0.0,
               "p00fd": 3e-10, "p00ft": 1e-10, "p00fp": -1e-14, "p00fb": 0.0}
    S.read_delays(view, "CLK", dict(results), typical())
    del results["p00ft"]
    with pytest.raises(CharzError, match="oxf_dffr_x1 at tt_025C_1v80: 1 result\\(s\\) of the "
                                         "CLK to Q arcs are missing: p00ft"):
        S.read_delays(view, "CLK", results, typical())


def test_garbled_flop_netlist_fails_with_the_cell_and_corner(tmp_path):
    from oxflo.charz.characterise import build
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    text = (ROOT / "cells" / "oxf_dffr_x1.spice").read_text().replace(".ends\n", "")
    (netlists / "oxf_dffr_x1.spice").write_text(text)
    with pytest.raises(CharzError, match="oxf_dffr_x1 at tt_025C_1v80: the extracted netlist "
                                         "cannot be read: .*no .ends") as e:
        build(["oxf_dffr_x1"], [TT], tmp_path / "lib", tmp_path / "work",
              limits=ROOT / "signoff" / "oxflo.limits.toml", sources=ROOT / "cells",
              netlists=netlists, lefs=ROOT / "lef")
    print(e.value)


def test_worst_edge_in_both_orders():
    from oxflo.charz.bench import Edge
    view = S.FlopView("oxf_dffr_x1", 0.0, "", S.FLOPS["dffr"])
    for early, late in ((0.3, 0.4), (0.4, 0.3)):
        view.delays["CLK"] = {"rise": {(0, 0): Edge(early, 0.1, 0.0, 0.0)},
                              "fall": {(0, 0): Edge(late, 0.1, 0.0, 0.0)}}
        for kind in ("setup", "hold"):
            view.constraints[f"{kind}_rise"] = [[early - 0.2]]
            view.constraints[f"{kind}_fall"] = [[late - 0.2]]
        assert S.worst_at(view) == pytest.approx({"clkq": 0.4, "setup": 0.2, "hold": 0.2})


def test_asynchronous_arcs_take_the_slower_clock_phase_in_both_orders():
    from oxflo.charz.bench import Edge
    view = S.FlopView("oxf_dffsr_x1", 0.0, "", S.FLOPS["dffsr"])
    for low, high in ((Edge(0.46, 0.041, 0.002, 0.0), Edge(0.47, 0.046, 0.001, 0.0)),
                      (Edge(0.47, 0.046, 0.001, 0.0), Edge(0.46, 0.041, 0.002, 0.0))):
        view.delays = {"CLK": {"rise": {}, "fall": {}},
                       "SET_B": {"rise": {(0, 0): low}},
                       "SET_B" + S.CLOCK_HIGH: {"rise": {(0, 0): high}}}
        S.merge_phases(view)
        assert set(view.delays) == {"CLK", "SET_B"}
        assert view.delays["SET_B"]["rise"][(0, 0)] == Edge(0.47, 0.046, 0.002, 0.0)


def test_asynchronous_arcs_run_in_both_clock_phases():
    first, second = S.groups(S.FLOPS["dffsr"])
    assert second == ["CLK", "RESET_B", "RESET_B_clk_high", "SET_B", "SET_B_clk_high"]
    for group in second[1:]:
        waves, stop, edges = S.delay_points(S.FLOPS["dffsr"], group, 0.01, 0.0005)
        pin = group.removesuffix(S.CLOCK_HIGH)
        edge = max(eval(when) for when, _level, _slew in waves[pin].edges)
        clock = [(eval(when), level) for when, level, _slew in waves["CLK"].edges
                 if eval(when) < edge]
        level = clock[-1][1] if clock else waves["CLK"].start
        assert level == int(group.endswith(S.CLOCK_HIGH)), group
        assert edge - max([t for t, _l in clock] + [S.RELEASE]) >= S.SETTLED, group

    # Wait for Q to reach its rail under the largest load before it is cleared
    waves, _stop, _edges = S.delay_points(S.FLOPS["dffsr"], "RESET_B", 0.01, 0.08)
    edge = max(eval(when) for when, _level, _slew in waves["RESET_B"].edges)
    assert edge - S.READY >= S.SETTLED + 0.08 * S.RAIL_NS_PER_PF

