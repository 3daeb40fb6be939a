"""Asynchronous arcs in both CLK phases."""
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

from oxflo.charz.bench import read_netlist
from oxflo.charz.cells import GROUND, POWER
from oxflo.charz.checks import Row
from oxflo.charz.flopchecks import AGREE_PS, AGREE_SHARE
from oxflo.charz.liberty import LibertyError, parse, table
from oxflo.charz.tables import CharzError, check_index
from oxflo.sim.ngspice import SimError, run_control


@dataclass(frozen=True)
class Arc:
    pin: str
    timing_type: str
    edge: str

    @property
    def tables(self) -> dict:
        return {"delay": f"cell_{self.edge}", "transition": f"{self.edge}_transition"}


ARCS = {"RESET_B": Arc("RESET_B", "clear", "fall"), "SET_B": Arc("SET_B", "preset", "rise")}
TOPOLOGIES = {"dffr": ("RESET_B",), "dffsr": ("RESET_B", "SET_B")}
PHASES = ("low", "high")
FIGURES = ("delay", "transition")

# Stimulus times (ns). Every set-up edge has a 50 ps slew. RESET_B is released at RELEASE, CLK
# rises at CLOCK and, in the CLK-low phase, falls HIGH_TIME later. The asynchronous edge starts
# WAIT after the end of that fall in both phases.
FAST = 0.05
RELEASE = 0.2
CLOCK = 1.2
HIGH_TIME = 1.0
# Under the largest load Q takes several ns to close its last 10 mV to VDD, and a Q that starts
# short of VDD falls early. At ss a wait of 4 ns leaves RESET_B to Q 5 ps fast, and a wait of
# 12 ns moves no figure by more than 0.05 ps from this one.
WAIT = 8.0
# The run goes on this long after the edge, plus the time Q's load takes to swing
TAIL_NS = 4.0
TAIL_NS_PER_PF = 30.0
# Q must end within this share of VDD of its rail, before the edge and at the stop
RAIL_SHARE = 0.1


@dataclass
class ArcTables:
    """The Liberty's figures (ps) of one arc at the corners of its index."""
    arc: Arc
    slews: tuple
    loads: tuple
    liberty: dict


@dataclass(frozen=True)
class Point:
    arc: Arc
    slew: float
    load: float
    phase: str
    tag: str


def ramp(slew: float) -> float:
    """0 to 100 % time (ns) of a straight ramp of this 20-80 % slew."""
    return slew / 0.6


def judge_phases(cell, corner, arc: Arc, figure: str, slew, load, liberty_ps, low_ps,
                 high_ps) -> Row:
    """The Liberty figure against the slower of the two CLK phases, within 2 ps or 5 %."""
    slower = max(low_ps, high_ps)
    bound = max(AGREE_PS, AGREE_SHARE * abs(slower))
    text = (f"{arc.pin} to Q {arc.tables[figure]} at {slew:g} ns and {load:g} pF, slower of "
            f"CLK low {low_ps:.1f} ps and CLK high {high_ps:.1f} ps")
    return Row(cell, corner, text, liberty_ps, slower, "ps",
               f"within {bound:.3g} ps, the larger of {AGREE_PS:g} ps and {AGREE_SHARE:.0%}",
               abs(liberty_ps - slower) <= bound, ("Liberty", "slower phase"))


def read_arcs(liberty_path, cell: str, topology: str, corner: str) -> list[ArcTables]:
    """The clear and preset tables of Q at the first and last slew and load, in ps."""
    if topology not in TOPOLOGIES:
        raise CharzError(cell, corner, f"no topology {topology!r} (known: "
                                       f"{', '.join(TOPOLOGIES)})")
    try:
        group = parse(Path(liberty_path).read_text()).one("cell", cell).one("pin", "Q")
    except (OSError, UnicodeDecodeError, LibertyError) as e:
        raise CharzError(cell, corner, f"cannot read pin Q of {cell} from {liberty_path}: "
                                       f"{e}") from None
    found = []
    for pin in TOPOLOGIES[topology]:
        arc = ARCS[pin]
        timings = [t for t in group.find("timing")
                   if t.attributes.get("related_pin") == pin
                   and t.attributes.get("timing_type") == arc.timing_type]
        if len(timings) != 1:
            raise CharzError(cell, corner, f"{liberty_path}: pin Q has {len(timings)} timing "
                                           f"groups of related_pin {pin} and timing_type "
                                           f"{arc.timing_type}, not one")
        grids, indexes = {}, set()
        for figure, kind in arc.tables.items():
            try:
                slews, loads, rows = table(timings[0].one(kind))
            except (LibertyError, KeyError, IndexError) as e:
                raise CharzError(cell, corner, f"{liberty_path}: cannot read the {kind} table "
                                               f"of {pin} to Q: {e}") from None
            check_index(slews, f"{kind} slew", cell, corner)
            check_index(loads, f"{kind} load", cell, corner)
            indexes.add((tuple(slews), tuple(loads)))
            grids[figure] = rows
        if len(indexes) != 1:
            raise CharzError(cell, corner, f"{liberty_path}: the tables of {pin} to Q have "
                                           "different indexes")
        slews, loads = indexes.pop()
        liberty = {}
        for figure, rows in grids.items():
            for i, row in ((0, rows[0]), (1, rows[-1])):
                for j, value in ((0, row[0]), (1, row[-1])):
                    if not (math.isfinite(value) and value > 0):
                        raise CharzError(cell, corner, f"{liberty_path}: {arc.tables[figure]} "
                                                       f"of {pin} to Q holds {value}")
                    liberty[(figure, i, j)] = 1e3 * value
        found.append(ArcTables(arc, (slews[0], slews[-1]), (loads[0], loads[-1]), liberty))
    return found


def points_of(arcs: list[ArcTables]) -> list[Point]:
    return [Point(tables.arc, slew, load, phase, f"{tables.arc.pin.lower()}_{i}{j}_{phase}")
            for tables in arcs
            for i, slew in enumerate(tables.slews)
            for j, load in enumerate(tables.loads)
            for phase in PHASES]


def edge_times(slew: float, load: float, wait: float = WAIT) -> tuple[float, float, float]:
    """Start and end of the asynchronous edge and the stop of its run (ns)."""
    start = CLOCK + HIGH_TIME + ramp(FAST) / 2 + wait
    end = start + ramp(slew)
    return start, end, end + TAIL_NS + TAIL_NS_PER_PF * load


def waves(point: Point, pins, vdd: float, wait: float = WAIT) -> dict:
    """PWL points (ns, V) of each driven pin; every point gives a pin the same count."""
    fast = ramp(FAST)
    start, end, _ = edge_times(point.slew, point.load, wait)
    fall = CLOCK + HIGH_TIME

    # Clock in the level opposite to the one the arc drives
    data = vdd if point.arc.edge == "fall" else 0.0
    found = {
        "CLK": [(0, 0), (CLOCK - fast / 2, 0), (CLOCK + fast / 2, vdd), (fall - fast / 2, vdd),
                (fall + fast / 2, 0 if point.phase == "low" else vdd)],
        "D": [(0, data), (end, data)],
        "RESET_B": [(0, 0), (RELEASE - fast / 2, 0), (RELEASE + fast / 2, vdd), (start, vdd),
                    (end, 0 if point.arc.pin == "RESET_B" else vdd)],
    }
    if "SET_B" in pins:
        found["SET_B"] = [(0, vdd), (start, vdd), (end, 0 if point.arc.pin == "SET_B" else vdd)]
    return found


def _pwl(points) -> str:
    return " ".join(f"{t * 1e-9:.9g} {v:g}" for t, v in points)


# Time steps of at most 5 ps read every figure of oxf_dffsr_x1 at ss within 0.4 ps of steps of
# a 25th of the fastest ramp, in a third of the time. The steps stay a little under 5 ps,
# because steps of exactly the run's step can land a hair short of its stop, where ngspice 45
# ends with a time step too small.
STEP_NS = 0.005


def deck(cell: str, netlist, ports, corner, points: list[Point], wait: float = WAIT):
    """One deck for every point: its text and the tags it echoes."""
    vdd = corner.vdd
    pins = [p for p in ("CLK", "D", "RESET_B", "SET_B") if p in ports]
    first = waves(points[0], pins, vdd, wait)
    lines = [f"* {cell} asynchronous arcs in both CLK phases at {corner.name}",
             f'.include "{Path(netlist).resolve()}"', f".temp {corner.temp:g}"]
    lines += [f"v{p.lower()} {p.lower()} 0 {vdd:g}" for p in POWER]
    lines += [f"v{p.lower()} {p.lower()} 0 0" for p in GROUND]
    lines += [f"v{p.lower()} {p.lower()} 0 pwl({_pwl(first[p])})" for p in pins]
    lines.append("xdut " + " ".join(p.lower() for p in ports) + f" {cell}")
    lines += [f"cload q 0 {points[0].load:.7g}p", ".control"]

    tags = []
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for point in points:
        start, end, stop = edge_times(point.slew, point.load, wait)
        direction = point.arc.edge
        pin = point.arc.pin.lower()
        tag = point.tag
        lines.append(f"* {point.arc.pin} falls with {point.slew:g} ns slew, {point.load:g} pF, "
                     f"CLK {point.phase}")
        for name, pwl in waves(point, pins, vdd, wait).items():
            if len(pwl) != len(first[name]):
                raise ValueError(f"{name} has {len(pwl)} PWL points, declared with "
                                 f"{len(first[name])}")
            lines.append(f"alter @v{name.lower()}[pwl] = [ {_pwl(pwl)} ]")
        lines.append(f"alter cload = {point.load:.7g}p")

        # Run past the stop on a 10 ps grid, because a stop off it can end in a step too small
        lines.append(f"tran {STEP_NS:g}n {math.ceil(stop * 100 + 1) / 100:.2f}n 0 "
                     f"{0.99 * STEP_NS:g}n")
        lines += [
            f"meas tran {tag}_before find v(q) at={start:.6g}n",
            f"meas tran {tag}_after find v(q) at={stop:.6g}n",
            f"meas tran {tag}_delay trig v({pin}) val={half:g} td={start:.6g}n fall=1 "
            f"targ v(q) val={half:g} td={start:.6g}n {direction}=1",
        ]
        first_level, last_level = (low, high) if direction == "rise" else (high, low)
        lines.append(f"meas tran {tag}_transition trig v(q) val={first_level:g} "
                     f"td={start:.6g}n {direction}=1 targ v(q) val={last_level:g} "
                     f"td={start:.6g}n {direction}=1")
        point_tags = [f"{tag}_{name}" for name in ("before", "after") + FIGURES]
        lines += [f'echo "@ {t} $&{t}"' for t in point_tags]
        tags += point_tags
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tags


def read_results(results: dict, cell: str, corner, points: list[Point]) -> dict:
    """Delay and transition (ps) of each point by (tag, figure); fails on a missing or
    garbled result, a Q that misses its rail, or a figure that is not positive."""
    vdd = corner.vdd
    figures = {}
    for point in points:
        values = {}
        for name in ("before", "after") + FIGURES:
            tag = f"{point.tag}_{name}"
            value = results.get(tag)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                found = "missing" if value is None else repr(value)
                raise CharzError(cell, corner.name, f"the result {tag} is {found}")
            values[name] = value
        rises = point.arc.edge == "rise"
        before, after = (0.0, vdd) if rises else (vdd, 0.0)
        for name, rail in (("before", before), ("after", after)):
            if abs(values[name] - rail) > RAIL_SHARE * vdd:
                when = "before the edge" if name == "before" else "at the stop"
                raise CharzError(cell, corner.name, f"{point.tag}: Q is at {values[name]:.3g} V "
                                                    f"{when}, not within {RAIL_SHARE:.0%} of "
                                                    f"VDD of {rail:g} V")
        for name in FIGURES:
            if not values[name] > 0:
                raise CharzError(cell, corner.name, f"{point.tag}: the {name} is "
                                                    f"{values[name]:.4g} s, not positive")
            figures[(point.tag, name)] = 1e12 * values[name]
    return figures


def simulate(cell: str, netlist, corner, points: list[Point], run_dir,
             wait: float = WAIT) -> dict:
    """Run every point in one ngspice run; delay and transition (ps) by (tag, figure)."""
    ports = read_netlist(netlist, cell, corner.name).ports
    pins = {"CLK", "D", "Q", "RESET_B"} | set(POWER) | set(GROUND)
    pins |= {p.arc.pin for p in points}
    if not pins <= set(ports) or not set(ports) <= pins | {"SET_B"}:
        raise CharzError(cell, corner.name, f"the netlist's ports {ports} are not a flip-flop's "
                                            f"with {', '.join(sorted(pins))}")
    text, tags = deck(cell, netlist, ports, corner, points, wait)
    try:
        results = run_control(text, run_dir, corner.process, tags)
    except SimError as e:
        raise CharzError(cell, corner.name, str(e)) from None
    return read_results(results, cell, corner, points)


def check_async_arcs(liberty_path, cell: str, topology: str, netlist, corner, work) -> list:
    """RESET_B and SET_B to Q in the Liberty against the slower CLK phase of a new run."""
    arcs = read_arcs(liberty_path, cell, topology, corner.name)
    points = points_of(arcs)
    run_dir = Path(work) / corner.name / cell / "asyncarcs"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    figures = simulate(cell, netlist, corner, points, run_dir)

    # Judge each arc, point and figure
    rows = []
    for tables in arcs:
        prefix = tables.arc.pin.lower()
        for i, slew in enumerate(tables.slews):
            for j, load in enumerate(tables.loads):
                for figure in FIGURES:
                    low, high = (figures[(f"{prefix}_{i}{j}_{phase}", figure)]
                                 for phase in PHASES)
                    rows.append(judge_phases(cell, corner.name, tables.arc, figure, slew, load,
                                             tables.liberty[(figure, i, j)], low, high))
    return rows
