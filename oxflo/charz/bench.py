"""Characterisation decks."""
from dataclasses import dataclass
from pathlib import Path

from oxflo.charz.cells import GROUND, POWER, Logic, evaluate, sense
from oxflo.charz.tables import MAX_TRANSITION, SLEW_INDEX, CharzError, Corner
from oxflo.sim.ngspice import SimError, run_control
from oxflo.sim.wirecap import WirecapError, read_subckt

# A straight ramp through 20 % and 80 % in the slew spans 0 to 100 % in slew / 0.6.
RAMP_PER_SLEW = 1 / 0.6
START_NS = 0.2
# The run goes on this long past the last window, so that its measures lie inside it.
TAIL_NS = 0.05
# Each edge is given its ramp and then this long to settle (ns, plus ns per pF of load).
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 30.0
# The output must end each window within this share of VDD of its rail.
SETTLED = 0.01
# Loads of the max_capacitance run (pF), each edge's transition being close to linear in load.
PROBE_LOADS = (0.05, 0.2)
# Input charge is taken at the third slew (0.0531 ns) and the first load.
CAP_POINT = (2, 0)
# Measures of each edge: delay, transition, VPWR and VPB charge, input charge, end level
SUFFIXES = ("d", "t", "p", "b", "c", "e")


@dataclass(frozen=True)
class Edge:
    """Results of one input edge at one table point, in ns, pJ and pF."""
    delay: float
    transition: float
    energy: float
    input_cap: float


@dataclass
class ArcTables:
    pin: str
    output: str
    sense: str
    slews: tuple
    loads: tuple
    # (i, j) -> Edge for the output rising and for the output falling
    rise: dict
    fall: dict


@dataclass
class PinResult:
    arcs: list
    rise_capacitance: float
    fall_capacitance: float
    # Input state (pin -> 0/1) -> leakage in nW
    leakage: dict


def read_netlist(path, cell: str, corner: str):
    """The extracted subckt at `path`; CharzError when it cannot be read."""
    try:
        subckt = read_subckt(path, cell)
    except WirecapError as e:
        raise CharzError(cell, corner, f"the extracted netlist cannot be read: {e}") from None
    return subckt


def _driven_cell(title: str, netlist, cell: str, ports, corner: Corner, logic: Logic,
                 pin: str) -> list[str]:
    """Title, netlist, supplies, the cell with `pin` on the source vin and a load on each output."""
    lines = [f"* {title}", f'.include "{Path(netlist).resolve()}"', f".temp {corner.temp:g}"]
    for supply in POWER:
        lines.append(f"v{supply.lower()} {supply.lower()} 0 {corner.vdd:g}")
    for ground in GROUND:
        lines.append(f"v{ground.lower()} {ground.lower()} 0 0")
    lines.append("xdut " + " ".join("in" if p == pin else p.lower() for p in ports) + f" {cell}")
    lines.append(f"vin in 0 pulse(0 {corner.vdd:g} 1n 10p 10p 1n 4n)")
    for out in logic.outputs:
        lines.append(f"cload_{out.lower()} {out.lower()} 0 1f")
    return lines


def check_ports(subckt, cell: str, corner: Corner, logic: Logic) -> None:
    wanted = set(POWER) | set(GROUND) | set(logic.inputs) | set(logic.outputs)
    if set(subckt.ports) != wanted:
        raise CharzError(cell, corner.name, f"the extracted netlist's ports {subckt.ports} are "
                                            f"not the cell's {sorted(wanted)}")


def _window(slew: float, load: float) -> tuple[float, float]:
    """Ramp and half window (ns) of a point."""
    ramp = slew * RAMP_PER_SLEW
    return ramp, ramp + SETTLE_NS + SETTLE_NS_PER_PF * load


def _step(ramp: float) -> float:
    """Largest time step (ns): a 25th of the ramp, within 1 ps and 10 ps."""
    return min(0.01, max(0.001, ramp / 25))


def _edge_lines(tag: str, pin: str, out: str, vdd: float, in_dir: str, out_dir: str,
                start: float, end: float) -> list[str]:
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    first, second = (low, high) if out_dir == "rise" else (high, low)
    return [
        f"meas tran {tag}d trig v({pin}) val={half:g} {in_dir}=1 targ v({out}) val={half:g} "
        f"{out_dir}=1",
        f"meas tran {tag}t trig v({out}) val={first:g} {out_dir}=1 targ v({out}) "
        f"val={second:g} {out_dir}=1",
        f"meas tran {tag}p integ i(vvpwr) from={start:g}n to={end:g}n",
        f"meas tran {tag}b integ i(vvpb) from={start:g}n to={end:g}n",
        f"meas tran {tag}c integ i(vin) from={start:g}n to={end:g}n",
        f"meas tran {tag}e find v({out}) at={end:g}n",
    ]


def _echo(tags) -> list[str]:
    return [f'echo "@ {t} $&{t}"' for t in tags]


def arc_deck(cell: str, netlist, ports, corner: Corner, logic: Logic, pin: str,
             points) -> tuple[str, list[str]]:
    """The deck of one input pin: leakage in each input state, then each (slew, load) point."""
    if list(logic.inputs) != [pin]:
        raise CharzError(cell, corner.name, "cells of more than one input are not "
                                            "characterised yet")
    lines = _driven_cell(f"{cell} arcs from {pin} at {corner.name}", netlist, cell, ports,
                         corner, logic, pin)
    vdd = corner.vdd
    lines.append(".control")
    tags: list[str] = []

    # Leakage: each input state held, by an operating point
    for level in (0, 1):
        value = vdd * level
        lines.append(f"alter @vin[pulse] = [ {value:g} {value:g} 1 1n 1n 1 4 ]")
        lines.append("op")
        tag = f"leak{level}"
        lines.append(f"let {tag} = -{vdd:g} * (i(vvpwr) + i(vvpb))")
        tags.append(tag)
        lines += _echo([tag])

    # Points: the input rises, then falls, each edge in its own window
    for (i, j, slew, load) in points:
        ramp, half = _window(slew, load)
        pulse = (f"0 {vdd:g} {START_NS:g}n {ramp:.6g}n {ramp:.6g}n {half - ramp:.6g}n "
                 f"{2 * half + 10:.6g}n")
        lines.append(f"alter @vin[pulse] = [ {pulse} ]")
        for out in logic.outputs:
            lines.append(f"alter cload_{out.lower()} = {load:.7g}p")
        lines.append(f"tran {_step(ramp):.4g}n {START_NS + 2 * half + TAIL_NS:.6g}n")
        first_end, second_end = START_NS + half, START_NS + 2 * half
        for out, function in logic.outputs.items():
            unate = sense(function, pin, logic.inputs)
            if unate == "non_unate":
                raise CharzError(cell, corner.name, f"{pin} to {out} is not unate")
            on_rise = "rise" if unate == "positive_unate" else "fall"
            on_fall = "fall" if on_rise == "rise" else "rise"
            for tag, in_dir, out_dir, start, end in (
                    (f"p{i}{j}{out.lower()}r", "rise", on_rise, 0, first_end),
                    (f"p{i}{j}{out.lower()}f", "fall", on_fall, first_end, second_end)):
                lines += _edge_lines(tag, "in", out.lower(), vdd, in_dir, out_dir, start, end)
                point_tags = [tag + s for s in SUFFIXES]
                lines += _echo(point_tags)
                tags += point_tags
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tags


def maxcap_deck(cell: str, netlist, ports, corner: Corner, logic: Logic) -> tuple[str, list]:
    """The deck that times each output edge at the smallest slew and two large loads."""
    lines = _driven_cell(f"{cell} max_capacitance at {corner.name}", netlist, cell, ports,
                         corner, logic, logic.inputs[0])
    vdd = corner.vdd
    lines.append(".control")
    tags = []
    for k, load in enumerate(PROBE_LOADS):
        ramp, half = _window(SLEW_INDEX[0], load)
        lines.append(f"alter @vin[pulse] = [ 0 {vdd:g} {START_NS:g}n {ramp:.6g}n {ramp:.6g}n "
                     f"{half - ramp:.6g}n {2 * half + 10:.6g}n ]")
        for out in logic.outputs:
            lines.append(f"alter cload_{out.lower()} = {load:g}p")
        lines.append(f"tran {_step(ramp):.4g}n {START_NS + 2 * half + TAIL_NS:.6g}n")
        for out in logic.outputs:
            for direction, a, b in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)):
                tag = f"m{k}{out.lower()}{direction[0]}"
                lines.append(f"meas tran {tag} trig v({out.lower()}) val={a * vdd:g} "
                             f"{direction}=1 targ v({out.lower()}) val={b * vdd:g} {direction}=1")
                lines += _echo([tag])
                tags.append(tag)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tags


def max_capacitance(results: dict, outputs, cell: str, corner: str) -> float:
    """The load (pF) at which the slower output edge's transition reaches MAX_TRANSITION."""
    loads = []
    for out in outputs:
        for d in "rf":
            near = results[f"m0{out.lower()}{d}"] * 1e9
            far = results[f"m1{out.lower()}{d}"] * 1e9
            if not far > near > 0:
                raise CharzError(cell, corner, f"{out} {'rise' if d == 'r' else 'fall'} "
                                               f"transition {near:.4g} ns at {PROBE_LOADS[0]} pF"
                                               f" and {far:.4g} ns at {PROBE_LOADS[1]} pF does "
                                               "not grow with load")
            slope = (far - near) / (PROBE_LOADS[1] - PROBE_LOADS[0])
            loads.append(PROBE_LOADS[0] + (MAX_TRANSITION - near) / slope)
    return min(loads)


def _point_tags(logic: Logic, slews, loads) -> list[str]:
    tags = ["leak0", "leak1"]
    for i in range(len(slews)):
        for j in range(len(loads)):
            for out in logic.outputs:
                for edge in "rf":
                    tags += [f"p{i}{j}{out.lower()}{edge}{s}" for s in SUFFIXES]
    return tags


def run(deck: str, tags, run_dir, cell: str, corner: Corner) -> dict:
    try:
        return run_control(deck, run_dir, corner.process, tags)
    except SimError as e:
        raise CharzError(cell, corner.name, str(e)) from None


def read_points(results: dict, cell: str, corner: Corner, logic: Logic, pin: str,
                slews, loads, cap_point=CAP_POINT) -> PinResult:
    """Tables of one input pin from the results of its arc deck."""
    vdd = corner.vdd
    missing = [tag for tag in _point_tags(logic, slews, loads) if tag not in results]
    if missing:
        raise CharzError(cell, corner.name, f"{len(missing)} result(s) of the {pin} arcs are "
                                            f"missing: {', '.join(missing[:5])}")
    leak = {0: results["leak0"], 1: results["leak1"]}
    for level, watts in leak.items():
        if watts < 0:
            raise CharzError(cell, corner.name, f"leakage with {pin}={level} is negative "
                                                f"({watts:.4g} W)")
    if tuple(cap_point) not in [(i, j) for i in range(len(slews)) for j in range(len(loads))]:
        raise CharzError(cell, corner.name, f"the capacitance point {tuple(cap_point)} is not "
                                            f"in the {len(slews)} x {len(loads)} table")
    mean_leak = (leak[0] + leak[1]) / 2
    arcs = []
    caps = {}
    for out, function in logic.outputs.items():
        unate = sense(function, pin, logic.inputs)
        tables = ArcTables(pin, out, unate, tuple(slews), tuple(loads), {}, {})
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                _, half = _window(slew, load)
                for suffix, in_dir in (("r", "rise"), ("f", "fall")):
                    tag = f"p{i}{j}{out.lower()}{suffix}"
                    value = {s: results[tag + s] for s in SUFFIXES}
                    out_high = evaluate(function, {pin: 1 if in_dir == "rise" else 0})
                    rail = vdd if out_high else 0.0
                    if abs(value["e"] - rail) > SETTLED * vdd:
                        raise CharzError(cell, corner.name,
                                         f"{out} is at {value['e']:.4g} V, not settled at "
                                         f"{rail:g} V, at the end of the {pin} {in_dir} window "
                                         f"(slew {slew} ns, load {load} pF)")
                    window = START_NS + half if suffix == "r" else half
                    energy = -vdd * (value["p"] + value["b"]) - mean_leak * window * 1e-9
                    if out_high:
                        energy -= load * 1e-12 * vdd * vdd
                    charge = -value["c"] if in_dir == "rise" else value["c"]
                    edge = Edge(value["d"] * 1e9, value["t"] * 1e9, energy * 1e12,
                                charge / vdd * 1e12)
                    if edge.transition <= 0:
                        raise CharzError(cell, corner.name, f"{out} transition {edge.transition}"
                                                            f" ns at slew {slew}, load {load}")
                    (tables.rise if out_high else tables.fall)[(i, j)] = edge
                    if (i, j) == tuple(cap_point):
                        caps[in_dir] = edge.input_cap
        arcs.append(tables)
    return PinResult(arcs, caps["rise"], caps["fall"],
                     {((pin, level),): watts * 1e9 for level, watts in leak.items()})
