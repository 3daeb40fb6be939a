"""Sign-off bench tests."""
import re
import tomllib
from pathlib import Path

import pytest

from oxflo.circuits import load_cell, write_schematic
from oxflo.sim import SimError, run_deck
from oxflo.sim.ngspice import run_control

ROOT = Path(__file__).resolve().parent.parent
JOINT = ROOT / "benches" / "joint_release_dffsr_x1.sp"
PORTS = "CLK D Q RESET_B SET_B VGND VNB VPB VPWR"

# Stand-ins for the cell: one whose Q follows SET_B alone, so it is set while both inputs are
# low and falls only after the release, and one that never leaves VGND
FOLLOWS_SET = f""".subckt oxf_dffsr_x1 {PORTS}
bq Q VGND v = v(VPWR) - v(SET_B)
.ends
"""
STUCK_LOW = f""".subckt oxf_dffsr_x1 {PORTS}
rq Q VGND 1k
.ends
"""


def _run(cell_text, run_dir):
    lines = JOINT.read_text().splitlines(keepends=True)
    deck = lines[0] + ".param vdd=1.8\n.temp 25\n" + cell_text + "".join(lines[1:])
    return run_deck(deck, run_dir, "tt")


def test_rows_name_the_bench_measures():
    config = tomllib.loads((ROOT / "signoff" / "oxflo.toml").read_text())
    measures = set(re.findall(r"^\.meas tran (\w+)", JOINT.read_text(), re.M))
    figures = [row["figure"] for row in config["spec"] if row["figure"].startswith("joint_release_dffsr_x1.")]
    assert len(figures) == 4
    assert {f.split(".", 1)[1] for f in figures} <= measures


def test_the_cell_stays_at_vgnd_after_the_joint_release(tmp_path):
    # DR15 at tt on the schematic: set first, then the joint release leaves Q low in both phases
    schematic = write_schematic(load_cell(ROOT / "cells" / "oxf_dffsr_x1.toml"),
                                source="cells/oxf_dffsr_x1.toml")
    results = _run(schematic, tmp_path / "cell")
    print(results)
    for phase in ("clk_low", "clk_high"):
        assert results[f"set_{phase}_pct"] > 90
        assert results[f"release_{phase}_peak_pct"] < 10


def test_a_loop_that_loses_the_reset_value_is_seen(tmp_path):
    results = _run(FOLLOWS_SET, tmp_path / "follows_set")
    for phase in ("clk_low", "clk_high"):
        assert results[f"set_{phase}_pct"] > 90
        assert results[f"both_low_{phase}_pct"] > 90
        assert results[f"release_{phase}_peak_pct"] > 10


def test_a_cell_that_was_never_set_is_seen(tmp_path):
    results = _run(STUCK_LOW, tmp_path / "stuck_low")
    for phase in ("clk_low", "clk_high"):
        assert results[f"set_{phase}_pct"] < 90
        assert results[f"release_{phase}_peak_pct"] < 10


def test_missing_bench_cell_fails(tmp_path):
    with pytest.raises(SimError, match="unknown subckt: xlow .* oxf_dffsr_x1"):
        _run("", tmp_path / "no_cell")


# Budget benches: clk-to-Q and setup, bisected in the deck's control block
BUDGETS = {"oxf_dffr_x1": ROOT / "benches" / "budget_dffr_x1.sp",
           "oxf_dffsr_x1": ROOT / "benches" / "budget_dffsr_x1.sp"}


def _budget(cell, run_dir, edit=lambda text: text):
    """Run a budget bench on the cell's schematic at tt; its echoed figures by name."""
    schematic = write_schematic(load_cell(ROOT / "cells" / f"{cell}.toml"),
                                source=f"cells/{cell}.toml")
    lines = edit(BUDGETS[cell].read_text()).splitlines(keepends=True)
    deck = lines[0] + ".param vdd=1.8\n.temp 25\n" + schematic + "".join(lines[1:])
    run_control(deck, run_dir, "tt", [])
    output = (Path(run_dir) / "ngspice.out").read_text()
    return output, dict(re.findall(r"^(\w+_ps) = (\S+)$", output, re.M))


def test_budget_rows_name_the_bench_figures():
    config = tomllib.loads((ROOT / "signoff" / "oxflo.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "oxflo.limits.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    for cell, deck in BUDGETS.items():
        name = deck.stem
        assert benches[name]["deck"] == f"benches/{deck.name}"
        assert set(benches[name]["may_fail"]) == {"probe_level", "probe_clkq"}
        figures = {row["figure"] for row in limits["spec"] if row["figure"].startswith(name + ".")}
        assert figures == {f"{name}.clkq_ps", f"{name}.setup_ps"}
        for figure in figures:
            assert f'echo "{figure.split(".")[1]} = ' in deck.read_text()


@pytest.fixture(scope="module")
def dffr_budget(tmp_path_factory):
    """The budget bench's output and figures on oxf_dffr_x1's schematic at tt."""
    return _budget("oxf_dffr_x1", tmp_path_factory.mktemp("budget") / "dffr")


def test_budget_bench_bisects_both_edges(dffr_budget):
    # The low end of each bracket never captures, so some probes are not timed
    output, figures = dffr_budget
    print(figures)
    assert output.count("probe_level ") > output.count("probe_clkq ")
    rising, falling = float(figures["setup_rising_ps"]), float(figures["setup_falling_ps"])
    assert -300 < min(rising, falling)
    assert max(rising, falling) < 1000
    assert float(figures["setup_ps"]) == max(rising, falling)
    assert 100 < float(figures["clkq_ps"]) < 1000


def test_budget_bracket_that_does_not_straddle_fails(tmp_path):
    # Start both ends 1 ns ahead of CLK, where every probe captures
    def early(text):
        return text.replace("set low = -300e-12", "set low = 1e-9")
    with pytest.raises(SimError, match="error: oxf_dffr_x1 at VDD 1.8 V: the setup bracket of "
                                       "the rising D edge does not straddle capture"):
        _budget("oxf_dffr_x1", tmp_path / "early", early)
    output = (tmp_path / "early" / "ngspice.out").read_text()
    assert "setup_ps =" not in output


def test_budget_setup_agrees_with_a_sweep_of_five_offsets(tmp_path, dffr_budget):
    # Place five instances around the bench's setup in one plain transient
    output, figures = dffr_budget
    setup = float(figures["setup_falling_ps"])
    offsets = [setup + step for step in (-20, -3, 3, 20, 100)]
    schematic = write_schematic(load_cell(ROOT / "cells" / "oxf_dffr_x1.toml"),
                                source="cells/oxf_dffr_x1.toml")
    ramp, first, second = 83.3, 2041.65, 6041.65
    lines = ["* oxf_dffr_x1 setup sweep of the falling D edge", ".param vdd=1.8", ".temp 25",
             schematic, "vdd vpwr 0 1.8", "vrst reset_b 0 pwl(0 0 0.3n 0 0.3833n 1.8)",
             "vclk clk 0 pulse(0 1.8 2n 83.3p 83.3p 1.9167n 4n)"]
    for index, offset in enumerate([1000.0] + offsets):
        rise = first - 1000 - ramp / 2
        fall = second - offset - ramp / 2
        lines += [f"vd{index} d{index} 0 pwl(0 0 {rise:.3f}p 0 {rise + ramp:.3f}p 1.8 "
                  f"{fall:.3f}p 1.8 {fall + ramp:.3f}p 0)",
                  f"x{index} clk d{index} q{index} reset_b 0 0 vpwr vpwr oxf_dffr_x1",
                  f"c{index} q{index} 0 5f",
                  f".meas tran level{index} find v(q{index}) at=7.94165n"]
    lines += [".tran 2p 8n", ".end"]
    levels = run_deck("\n".join(lines) + "\n", tmp_path / "sweep", "tt")

    # Time clk-to-Q where Q fell, from the saved levels and a second run of the timed ones
    captured = [index for index in range(6) if levels[f"level{index}"] < 0.9]
    timing = lines[:-2] + [f".meas tran clkq{index} trig v(clk) val=0.9 rise=2 targ v(q{index}) "
                           f"val=0.9 fall=1" for index in captured] + [".tran 2p 8n", ".end"]
    delays = run_deck("\n".join(timing) + "\n", tmp_path / "timed", "tt")
    reference = delays["clkq0"]
    passes = [index in captured and delays[f"clkq{index}"] <= 1.1 * reference
              for index in range(1, 6)]
    print(f"setup {setup} ps, offsets {offsets}, passes {passes}")
    assert passes == [False, False, True, True, True]

    # Compare the reference clk-to-Q of the falling edge with the bench's, within 1 ps
    bench_reference = float(re.search(r"^reference_fall\s*=\s*(\S+)", output, re.M).group(1))
    assert abs(reference - bench_reference) < 1e-12
