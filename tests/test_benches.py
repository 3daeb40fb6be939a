"""Sign-off bench tests."""
import re
import tomllib
from pathlib import Path

import pytest

from oxflo.circuits import load_cell, write_schematic
from oxflo.sim import SimError, run_deck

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
