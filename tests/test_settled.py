"""Settled check tests."""
import re
from pathlib import Path

import pytest

from oxflo.charz import settled
from oxflo.charz.settled import (check_settled, figure_names, judge_reference, judge_settled,
                                 liberty_figures, read_figures, settled_figures)
from oxflo.charz.tables import CharzError, read_corners

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "settled_dffsr_x1.sp"
CELL = "oxf_dffsr_x1"
CORNER = "tt_025C_1v80"
PORTS = "CLK D Q RESET_B SET_B VGND VNB VPB VPWR"

# Stand-ins for the cell: one whose Q follows CLK through 10 ps of RC whatever D and RESET_B
# do, so every probe captures, and one whose Q never leaves VGND
FOLLOWS_CLOCK = f""".subckt {CELL} {PORTS}
bq inner VGND v = v(CLK)
rq inner Q 10k
.ends
"""
STUCK_LOW = f""".subckt {CELL} {PORTS}
rq Q VGND 1k
.ends
"""

# Setup and recovery tables (ns), every entry different, so that a swapped row and column
# are seen
SETUP = [[0.5289, 0.7565, 1.0517], [0.2843, 0.4905, 0.7782], [-0.0114, 0.1937, 0.4734]]
RECOVERY = [[0.4846, 0.6994, 0.9493], [0.2386, 0.4391, 0.6829], [-0.0749, 0.1244, 0.3691]]
INDEX = "0.01, 0.5, 1.5"


def _constraint(rows, index_1=INDEX):
    values = ", ".join('"' + ", ".join(f"{v:g}" for v in row) + '"' for row in rows)
    return (f'rise_constraint ("vio_3_3_1") {{ index_1("{index_1}"); index_2("{INDEX}"); '
            f"values({values}); }}")


def _timing(kind, rows, index_1=INDEX):
    return (f'timing () {{ related_pin : "CLK"; timing_type : "{kind}"; '
            f"{_constraint(rows, index_1)} }}")


def liberty_text(cell=CELL, recovery=True, setup_index=INDEX):
    reset = f'pin ("RESET_B") {{ direction : "input"; '
    reset += (_timing("recovery_rising", RECOVERY) if recovery else "") + " }"
    return (f'library ("oxflo_{CORNER}") {{ cell ("{cell}") {{ '
            f'pin ("D") {{ direction : "input"; {_timing("setup_rising", SETUP, setup_index)} }} '
            f"{reset} }} }}\n")


def _liberty(tmp_path, **options):
    path = tmp_path / "cell.lib"
    path.write_text(liberty_text(**options))
    return path


def _corner():
    return read_corners(ROOT / "signoff" / "oxflo.limits.toml")[CORNER]


def _output(figures: dict) -> str:
    return "\n".join(["probe_level = 1.8"] + [f"{name} = {value}"
                                              for name, value in figures.items()]) + "\n"


GOOD = {name: 500.0 for name in figure_names()}


# Judge: within the larger of 2 ps and 5 % of the bench figure, Liberty above and below
@pytest.mark.parametrize("bench_ps, liberty_ps, passed", [
    (559.2, 559.2 + 27.9, True), (559.2, 559.2 + 28.0, False),
    (559.2, 559.2 - 27.9, True), (559.2, 559.2 - 28.0, False),
    (-69.6, -69.6 - 3.4, True), (-69.6, -69.6 - 3.5, False),
    (-69.6, -69.6 + 3.4, True), (-69.6, -69.6 + 3.5, False),
    (10.0, 11.9, True), (10.0, 12.1, False), (10.0, 8.1, True), (10.0, 7.9, False),
])
def test_judge_bounds(bench_ps, liberty_ps, passed):
    row = judge_settled(CELL, CORNER, "setup", bench_ps, liberty_ps)
    print(row.text())
    assert row.passed is passed
    assert row.labels == ("Liberty", "settled bench")
    assert (row.liberty, row.other, row.unit) == (liberty_ps, bench_ps, "ps")


@pytest.mark.parametrize("near_ps, far_ps, passed", [
    (518.0, 518.95, True), (518.95, 518.0, True), (518.0, 519.05, False), (519.05, 518.0, False),
])
def test_references_must_agree_within_1_ps(near_ps, far_ps, passed):
    row = judge_reference(CELL, CORNER, "setup_rise", near_ps, far_ps)
    print(row.text())
    assert row.passed is passed


def test_every_figure_is_read():
    figures = dict(GOOD, setup_rise_ps=559.2, recovery_20_ps=-69.6)
    assert read_figures(CELL, CORNER, _output(figures)) == figures


def test_a_missing_figure_fails():
    figures = {name: value for name, value in GOOD.items() if name != "recovery_20_ps"}
    with pytest.raises(CharzError, match="printed no recovery_20_ps"):
        read_figures(CELL, CORNER, _output(figures))


@pytest.mark.parametrize("value", ["5x9.2", "nan", "", "559.2 ps"])
def test_a_garbled_figure_fails(value):
    text = _output(GOOD).replace("setup_rise_ps = 500.0", f"setup_rise_ps = {value}")
    with pytest.raises(CharzError, match="(not a number|printed no setup_rise_ps)"):
        read_figures(CELL, CORNER, text)


def test_a_repeated_figure_fails():
    text = _output(GOOD) + "recovery_00_ps = 500.0\n"
    with pytest.raises(CharzError, match="recovery_00_ps twice"):
        read_figures(CELL, CORNER, text)


def test_the_bench_prints_each_point():
    text = BENCH.read_text()
    names = re.search(r"^set names = \( (.*) \)$", text, re.M).group(1).split()
    assert names == list(settled.POINTS)
    assert 'echo "$names[$point]_ps = ' in text
    assert 'echo "$names[$point]_reference_$aheads[$index]ns_ps = ' in text
    assert re.search(r"^set aheads = \( 3 5 \)$", text, re.M)


def test_liberty_entries_by_row_and_column(tmp_path):
    figures = liberty_figures(_liberty(tmp_path), CELL, CORNER)
    print(figures)
    assert figures == pytest.approx({"setup_rise": 528.9, "recovery_00": 484.6,
                                     "recovery_20": -74.9})


def test_a_liberty_without_the_cell_fails(tmp_path):
    with pytest.raises(CharzError, match=r"cell\(oxf_dffsr_x1\), not one"):
        liberty_figures(_liberty(tmp_path, cell="oxf_dffr_x1"), CELL, CORNER)


def test_a_liberty_without_the_recovery_group_fails(tmp_path):
    with pytest.raises(CharzError, match="0 recovery_rising timing groups"):
        liberty_figures(_liberty(tmp_path, recovery=False), CELL, CORNER)


def test_a_table_off_the_bench_slews_fails(tmp_path):
    with pytest.raises(CharzError, match="index_1\\[0\\] is 0.02 ns"):
        liberty_figures(_liberty(tmp_path, setup_index="0.02, 0.5, 1.5"), CELL, CORNER)


def test_a_garbled_or_missing_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(liberty_text()[:-10])
    with pytest.raises(CharzError, match="cannot read"):
        liberty_figures(path, CELL, CORNER)
    with pytest.raises(CharzError, match="cannot read"):
        liberty_figures(tmp_path / "absent.lib", CELL, CORNER)


def test_check_rows_compare_the_table_with_the_bench(tmp_path, monkeypatch):
    # Bench figures of the settled cell at ss against the committed tables' entries
    figures = dict(GOOD, setup_rise_ps=559.2, recovery_00_ps=512.5, recovery_20_ps=-69.6,
                   recovery_20_reference_5ns_ps=501.5)
    monkeypatch.setattr(settled, "settled_figures", lambda *arguments: figures)
    rows = check_settled(_liberty(tmp_path), CELL, tmp_path / "cell.spice", BENCH, _corner(),
                         tmp_path / "work")
    for row in rows:
        print(row.text())
    assert [row.passed for row in rows] == [False, False, False, True, True, False]
    assert rows[2].liberty == pytest.approx(-74.9) and rows[2].other == -69.6


def _run(tmp_path, cell_text):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(cell_text)
    return settled_figures(CELL, BENCH, netlist, _corner(), tmp_path / "run")


def test_a_cell_that_captures_at_the_near_end_fails(tmp_path):
    with pytest.raises(CharzError, match="error: oxf_dffsr_x1 at VDD 1.8 V: the bracket of "
                                         "setup_rise does not straddle"):
        _run(tmp_path, FOLLOWS_CLOCK)
    output = (tmp_path / "run" / "ngspice.out").read_text()
    print(output.count("probe_level"), "probes")
    assert "setup_rise_reference_3ns_ps = " in output
    assert "setup_rise_ps =" not in output


def test_a_cell_that_never_captures_fails(tmp_path):
    with pytest.raises(CharzError, match="(?i)setup_rise does not capture with its edge 3e-09 s"):
        _run(tmp_path, STUCK_LOW)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CharzError, match="no netlist"):
        settled_figures(CELL, BENCH, tmp_path / "absent.spice", _corner(), tmp_path / "run")
