"""Own checks of the Liberty figures that signoff does not simulate exactly."""
import argparse
import os
from concurrent.futures import ProcessPoolExecutor
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from oxflo.charz.bench import read_netlist
from oxflo.charz.cells import GROUND, POWER, logic_of, sense
from oxflo.charz.liberty import LibertyError, parse, table
from oxflo.charz.sequential import FLOPS
from oxflo.charz.tables import MAX_TRANSITION, CharzError, corner_of, read_corners
from oxflo.sim.ngspice import SimError, run_control

# Both leakage figures come from one operating point, so they agree to ngspice's six printed
# digits; 1 % catches a factor of 2 and each cell's two states, which differ by 2 to 90 times.
LEAKAGE_TOLERANCE = 0.01
# The second deck's window differs from the characteriser's; 5 % catches a factor of 2 and
# the other edge, whose internal energy differs in sign or by 3 times.
ENERGY_TOLERANCE = 0.05
# Gate area times Cox leaves out overlap, fringe and wiring capacitance, which only add:
# the pin's capacitance lies between 1 and 1.8 times it.
CAP_LOW, CAP_HIGH = 1.0, 1.8
# The load index ends at max_capacitance, found from two other loads; the slower edge's
# transition at the smallest slew there is within 5 % of the 1.5 ns that defines it.
MAX_CAP_TOLERANCE = 0.05
# Energy point: the third slew and the fourth load of the Liberty's own index
ENERGY_POINT = (2, 3)
EPSILON_0 = 8.8541878128e-12
EPSROX = 3.9
MODELS_GLOBAL = "sky130A/libs.tech/combined/continuous/models_global.spice"
SETTLE_NS = 4.0


class CheckError(RuntimeError):
    def __reduce__(self):
        return CheckError, self.args


@dataclass
class Row:
    cell: str
    corner: str
    figure: str
    liberty: float
    other: float
    unit: str
    bound: str
    passed: bool
    labels: tuple = ("Liberty", "own")

    def text(self) -> str:
        verdict = "pass" if self.passed else "FAIL"
        first, second = self.labels
        return (f"{verdict}  {self.cell} {self.corner} {self.figure}: {first} {self.liberty:.5g} "
                f"{self.unit}, {second} {self.other:.5g} {self.unit} ({self.bound})")


def judge_ratio(cell, corner, figure, liberty, other, unit, tolerance) -> Row:
    """Liberty against the own figure, within a relative tolerance."""
    if other == 0:
        passed = liberty == 0
    else:
        passed = abs(liberty - other) <= tolerance * abs(other)
    return Row(cell, corner, figure, liberty, other, unit, f"within {tolerance:.0%}", passed)


def judge_capacitance(cell, corner, figure, liberty, estimate) -> Row:
    """A pin capacitance against its gate-area estimate: between CAP_LOW and CAP_HIGH times."""
    if not estimate > 0:
        raise CheckError(f"{cell} at {corner}: {figure} has a gate-area estimate of {estimate}")
    passed = CAP_LOW * estimate <= liberty <= CAP_HIGH * estimate
    return Row(cell, corner, figure, liberty, estimate, "pF",
               f"{CAP_LOW:g} to {CAP_HIGH:g} times the gate-area estimate", passed)


def kit_cox() -> float:
    """Gate capacitance per area of the kit's 1.8 V devices, in pF/um2, from its nominal tox."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(root) / MODELS_GLOBAL
    try:
        found = re.findall(r"sw_tox_lv_nom\s*=\s*([0-9.eE+-]+)", path.read_text())
    except OSError as e:
        raise CheckError(f"cannot read {path}: {e.strerror}") from None
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} values of sw_tox_lv_nom, not one")
    # F/m2 and pF/um2 are the same number
    return EPSROX * EPSILON_0 / float(found[0])


def gate_area(netlist, cell: str, pin: str, corner: str) -> float:
    """Sum of W x L (um2) of the devices whose gate is `pin` in the extracted netlist."""
    read_netlist(netlist, cell, corner)
    area = 0.0
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Xx" and len(fields) > 5 and fields[2] == pin:
            params = dict(f.split("=", 1) for f in fields[6:] if "=" in f)
            try:
                area += float(params["w"]) * float(params["l"])
            except (KeyError, ValueError):
                raise CharzError(cell, corner, f"device {fields[0]} has no w and l") from None
    if area == 0:
        raise CharzError(cell, corner, f"no device has its gate on {pin}")
    return area


def _cell(library, cell: str, corner: str):
    try:
        return library.one("cell", cell)
    except LibertyError as e:
        raise CharzError(cell, corner, f"the Liberty: {e}") from None


def second_deck(cell: str, netlist, ports, corner, pin: str, out: str, rising: bool,
                slew: float, load: float) -> tuple[str, float]:
    """One input edge that drives `out` up, from a settled state: deck and window (ns)."""
    vdd = corner.vdd
    before, after = (0.0, vdd) if rising else (vdd, 0.0)
    ramp = slew / 0.6
    end = 0.2 + ramp + SETTLE_NS
    lines = [f"* {cell} leakage and one output-rising edge at {corner.name}",
             f'.include "{Path(netlist).resolve()}"', f".temp {corner.temp:g}"]
    lines += [f"v{p.lower()} {p.lower()} 0 {vdd:g}" for p in POWER]
    lines += [f"v{p.lower()} {p.lower()} 0 0" for p in GROUND]
    lines.append(f"vin in 0 pwl(0 {before:g} 0.2n {before:g} {0.2 + ramp:.6g}n {after:g})")
    lines.append("xdut " + " ".join("in" if p == pin else p.lower() for p in ports) + f" {cell}")
    lines.append(f"cload {out.lower()} 0 {load:.7g}p")
    lines += [".control", "op", "let ivpwr = i(vvpwr)", "let ivpb = i(vvpb)",
              'echo "@ ivpwr $&ivpwr"', 'echo "@ ivpb $&ivpb"',
              f"tran 1p {end + 0.05:.6g}n",
              f"meas tran q integ i(vvpwr) from=0 to={end:.6g}n",
              f"meas tran qb integ i(vvpb) from=0 to={end:.6g}n",
              f"meas tran vend find v({out.lower()}) at={end:.6g}n",
              'echo "@ q $&q"', 'echo "@ qb $&qb"', 'echo "@ vend $&vend"', ".endc", ".end"]
    return "\n".join(lines) + "\n", end


def check_cell(liberty_path, cell_toml, netlist, corner, work) -> list[Row]:
    """Leakage, the internal energy of one arc and each input's capacitance of one cell."""
    name, logic = logic_of(cell_toml, corner.name)
    try:
        library = parse(Path(liberty_path).read_text())
    except (OSError, LibertyError) as e:
        raise CharzError(name, corner.name, f"cannot read {liberty_path}: {e}") from None
    group = _cell(library, name, corner.name)
    subckt = read_netlist(netlist, name, corner.name)
    vdd = corner.vdd
    rows = []
    pin = logic.inputs[0]
    out, function = next(iter(logic.outputs.items()))
    rising = sense(function, pin, logic.inputs) == "positive_unate"

    # Find the Liberty's figures
    try:
        leakages = {g.attributes["when"]: float(g.attributes["value"])
                    for g in group.find("leakage_power")}
        output = group.one("pin", out)
        power = next(g for g in output.find("internal_power")
                     if g.attributes.get("related_pin") == pin)
        slews, loads, energies = table(power.one("rise_power"))
        timing = next(g for g in output.find("timing") if g.attributes.get("related_pin") == pin)
        slowest = max(table(timing.one(kind))[2][0][-1]
                      for kind in ("rise_transition", "fall_transition"))
        max_cap = float(output.attributes["max_capacitance"])
        input_pin = group.one("pin", pin)
        caps = {edge: float(input_pin.attributes[f"{edge}_capacitance"])
                for edge in ("rise", "fall")}
    except (LibertyError, KeyError, StopIteration, ValueError) as e:
        raise CharzError(name, corner.name, f"the Liberty lacks a figure: {e!r}") from None
    state = pin if not rising else f"!{pin}"
    if state not in leakages:
        raise CharzError(name, corner.name, f"the Liberty has no leakage when {state}")

    # Run the second deck
    i, j = ENERGY_POINT
    deck, window = second_deck(name, netlist, subckt.ports, corner, pin, out, rising,
                               slews[i], loads[j])
    run_dir = Path(work) / corner.name / name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    try:
        results = run_control(deck, run_dir, corner.process,
                              ["ivpwr", "ivpb", "q", "qb", "vend"])
    except SimError as e:
        raise CharzError(name, corner.name, str(e)) from None
    if abs(results["vend"] - vdd) > 0.01 * vdd:
        raise CharzError(name, corner.name, f"{out} ends at {results['vend']:.4g} V, not at VDD")

    # Compare: supply current times VDD, and supply charge less the load's CV2, outside ngspice
    leakage = -vdd * (results["ivpwr"] + results["ivpb"]) * 1e9
    rows.append(judge_ratio(name, corner.name, f"leakage when {state}", leakages[state],
                            leakage, "nW", LEAKAGE_TOLERANCE))
    after = f"!{pin}" if not rising else pin
    supplied = -vdd * (results["q"] + results["qb"])
    internal = (supplied - loads[j] * 1e-12 * vdd * vdd
                - leakages.get(after, 0.0) * 1e-9 * window * 1e-9) * 1e12
    rows.append(judge_ratio(name, corner.name,
                            f"rise_power of {out} from {pin} at {slews[i]} ns, {loads[j]} pF",
                            energies[i][j], internal, "pJ", ENERGY_TOLERANCE))
    if loads[-1] != max_cap:
        raise CharzError(name, corner.name, f"the load index ends at {loads[-1]} pF, not at "
                                            f"max_capacitance {max_cap} pF")
    rows.append(judge_ratio(name, corner.name, f"slower transition of {out} at max_capacitance "
                                               f"{max_cap} pF and slew {slews[0]} ns",
                            slowest, MAX_TRANSITION, "ns", MAX_CAP_TOLERANCE))
    estimate = gate_area(netlist, name, pin, corner.name) * kit_cox()
    for edge in ("rise", "fall"):
        rows.append(judge_capacitance(name, corner.name, f"{edge}_capacitance of {pin}",
                                      caps[edge], estimate))
    return rows


# Flip-flop checks beside the default ones, by name
FLOP_CHECKS = ("phases", "settling", "settled")


def _check_job(args):
    kind, liberty, source, netlist, corner, work = args
    topology = tomllib.loads(Path(source).read_text()).get("topology")
    cell = Path(source).stem
    if kind != "default" and topology not in FLOPS:
        raise CheckError(f"{cell}: the {kind} check is for flip-flops, not {topology}")
    if kind == "phases":
        from oxflo.charz.asyncarcs import check_async_arcs
        return check_async_arcs(liberty, cell, topology, netlist, corner, work)
    if kind == "settling":
        from oxflo.charz.flopchecks import check_settling
        return check_settling(cell, topology, netlist, corner, work)
    if kind == "settled":
        from oxflo.charz.settled import check_settled
        bench = Path("benches") / f"settled_{cell.removeprefix('oxf_')}.sp"
        return check_settled(liberty, cell, netlist, bench, corner, work)
    if topology in FLOPS:
        from oxflo.charz.flopchecks import check_flop
        bench = Path("benches") / f"budget_{cell.removeprefix('oxf_')}.sp"
        return check_flop(liberty, cell, topology, netlist, bench, corner, work)
    return check_cell(liberty, source, netlist, corner, work)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m oxflo.charz.checks")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--lib", required=True, help="folder of oxflo_<corner>.lib")
    parser.add_argument("--work", required=True)
    parser.add_argument("--report", required=True)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--check", action="append", choices=FLOP_CHECKS,
                        help="a flip-flop check to run in place of the default ones")
    args = parser.parse_args(argv)
    rows = []
    try:
        corners = read_corners()
        jobs = [(kind, Path(args.lib) / f"oxflo_{name}.lib", Path("cells") / f"{cell}.toml",
                 Path("build/extracted") / f"{cell}.spice", corner_of(corners, cell, name),
                 Path(args.work) / kind if args.check else args.work)
                for kind in args.check or ["default"] for name in args.corner
                for cell in args.cells]
        with ProcessPoolExecutor(max_workers=max(1, min(args.workers, len(jobs)))) as pool:
            for found in pool.map(_check_job, jobs):
                rows += found
    except (CharzError, CheckError) as e:
        print(f"charz checks: {e}", file=sys.stderr)
        return 1
    text = "\n".join(row.text() for row in rows) + "\n"
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text, end="")
    failed = [row for row in rows if not row.passed]
    print(f"charz checks: {len(rows) - len(failed)} of {len(rows)} passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
