"""Settled check of the flip-flop constraints."""
import math
import re
import shutil
from pathlib import Path

from oxflo.charz.checks import Row
from oxflo.charz.flopchecks import AGREE_PS, AGREE_SHARE, bench_output
from oxflo.charz.liberty import LibertyError, parse, table
from oxflo.charz.tables import CharzError

# Each bench figure and the Liberty table entry it checks: pin, timing_type, and the row
# (CLK slew) and column (pin slew) of the rise_constraint table
POINTS = {
    "setup_rise": ("D", "setup_rising", (0, 0)),
    "recovery_00": ("RESET_B", "recovery_rising", (0, 0)),
    "recovery_20": ("RESET_B", "recovery_rising", (2, 0)),
}
# The bench's slews at each table row and column (ns)
SLEWS = {0: 0.01, 2: 1.5}
AHEAD = ("3ns", "5ns")
# The reference clk-to-Q is settled when moving the edge from 3 ns to 5 ns ahead of CLK moves
# it by no more than this.
REFERENCE_PS = 1.0
LABELS = ("Liberty", "settled bench")
_LINE = re.compile(r"^(\w+_ps) = (.*)$")


def figure_names() -> list[str]:
    names = []
    for point in POINTS:
        names.append(f"{point}_ps")
        names += [f"{point}_reference_{ahead}_ps" for ahead in AHEAD]
    return names


def read_figures(cell: str, corner: str, text: str) -> dict:
    """Every figure the bench printed (ps); a missing, repeated or garbled one fails."""
    wanted = figure_names()
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if name in found:
            raise CharzError(cell, corner, f"the settled bench printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise CharzError(cell, corner, f"the settled bench printed {line.strip()!r}, "
                                           "not a number of ps")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CharzError(cell, corner, f"the settled bench printed no {', '.join(missing)}")
    return found


def settled_figures(cell: str, bench, netlist, corner, run_dir) -> dict:
    """The settled bench's figures (ps) on `netlist` at `corner`, by name."""
    return read_figures(cell, corner.name, bench_output(cell, bench, netlist, corner, run_dir))


def liberty_figures(liberty_path, cell: str, corner: str) -> dict:
    """The Liberty's table entry (ps) at each bench point, by point."""
    try:
        group = parse(Path(liberty_path).read_text()).one("cell", cell)
    except (OSError, LibertyError) as e:
        raise CharzError(cell, corner, f"cannot read {liberty_path}: {e}") from None
    figures = {}
    for point, (pin, kind, (row, column)) in POINTS.items():
        where = f"{liberty_path}: pin {pin}, {kind} rise_constraint"
        try:
            timings = [timing for timing in group.one("pin", pin).find("timing")
                       if timing.attributes.get("timing_type") == kind
                       and timing.attributes.get("related_pin") == "CLK"]
            if len(timings) != 1:
                raise LibertyError(f"{len(timings)} {kind} timing groups related to CLK, "
                                   "not one")
            index_1, index_2, rows = table(timings[0].one("rise_constraint"))
            value = rows[row][column]
        except (LibertyError, KeyError, IndexError) as e:
            raise CharzError(cell, corner, f"{where}: {e}") from None

        # Refuse a table whose index does not hold the bench's slews
        for name, index, at in (("index_1", index_1, row), ("index_2", index_2, column)):
            if not math.isclose(index[at], SLEWS[at], rel_tol=1e-6):
                raise CharzError(cell, corner, f"{where}: {name}[{at}] is {index[at]} ns, "
                                               f"not the bench's {SLEWS[at]} ns")
        if not math.isfinite(value):
            raise CharzError(cell, corner, f"{where}: [{row}][{column}] is {value}")
        figures[point] = 1e3 * value
    return figures


def judge_settled(cell: str, corner: str, figure: str, bench_ps: float,
                  liberty_ps: float) -> Row:
    """The Liberty's entry against the settled bench, within 2 ps or 5 %."""
    bound = max(AGREE_PS, AGREE_SHARE * abs(bench_ps))
    return Row(cell, corner, figure, liberty_ps, bench_ps, "ps",
               f"within {bound:.3g} ps, the larger of {AGREE_PS:g} ps and {AGREE_SHARE:.0%}",
               abs(liberty_ps - bench_ps) <= bound, LABELS)


def judge_reference(cell: str, corner: str, point: str, near_ps: float, far_ps: float) -> Row:
    """The reference clk-to-Q with the edge 3 ns ahead against 5 ns ahead, within 1 ps."""
    return Row(cell, corner, f"{point} reference clk-to-Q, settled", near_ps, far_ps, "ps",
               f"within {REFERENCE_PS:g} ps", abs(near_ps - far_ps) <= REFERENCE_PS,
               ("3 ns ahead", "5 ns ahead"))


def check_settled(liberty_path, cell: str, netlist, bench, corner, work) -> list:
    """The Liberty's setup and RESET_B recovery against the settled bench, and the bench's
    reference clk-to-Q at 3 ns against 5 ns ahead of CLK."""
    liberty = liberty_figures(liberty_path, cell, corner.name)
    run_dir = Path(work) / corner.name / cell / "settled"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    figures = settled_figures(cell, bench, netlist, corner, run_dir)

    rows = []
    for point, (pin, kind, (row, column)) in POINTS.items():
        rows.append(judge_settled(
            cell, corner.name, f"{pin} {kind} at CLK {SLEWS[row]:g} ns, {pin} "
            f"{SLEWS[column]:g} ns", figures[f"{point}_ps"], liberty[point]))
    for point in POINTS:
        near, far = (figures[f"{point}_reference_{ahead}_ps"] for ahead in AHEAD)
        rows.append(judge_reference(cell, corner.name, point, near, far))
    return rows
