"""Extracted wiring capacitance."""
import datetime
from dataclasses import dataclass
from pathlib import Path

from oxflo.sim.ngspice import run_deck, spice_number

SUPPLY = 1.8
CORNER = "tt"
# Both figures come from the same capacitors and differ by under 0.001 % (ngspice prints six
# digits), so 0.1 % catches a factor of 2 and a dropped capacitor above 0.1 % of the total
# (the smallest on CLK of either flip-flop is 0.2 %).
TOLERANCE = 0.1
# ngspice reads node gnd as node 0 unless told otherwise.
GROUND = ("0", "gnd")
RAMP = "1n"
# Take small steps and stop at the end of the ramp, because the trapezoidal integral
# miscounts the jump of the current at each corner of the ramp by half a time step.
STEP = "1p"


class WirecapError(ValueError):
    pass


class NetlistError(WirecapError):
    """An extracted netlist that cannot be read; names the file and the cell."""

    def __init__(self, path, cell: str, message: str):
        self.path, self.cell = Path(path), cell
        super().__init__(f"{path}: cell {cell}: {message}")


class Mismatch(WirecapError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    farads: float


@dataclass
class Subckt:
    path: Path
    cell: str
    ports: list[str]
    capacitors: list[Capacitor]
    nodes: set[str]


@dataclass
class Wiring:
    net: str
    femtofarads: float
    capacitors: int
    neighbours: list[tuple[str, float]]


def _cards(path, cell, text: str) -> list[tuple[int, str]]:
    """(line number, card) with '+' continuations joined, comments and blanks dropped."""
    cards: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not cards:
                raise NetlistError(path, cell, f"line {number}: continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + s[1:].strip())
        else:
            cards.append((number, s))
    return cards


def _device_nodes(fields: list[str]) -> list[str]:
    """The nodes of an X or M card: X lists nodes, then the model, then parameters."""
    if fields[0][0] in "mM":
        return fields[1:5]
    positional = [f for f in fields[1:] if "=" not in f]
    return positional[:-1]


def _capacitor(path, cell, number: int, fields: list[str]) -> Capacitor:
    where = f"line {number}: {' '.join(fields)!r}"
    if len(fields) != 4:
        raise NetlistError(path, cell, f"{where}: a C line must be name, node, node, value")
    try:
        farads = spice_number(fields[3])
    except ValueError as e:
        raise NetlistError(path, cell, f"{where}: {e}") from None
    if farads <= 0:
        raise NetlistError(path, cell, f"{where}: the value must be above zero")
    # Refuse a capacitor with both ends on one node, because it stores no charge. The sum
    # would count it and the charge would not.
    if fields[1] == fields[2]:
        raise NetlistError(path, cell, f"{where}: both ends on {fields[1]}")
    return Capacitor(fields[0], fields[1], fields[2], farads)


def read_subckt(path, cell: str) -> Subckt:
    """The ports, C lines and nodes of `.subckt cell` in the extracted netlist at `path`."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise NetlistError(path, cell, f"cannot read the file: {e.strerror}") from None
    except UnicodeDecodeError as e:
        raise NetlistError(path, cell, f"cannot read the file: {e}") from None

    # Find the subckt
    cards = _cards(path, cell, text)
    start = next((i for i, (_, card) in enumerate(cards)
                  if card.split()[0].lower() == ".subckt" and card.split()[1:2] == [cell]), None)
    if start is None:
        raise NetlistError(path, cell, f"no .subckt {cell}")
    if sum(card.split()[0].lower() == ".subckt" and card.split()[1:2] == [cell]
           for _, card in cards) > 1:
        raise NetlistError(path, cell, f"more than one .subckt {cell}")
    header = cards[start][1].split()[2:]
    ports = [f for f in header if "=" not in f]

    # Read its cards up to .ends
    capacitors: list[Capacitor] = []
    nodes: set[str] = set()
    for number, card in cards[start + 1:]:
        fields = card.split()
        key = fields[0].lower()
        if key == ".ends":
            if fields[1:] and fields[1] != cell:
                raise NetlistError(path, cell, f"line {number}: {card!r} ends another subckt")
            break
        if key[0] == "c":
            capacitor = _capacitor(path, cell, number, fields)
            capacitors.append(capacitor)
            nodes.update((capacitor.a, capacitor.b))
        elif key[0] in "xm":
            nodes.update(_device_nodes(fields))
        else:
            raise NetlistError(path, cell, f"line {number}: {card!r}: only X, M and C lines "
                                           "are read in an extracted cell")
    else:
        raise NetlistError(path, cell, f"no .ends after .subckt {cell}")

    # ngspice reads names without regard to case, so refuse two names that differ only in case.
    for kind, names in (("capacitor", [c.name for c in capacitors]),
                        ("node", sorted(nodes | set(ports)))):
        seen: dict[str, str] = {}
        for name in names:
            if name.lower() in seen:
                raise NetlistError(path, cell, f"{kind} {name} and {kind} {seen[name.lower()]} "
                                               "are one name to ngspice")
            seen[name.lower()] = name
    return Subckt(path, cell, ports, capacitors, nodes)


def _check_net(subckt: Subckt, net: str) -> None:
    if net not in subckt.ports and net not in subckt.nodes:
        raise NetlistError(subckt.path, subckt.cell, f"{net} is neither a port nor a node")
    if net.lower() in GROUND:
        raise NetlistError(subckt.path, subckt.cell, f"{net} is ground, which cannot be driven")


def net_wiring(subckt: Subckt, net: str) -> Wiring:
    """The sum of the capacitors on `net` in fF, and each neighbour's share, largest first."""
    _check_net(subckt, net)
    shares: dict[str, float] = {}
    count = 0
    for c in subckt.capacitors:
        if net in (c.a, c.b):
            other = c.b if c.a == net else c.a
            shares[other] = shares.get(other, 0.0) + c.farads * 1e15
            count += 1
    neighbours = sorted(shares.items(), key=lambda item: (-item[1], item[0]))
    return Wiring(net, sum(shares.values()), count, neighbours)


def charge_deck(subckt: Subckt, net: str) -> str:
    """A deck of the subckt's C lines alone that ramps `net` to the supply with every other node
    held at 0 V, and measures the charge its source delivers."""
    _check_net(subckt, net)
    lines = [f"Wiring capacitance of {net} in {subckt.cell} by charge",
             f"* C lines of {subckt.cell} from {subckt.path}"]
    lines += [f"{c.name} {c.a} {c.b} {c.farads!r}" for c in subckt.capacitors]

    # Hold every other node
    lines.append("* every other node at 0 V through its own source")
    others = sorted(node for node in (subckt.nodes | set(subckt.ports)) - {net}
                    if node.lower() not in GROUND)
    lines += [f"Vhold{i} {node} 0 0" for i, node in enumerate(others, 1)]

    # Ramp the net and integrate its source's current
    lines += [f"Vnet {net} 0 PWL(0 0 {RAMP} {SUPPLY})",
              f".tran {STEP} {RAMP}",
              f".meas tran charge integ i(Vnet) from=0 to={RAMP}",
              ".end"]
    return "\n".join(lines) + "\n"


def wiring_by_charge(subckt: Subckt, net: str, run_dir) -> float:
    """The capacitance on `net` in fF as ngspice's charge over the supply; one run in `run_dir`."""
    measures = run_deck(charge_deck(subckt, net), run_dir, CORNER, measures=["charge"])
    # ngspice counts a source's current into its + node, so the charge it delivers is negative.
    return -measures["charge"] / SUPPLY * 1e15


def compare(from_lines: float, by_charge: float, tolerance: float = TOLERANCE) -> float:
    """The difference of the charge figure from the sum in %; Mismatch past `tolerance` %."""
    if from_lines <= 0:
        raise Mismatch(f"nothing to compare: the sum of the C lines is {from_lines:.3f} fF")
    difference = (by_charge - from_lines) / from_lines * 100
    if abs(difference) > tolerance:
        raise Mismatch(f"{from_lines:.3f} fF from the C lines and {by_charge:.3f} fF by charge "
                       f"differ by {difference:+.3f} %, over the {tolerance} % allowed")
    return difference


def new_run_dir(runs, cell: str, net: str) -> Path:
    """The first unused runs/cell_net_N."""
    n = 1
    while (Path(runs) / f"{cell}_{net}_{n}").exists():
        n += 1
    return Path(runs) / f"{cell}_{net}_{n}"


def report_text(net: str, rows, commit: str) -> str:
    """Rows of (subckt, wiring, fF by charge, difference %) as a Markdown report."""
    lines = [f"# {net} wiring capacitance (generated by `make clock-wiring`, which runs "
             f"`oxflo wirecap`; commit {commit}, {datetime.date.today()})", "",
             f"Each row gives the extracted wiring capacitance on {net}, first as the sum of "
             f"every C line that touches the net, then as ngspice measures it. The deck keeps only "
             f"the C lines, holds every other node at 0 V, ramps {net} from 0 to {SUPPLY} V and "
             f"integrates the current of its source, so the capacitance is the charge over "
             f"{SUPPLY} V. The command fails when the two differ by more than {TOLERANCE} %. "
             f"Only C lines are counted, so the gate and junction capacitance that the device "
             f"models give is not in these figures. You can regenerate the extracted netlists "
             f"and this file with `make clock-wiring`.",
             "",
             f"| cell | netlist | C lines on {net} | from the C lines, fF | by charge, fF | "
             f"by charge against the sum | largest neighbours, fF |",
             "|---|---|---|---|---|---|---|"]
    for subckt, wiring, by_charge, difference in rows:
        largest = ", ".join(f"{node} {ff:.3f}" for node, ff in wiring.neighbours[:3])
        lines.append(f"| {subckt.cell} | {subckt.path} | {wiring.capacitors} | "
                     f"{wiring.femtofarads:.3f} | {by_charge:.3f} | {difference:+.4f} % | "
                     f"{largest} |")
    return "\n".join(lines) + "\n"
