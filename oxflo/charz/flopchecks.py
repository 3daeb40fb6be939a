"""Own checks of the flip-flops' Liberty."""
import math
import re
import shutil
from pathlib import Path

from oxflo.charz import sequential
from oxflo.charz.bench import read_netlist
from oxflo.charz.cells import GROUND, POWER
from oxflo.charz.checks import Row, judge_ratio
from oxflo.charz.liberty import LibertyError, parse
from oxflo.charz.tables import CharzError
from oxflo.sim.ngspice import SimError, run_control

# The budget bench and the characteriser time clk-to-Q and bisect setup each in their own
# way; they agree within the larger of 2 ps and 5 %.
AGREE_PS = 2.0
AGREE_SHARE = 0.05
BUDGET_SLEW = 0.05
BUDGET_LOAD = 0.005
# Charge over a full swing counts the Miller charge of the ck1 inverter's switching, which
# the small-signal admittance at either rail leaves out; the two lie within 35 % of each
# other, which catches a factor of 2.
CAP_TOLERANCE = 0.35
AC_HERTZ = 1e6
# A level held twice as long as the probes hold it moves clk-to-Q by less than this (ps)
SETTLED_PS = 0.5
_FIGURE = re.compile(r"^(\w+_ps) = (\S+)$", re.M)


def judge_agreement(cell, corner, figure, bench_ps, table_ps) -> Row:
    """The budget bench's figure against the characteriser's, within 2 ps or 5 %."""
    bound = max(AGREE_PS, AGREE_SHARE * abs(bench_ps))
    return Row(cell, corner, figure, table_ps, bench_ps, "ps",
               f"within {bound:.3g} ps, the larger of {AGREE_PS:g} ps and "
               f"{AGREE_SHARE:.0%}", abs(table_ps - bench_ps) <= bound,
               ("characteriser", "budget bench"))


def bench_output(cell: str, bench, netlist, corner, run_dir) -> str:
    """What a bench prints when run on `netlist` at `corner`, its VDD, temperature and netlist
    placed after its title line."""
    if not Path(netlist).is_file():
        raise CharzError(cell, corner.name, f"no netlist {netlist}")
    try:
        lines = Path(bench).read_text().splitlines(keepends=True)
    except OSError as e:
        raise CharzError(cell, corner.name, f"cannot read the bench {bench}: {e}") from None
    if not lines:
        raise CharzError(cell, corner.name, f"the bench {bench} is empty")
    deck = (lines[0] + f".param vdd={corner.vdd:g}\n.temp {corner.temp:g}\n"
            + f'.include "{Path(netlist).resolve()}"\n' + "".join(lines[1:]))
    try:
        run_control(deck, run_dir, corner.process, [])
    except SimError as e:
        raise CharzError(cell, corner.name, str(e)) from None
    return (Path(run_dir) / "ngspice.out").read_text()


def budget_figures(cell: str, bench, netlist, corner, run_dir) -> dict:
    """clkq_ps and setup_ps of the budget bench run on the extracted netlist."""
    figures = dict(_FIGURE.findall(bench_output(cell, bench, netlist, corner, run_dir)))
    missing = [name for name in ("clkq_ps", "setup_ps") if name not in figures]
    if missing:
        raise CharzError(cell, corner.name, f"the budget bench printed no {', '.join(missing)}")
    return {name: float(figures[name]) for name in ("clkq_ps", "setup_ps")}


def table_figures(cell: str, topology: str, netlist, corner, run_dir) -> dict:
    """clk-to-Q and setup of the characteriser's groups at the budget's slew and load."""
    flop = sequential.FLOPS[topology]
    ports = read_netlist(netlist, cell, corner.name).ports
    found = {group: sequential.run_group(cell, netlist, ports, corner, flop, group, run_dir,
                                         loads=(BUDGET_LOAD,), slews=(BUDGET_SLEW,),
                                         index=(BUDGET_SLEW,), probe_load=BUDGET_LOAD)
             for group in ("CLK", "setup_hold")}
    view = sequential.FlopView(cell, 0.0, "", flop)
    view.slews, view.loads = (BUDGET_SLEW,), (BUDGET_LOAD,)
    sequential.read_delays(view, "CLK", found["CLK"], corner)
    sequential.read_constraints(view, "setup_hold", found["setup_hold"], corner, (BUDGET_SLEW,))
    worst = sequential.worst_at(view)
    return {"clkq_ps": 1e3 * worst["clkq"], "setup_ps": 1e3 * worst["setup"]}


def clock_admittance(cell: str, netlist, corner, run_dir) -> float:
    """CLK capacitance (pF) from its AC admittance, the mean of CLK held low and high."""
    ports = read_netlist(netlist, cell, corner.name).ports
    lines = [f"* {cell} CLK admittance at {corner.name}", f'.include "{Path(netlist).resolve()}"',
             f".temp {corner.temp:g}"]
    lines += [f"v{p.lower()} {p.lower()} 0 {corner.vdd:g}" for p in POWER]
    lines += [f"v{p.lower()} {p.lower()} 0 0" for p in GROUND]
    lines += [f"v{p.lower()} {p.lower()} 0 {corner.vdd:g}" for p in ports
              if p not in POWER + GROUND + ("CLK", "D", "Q")]
    lines += ["vd d 0 0", "vclk clk 0 dc 0 ac 1",
              "xdut " + " ".join(p.lower() for p in ports) + f" {cell}", ".control"]
    for level, name in ((0.0, "low"), (corner.vdd, "high")):
        lines += [f"alter vclk dc = {level:g}", f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}",
                  f"let {name} = -imag(i(vclk)) / (2 * 3.14159265358979 * {AC_HERTZ:g})",
                  f'echo "@ {name} $&{name}"']
    lines += [".endc", ".end"]
    try:
        results = run_control("\n".join(lines) + "\n", run_dir, corner.process, ["low", "high"])
    except SimError as e:
        raise CharzError(cell, corner.name, str(e)) from None
    return (results["low"] + results["high"]) / 2 * 1e12


def check_flop(liberty_path, cell: str, topology: str, netlist, bench, corner, work) -> list:
    """The budget bench against the tables, and CLK's charge against its admittance."""
    try:
        group = parse(Path(liberty_path).read_text()).one("cell", cell)
        clock_cap = float(group.one("pin", "CLK").attributes["capacitance"])
    except (OSError, LibertyError, KeyError, ValueError) as e:
        raise CharzError(cell, corner.name, f"cannot read the CLK capacitance from "
                                            f"{liberty_path}: {e}") from None
    run_dir = Path(work) / corner.name / cell
    if run_dir.exists():
        shutil.rmtree(run_dir)
    bench_figures = budget_figures(cell, bench, netlist, corner, run_dir / "budget")
    tables = table_figures(cell, topology, netlist, corner, run_dir)
    rows = [judge_agreement(cell, corner.name, f"{name.removesuffix('_ps')} at 50 ps and 5 fF, "
                            "characteriser against the budget bench",
                            bench_ps=bench_figures[name], table_ps=tables[name])
            for name in ("clkq_ps", "setup_ps")]
    admittance = clock_admittance(cell, netlist, corner, run_dir / "admittance")
    if not (math.isfinite(admittance) and admittance > 0):
        raise CharzError(cell, corner.name, f"the CLK admittance gives {admittance} pF")
    rows.append(judge_ratio(cell, corner.name, "CLK capacitance by charge against the AC "
                            "admittance, mean of CLK low and high", clock_cap, admittance, "pF",
                            CAP_TOLERANCE))
    return rows


def settling_waves(flop, hold: float, lead: float) -> list:
    """(name, waves, stop, timed) of each set-up that the probes hold: D's edge `lead` ahead of
    CLK, the clear and the preset released `lead` ahead of CLK with D held through the reset,
    a release `hold` ahead of CLK, and CLK falling `hold` ahead of the edge that takes a 0."""
    Wave = sequential.Wave
    release = sequential.RELEASE
    found = []

    def held(data):
        waves = {"CLK": Wave(0), "D": Wave(data), flop.clear: Wave(0).to(release, 1)}
        if flop.preset:
            waves[flop.preset] = Wave(1)
        return waves

    waves = held(0)
    waves["D"].to(release + hold, 1, 0.01)
    waves["CLK"].to(release + hold + lead, 1, 0.01)
    found.append(("D's edge", waves, release + hold + lead, ("CLK", 1, "rise")))
    for pin in filter(None, (flop.clear, flop.preset)):
        clears = pin == flop.clear
        waves = {"CLK": Wave(0).to(release + lead, 1, 0.01), "D": Wave(int(clears)),
                 pin: Wave(0).to(release, 1, 0.01)}
        for other in filter(None, (flop.clear, flop.preset)):
            if other != pin:
                waves[other] = Wave(1)
        found.append((f"{pin}'s release", waves, release + lead,
                      ("CLK", 1, "rise" if clears else "fall")))
    waves = held(1)
    waves["CLK"].to(release + hold, 1, 0.01)
    found.append(("the release before CLK", waves, release + hold, ("CLK", 1, "rise")))
    waves = held(1)
    ready = release + hold
    waves["D"].to(ready + 0.7, 0)
    waves["CLK"].to(ready, 1).to(ready + sequential.HIGH_TIME, 0)
    waves["CLK"].to(ready + sequential.HIGH_TIME + hold, 1, 0.01)
    found.append(("CLK's fall before CLK", waves, ready + sequential.HIGH_TIME + hold,
                  ("CLK", 2, "fall")))
    return found


def settling_delays(cell: str, topology: str, netlist, corner, run_dir, scale: float) -> dict:
    """clk-to-Q (ps) of each set-up, held `scale` times as long as the probes hold it."""
    flop = sequential.FLOPS[topology]
    ports = read_netlist(netlist, cell, corner.name).ports
    lines = sequential.deck_header(cell, netlist, ports, corner, flop,
                                   f"{cell} settling at {corner.name}")
    lines.append(".control")
    half = corner.vdd / 2
    tags = {}
    cases = settling_waves(flop, scale * sequential.SETTLED, scale * sequential.LEAD)
    for k, (name, waves, edge, (pin, count, direction)) in enumerate(cases):
        lines += sequential._alter_all(waves, flop, corner.vdd)
        lines += [sequential.tran_line(0.002, edge + 1.5),
                  f"meas tran s{k} trig v({pin.lower()}) val={half:g} rise={count} "
                  f"targ v(q) val={half:g} {direction}=1",
                  f'echo "@ s{k} $&s{k}"']
        tags[f"s{k}"] = name
    lines += [".endc", ".end"]
    try:
        results = run_control("\n".join(lines) + "\n", run_dir, corner.process, list(tags))
    except SimError as e:
        raise CharzError(cell, corner.name, str(e)) from None
    return {name: 1e12 * results[tag] for tag, name in tags.items()}


def judge_settling(cell, corner, name, as_held, held_longer) -> Row:
    return Row(cell, corner, f"clk-to-Q after {name}, as the probes hold it and twice as long",
               as_held, held_longer, "ps", f"within {SETTLED_PS:g} ps",
               abs(as_held - held_longer) < SETTLED_PS, ("as held", "twice as long"))


def check_settling(cell: str, topology: str, netlist, corner, work) -> list:
    """Each set-up of the probes against the same held twice as long."""
    run_dir = Path(work) / corner.name / cell
    found = {}
    for scale, folder in ((1.0, "settling"), (2.0, "settling_twice")):
        if (run_dir / folder).exists():
            shutil.rmtree(run_dir / folder)
        found[scale] = settling_delays(cell, topology, netlist, corner, run_dir / folder, scale)
    return [judge_settling(cell, corner.name, name, found[1.0][name], found[2.0][name])
            for name in found[1.0]]
