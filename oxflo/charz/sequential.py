"""Flip-flop characterisation."""
import math
from dataclasses import dataclass, field
from pathlib import Path

from oxflo.charz.bench import PROBE_LOADS, SETTLE_NS, SETTLE_NS_PER_PF, Edge
from oxflo.charz.cells import GROUND, POWER
from oxflo.charz.tables import SLEW_INDEX, CharzError, Corner
from oxflo.sim.ngspice import SimError, run_control

# The kit's index of both slews of a constraint table (ns)
CONSTRAINT_INDEX = (0.01, 0.5, 1.5)
# Slew of every edge that only sets up a probe's state (ns)
FAST = 0.05
# Constraints are bisected to this resolution (ns), and a probe decides capture by Q's level
# this long after the last edge of the probe can have reached it.
RESOLUTION = 0.001
SETTLE = 1.0
# A probe passes when clk-to-Q is at most this share of the reference, as the kit's
# violation_delay_degrade_pct of 10, with this load on Q (pF).
PUSHOUT = 1.1
PROBE_LOAD = 0.001


@dataclass(frozen=True)
class Flop:
    """Pins and state table of a rising-edge flip-flop with active-low clear and preset."""
    clear: str = "RESET_B"
    preset: str | None = None
    # Q with both clear and preset asserted: low where the clear wins
    clear_wins: bool = True

    @property
    def inputs(self) -> tuple[str, ...]:
        return ("CLK", "D", self.clear) + ((self.preset,) if self.preset else ())


FLOPS = {"dffr": Flop(), "dffsr": Flop(preset="SET_B")}


def tran_line(step: float, stop: float) -> str:
    """A transient past `stop` (ns) to the next 10 ps, with time steps of at most 0.99 `step`.
    Steps of exactly 1 ps could land a hair short of a stop on that grid or of a breakpoint,
    where ngspice 45 ends with a time step too small (seen at 8.91 ns and 3.523 ns)."""
    return (f"tran {step:.4g}n {math.ceil((stop + 0.05) * 100) / 100:.2f}n 0 "
            f"{0.99 * step:.4g}n")


def ramp(slew: float) -> float:
    """0 to 100 % time (ns) of a straight ramp with this 20-80 % slew."""
    return slew / 0.6


def step_ns(*slews, least: float = 0.001) -> float:
    """Largest time step (ns): a 25th of the fastest ramp, within `least` and 10 ps."""
    return min(0.01, max(least, min(ramp(s) for s in slews) / 25))


# A constraint probe takes time steps of up to 10 ps, which its decision (Q's level and a 10 %
# push-out) does not feel: the recovery and removal tables of oxf_dffr_x1 at tt came out equal
# at 2 ps and at 10 ps.
PROBE_STEP = 0.01


# Stimulus: each source is a start level and edges (time, level, slew). A time is a control
# expression in ns, which may hold $offset (in ns).
@dataclass
class Wave:
    start: int
    edges: list = field(default_factory=list)

    def to(self, when, level: int, slew: float = FAST) -> "Wave":
        self.edges.append((str(when), level, slew))
        return self


# Every PWL has this many edges, the unused ones flat and late, so that each alter gives the
# source the number of points it was declared with.
EDGES = 4
LATE_NS = 900


def _alter(source: str, wave: Wave, vdd: float) -> list[str]:
    """let lines for each corner of the waveform and the alter of its PWL, in seconds."""
    if len(wave.edges) > EDGES:
        raise ValueError(f"{source} has {len(wave.edges)} edges, over {EDGES}")
    lines, points = [], ["0", f"{wave.start * vdd:g}"]
    level = wave.start
    for k, (when, new, slew) in enumerate(wave.edges):
        half = ramp(slew) / 2
        lines.append(f"let {source}{k}a = (({when}) - {half:.6g}) * 1e-9")
        lines.append(f"let {source}{k}b = (({when}) + {half:.6g}) * 1e-9")
        points += [f"$&{source}{k}a", f"{level * vdd:g}", f"$&{source}{k}b", f"{new * vdd:g}"]
        level = new
    for k in range(len(wave.edges), EDGES):
        points += [f"{LATE_NS + 2 * k}n", f"{level * vdd:g}", f"{LATE_NS + 2 * k + 1}n",
                   f"{level * vdd:g}"]
    lines.append(f"alter @v{source}[pwl] = [ {' '.join(points)} ]")
    return lines


def _initial_pwl() -> str:
    points = ["0 0"] + [f"{LATE_NS + 2 * k}n 0 {LATE_NS + 2 * k + 1}n 0" for k in range(EDGES)]
    return "pwl(" + " ".join(points) + ")"


@dataclass
class Probe:
    """One transient: the waves, its length and step (ns), Q's expected end level, and the
    measure of clk-to-Q (trigger pin and its edge count, Q's direction) when it is timed."""
    waves: dict
    stop: float
    step: float
    expect: int
    timed: tuple | None = None


def deck_header(cell: str, netlist, ports, corner: Corner, flop: Flop, title: str) -> list[str]:
    vdd = corner.vdd
    lines = [f"* {title}", f'.include "{Path(netlist).resolve()}"', f".temp {corner.temp:g}"]
    lines += [f"v{p.lower()} {p.lower()} 0 {vdd:g}" for p in POWER]
    lines += [f"v{p.lower()} {p.lower()} 0 0" for p in GROUND]
    for pin in flop.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {_initial_pwl()}")
    lines.append("xdut " + " ".join(p.lower() for p in ports) + f" {cell}")
    lines.append("cload q 0 1f")
    return lines


def _probe_lines(probe: Probe, flop: Flop, vdd: float, sets_reference: str | None) -> list[str]:
    """Run a probe and set the variable passed. A timed probe sets $reference when the
    condition `sets_reference` holds, and is timed against $reference otherwise or when there
    is no condition."""
    lines = []
    for pin in flop.inputs:
        lines += _alter(pin.lower(), probe.waves[pin], vdd)
    lines.append(tran_line(probe.step, probe.stop))
    lines.append(f"meas tran probe_level find v(q) at={probe.stop:.6g}n")
    lines.append("set passed = 0")
    compare = ">" if probe.expect else "<"
    lines.append(f"if probe_level {compare} {vdd / 2:g}")
    if probe.timed:
        pin, count, direction = probe.timed
        timed = [f"if probe_clkq <= {PUSHOUT} * $reference", "  set passed = 1", "end"]
        if sets_reference:
            timed = [f"if {sets_reference}", '  set reference = "$&probe_clkq"',
                     "  set passed = 1", "else"] + ["  " + line for line in timed] + ["end"]
        lines.append(f"  meas tran probe_clkq trig v({pin.lower()}) val={vdd / 2:g} "
                     f"rise={count} targ v(q) val={vdd / 2:g} {direction}=1")
        lines += ["  " + line for line in timed]
    else:
        lines.append("  set passed = 1")
    lines.append("end")
    return lines


def bisect_lines(tag: str, build, low: float, high: float, flop: Flop, vdd: float,
                 what: str, floor: bool = False, reference: Probe | None = None) -> list[str]:
    """Control lines that find, to RESOLUTION, the least offset (ns) at which `build(offset)`
    passes, and echo it as `@ tag value`. A separate `reference` probe runs first and gives the
    reference clk-to-Q; without one, the far end (high) gives it. The far end must pass and the
    near end (low) must then fail, unless `floor` lets it stand as the result (a pulse cannot be
    narrower than its ramp)."""
    first = 1 if reference else 0
    probe = _probe_lines(build("$offset"), flop, vdd, None if reference else "$step = 0")
    probe.insert(0, f'echo "probe {tag} $offset"')
    lines = [f"* {what}",
             f"set low = {low:.6g}", f"set high = {high:.6g}", "set step = 0", "set done = 0",
             "while $done = 0"]
    if reference:
        lines += ["  if $step = 0",
                  f'    echo "probe {tag} reference"']
        lines += ["    " + line for line in _probe_lines(reference, flop, vdd, "$step = 0")]
        lines += ["    if $passed = 0",
                  f'      echo "error: {what}: fails at the reference lead, {LEAD:g} ns"',
                  "      set done = 2",
                  "    end",
                  "  else"]
    body = [f"if $step = {first}",
            "  set offset = $high",
            "else",
            f"  if $step = {first + 1}",
            "    set offset = $low",
            "  else",
            "    let middle = ($high + $low) / 2",
            '    set offset = "$&middle"',
            "  end",
            "end"]
    body += probe
    end_low = ["      set high = $low", "      set done = 1"] if floor else [
        f'      echo "error: {what}: passes at the near end too, {low:.6g} ns"',
        "      set done = 2"]
    body += [f"if $step = {first}",
             "  if $passed = 0",
             f'    echo "error: {what}: fails at the far end, {high:.6g} ns"',
             "    set done = 2",
             "  end",
             "else",
             f"  if $step = {first + 1}",
             "    if $passed = 1"] + end_low + [
             "    end",
             "  else",
             "    if $passed = 1",
             "      set high = $offset",
             "    else",
             "      set low = $offset",
             "    end",
             "  end",
             "end"]
    indent = "    " if reference else "  "
    lines += [indent + line for line in body]
    if reference:
        lines.append("  end")
    lines += ["  if $done = 0",
              "    let width = $high - $low",
              f"    if width <= {RESOLUTION}",
              f"      if $step > {first}",
              "        set done = 1",
              "      end",
              "    end",
              "  end",
              "  let next = $step + 1",
              '  set step = "$&next"',
              "end",
              "if $done = 1",
              f'  echo "@ {tag} $high"',
              "end"]
    return lines


# Probe builders. Each starts from the operating point of its set-up levels, with RESET_B low
# (or the pin under test held) and D at the level it keeps through the reset, so that no node
# of the master floats to a level of the past. RESET_B is released at RELEASE, and every level
# or set-up edge is held SETTLED ns before the next edge of the probe: a release 1 ns ahead of
# CLK moved clk-to-Q of oxf_dffsr_x1 at ss by 2.2 ps, 1.5 ns ahead by under 0.1 ps. Where Q
# must start high, a CLK edge at READY clocks in a 1 and CLK falls HIGH_TIME later.
RELEASE = 0.2
SETTLED = 1.5
HIGH_TIME = 1.0
READY = RELEASE + SETTLED
AGAIN = READY + HIGH_TIME + SETTLED
# The reference clk-to-Q of setup and recovery has D, or the released pin, this far ahead of
# CLK: at 0.82 ns ahead clk-to-Q of oxf_dffsr_x1 at ss was 9.4 ps longer, at 1.5 ns 0.1 ps.
LEAD = 2.0


def _idle(flop: Flop, data: int = 0) -> dict:
    waves = {"CLK": Wave(0), "D": Wave(data), flop.clear: Wave(0).to(RELEASE, 1)}
    if flop.preset:
        waves[flop.preset] = Wave(1)
    return waves


def _start_high(flop: Flop, data_back: bool = False, clock_stays: bool = False) -> dict:
    """Q clocked high at READY; D returns low 0.7 ns after the edge if asked, and CLK falls
    HIGH_TIME after it unless it stays high."""
    waves = _idle(flop, data=1)
    if data_back:
        waves["D"].to(READY + 0.7, 0)
    waves["CLK"].to(READY, 1)
    if not clock_stays:
        waves["CLK"].to(READY + HIGH_TIME, 0)
    return waves


def setup_probe(flop: Flop, clock: float, data: float, rising: bool, bracket):
    """D's edge `offset` ns ahead of CLK's (50 % to 50 %); Q must take the new value. Returns
    the builder and the reference probe, D LEAD ns ahead."""
    low, high = bracket
    start = READY if rising else AGAIN

    def build(offset, lead=high):
        waves = _idle(flop) if rising else _start_high(flop)
        edge = start + max(ramp(clock) / 2, lead + ramp(data) / 2)
        waves["D"].to(f"{edge} - {offset}", int(rising), data)
        waves["CLK"].to(edge, 1, clock)
        stop = edge + ramp(clock) / 2 + SETTLE
        return Probe(waves, stop, step_ns(clock, data, least=PROBE_STEP), int(rising),
                     ("CLK", 1 if rising else 2, "rise" if rising else "fall"))
    return build, build(LEAD, LEAD)


def hold_probe(flop: Flop, clock: float, data: float, rising: bool, bracket):
    """D's edge `offset` ns after CLK's; Q must keep the value D had before it. The far end
    gives the reference."""
    low, high = bracket

    def build(offset):
        if rising:
            waves = _start_high(flop, data_back=True)
            start, count, direction = AGAIN, 2, "fall"
        else:
            waves = _idle(flop, data=1)
            start, count, direction = READY, 1, "rise"
        edge = start + max(ramp(clock) / 2, ramp(data) / 2 - low)
        waves["D"].to(f"{edge} + {offset}", int(rising), data)
        waves["CLK"].to(edge, 1, clock)
        stop = edge + max(ramp(clock) / 2, high + ramp(data) / 2) + SETTLE
        return Probe(waves, stop, step_ns(clock, data, least=PROBE_STEP), 1 - int(rising),
                     ("CLK", count, direction))
    return build, None


def _released(flop: Flop, pin: str, when: str, release: float) -> dict:
    """`pin` (clear or preset) held from t = 0 and released at `when`, with D from t = 0 at
    the level that a CLK edge after the release clocks in against it."""
    clears = pin == flop.clear
    waves = {"CLK": Wave(0), "D": Wave(int(clears)), pin: Wave(0).to(when, 1, release)}
    if flop.preset and clears:
        waves[flop.preset] = Wave(1)
    elif not clears:
        waves[flop.clear] = Wave(1)
    return waves


def recovery_probe(flop: Flop, pin: str, clock: float, release: float, bracket):
    """`pin` (clear or preset) released `offset` ns ahead of CLK; the edge must clock D in.
    Returns the builder and the reference probe, the pin released LEAD ns ahead."""
    low, high = bracket
    clears = pin == flop.clear

    def build(offset, lead=high):
        edge = RELEASE + max(ramp(clock) / 2, lead + ramp(release) / 2)
        waves = _released(flop, pin, f"{edge} - {offset}", release)
        waves["CLK"].to(edge, 1, clock)
        stop = edge + ramp(clock) / 2 + SETTLE
        return Probe(waves, stop, step_ns(clock, release, least=PROBE_STEP), int(clears),
                     ("CLK", 1, "rise" if clears else "fall"))
    return build, build(LEAD, LEAD)


def removal_probe(flop: Flop, pin: str, clock: float, release: float, bracket):
    """`pin` released `offset` ns after CLK; the edge must leave Q as the pin set it."""
    low, high = bracket

    def build(offset):
        clears = pin == flop.clear
        edge = RELEASE + max(ramp(clock) / 2, ramp(release) / 2 - low)
        waves = _released(flop, pin, f"{edge} + {offset}", release)
        waves["CLK"].to(edge, 1, clock)
        stop = edge + max(ramp(clock) / 2, high + ramp(release) / 2) + SETTLE
        return Probe(waves, stop, step_ns(clock, release, least=PROBE_STEP), 1 - int(clears))
    return build, None


def pulse_probe(flop: Flop, pin: str, high_pulse: bool, slew: float, side: int):
    """A pulse of `offset` ns (50 % to 50 %) on `pin` that must change Q. `side` picks the side
    state: for CLK the value clocked in, for clear or preset the level CLK holds."""
    def build(offset):
        if pin == "CLK" and high_pulse:
            waves = _start_high(flop, data_back=True) if side == 0 else _idle(flop, data=1)
            edge = (AGAIN if side == 0 else READY) + ramp(slew) / 2
            waves["CLK"].to(edge, 1, slew).to(f"{edge} + {offset}", 0, slew)
        elif pin == "CLK":
            if side == 0:
                waves = _start_high(flop, data_back=True, clock_stays=True)
                start = AGAIN
            else:
                # CLK high from the start, so that Q stays cleared with D high
                waves = _idle(flop, data=1)
                waves["CLK"] = Wave(1)
                start = READY
            edge = start + ramp(slew) / 2
            waves["CLK"].to(edge, 0, slew).to(f"{edge} + {offset}", 1, slew)
        elif pin == flop.clear:
            waves = _start_high(flop, clock_stays=bool(side))
            edge = AGAIN + ramp(slew) / 2
            waves[pin].to(edge, 0, slew).to(f"{edge} + {offset}", 1, slew)
        else:
            waves = _idle(flop)
            start = READY
            if side:
                waves["CLK"].to(READY, 1)
                start = READY + SETTLED
            edge = start + ramp(slew) / 2
            waves[pin].to(edge, 0, slew).to(f"{edge} + {offset}", 1, slew)
        expect = {("CLK", True): side, ("CLK", False): side}.get(
            (pin, high_pulse), 0 if pin == flop.clear else 1)
        stop = edge + 3 * ramp(slew) + 1.5 + SETTLE
        return Probe(waves, stop, step_ns(slew, least=PROBE_STEP), expect)
    return build, None


def constraint_bracket(clock: float, data: float) -> tuple[float, float]:
    """Offsets (ns) from certain failure to certain capture for two edges of these slews."""
    span = ramp(clock) / 2 + ramp(data) / 2
    return -(span + 0.3), span + 0.8


def _alter_all(waves: dict, flop: Flop, vdd: float) -> list[str]:
    lines = []
    for pin in flop.inputs:
        lines += _alter(pin.lower(), waves[pin], vdd)
    return lines


def _echo(tags) -> list[str]:
    return [f'echo "@ {t} $&{t}"' for t in tags]


def _settle(load: float) -> float:
    return SETTLE_NS + SETTLE_NS_PER_PF * load


# Q closes its last mV to a rail slowly under a large load, and an edge that starts from short
# of the rail is early: RESET_B to Q of oxf_dffr_x1 at ss and 55 fF read 770 ps 2.65 ns after
# CLK fell and 808 ps 8 ns after. A measured edge that moves Q back waits this long after the
# edge that moved Q.
RAIL_NS_PER_PF = 120.0


def _rail(load: float) -> float:
    return SETTLED + RAIL_NS_PER_PF * load


def _window_lines(tag: str, start: float, end: float) -> list[str]:
    """Supply charge over a window (ns)."""
    return [f"meas tran {tag}p integ i(vvpwr) from={start:.6g}n to={end:.6g}n",
            f"meas tran {tag}b integ i(vvpb) from={start:.6g}n to={end:.6g}n"]


def _edge_lines(tag: str, trigger: str, trigger_dir: str, count: int, direction: str,
                vdd: float) -> list[str]:
    low, high = (0.2 * vdd, 0.8 * vdd) if direction == "rise" else (0.8 * vdd, 0.2 * vdd)
    return [f"meas tran {tag}d trig v({trigger}) val={vdd / 2:g} {trigger_dir}={count} "
            f"targ v(q) val={vdd / 2:g} {direction}=1",
            f"meas tran {tag}t trig v(q) val={low:g} {direction}=1 targ v(q) val={high:g} "
            f"{direction}=1"]


# An asynchronous arc is run with CLK held low and again with CLK held high, in a group of
# its own named with this suffix, and its tables take the slower of the two.
CLOCK_HIGH = "_clk_high"


def delay_points(flop: Flop, group: str, slew: float, load: float):
    """Waves, stop and the measured edges of one point of a delay table from `group`:
    (tag suffix, trigger pin, trigger direction, count, Q direction, window start, end)."""
    settle = _settle(load)
    pin = group.removesuffix(CLOCK_HIGH)
    clock_high = group.endswith(CLOCK_HIGH)
    if group == "CLK":
        waves = _idle(flop, data=1)
        first = READY + ramp(slew) / 2
        data_back = first + ramp(slew) / 2 + settle + 0.1
        clock_back = data_back + 0.2 + ramp(slew) / 2
        second = max(clock_back + ramp(slew) + SETTLED, first + _rail(load))
        waves["D"].to(data_back, 0)
        waves["CLK"].to(first, 1, slew).to(clock_back, 0, slew).to(second, 1, slew)
        stop = second + ramp(slew) / 2 + settle
        return waves, stop, [("r", "clk", "rise", 1, "rise", first - ramp(slew) / 2 - 0.02,
                              first + ramp(slew) / 2 + settle),
                             ("f", "clk", "rise", 2, "fall", second - ramp(slew) / 2 - 0.02,
                              stop)]
    if pin == flop.clear:
        waves = _start_high(flop, clock_stays=clock_high)
        last = READY if clock_high else READY + HIGH_TIME
        start = max(last + SETTLED, READY + _rail(load))
        direction = "fall"
    elif pin == flop.preset:
        waves = _idle(flop)
        last = RELEASE
        if clock_high:
            waves["CLK"].to(READY, 1)
            last = READY
        start = last + SETTLED
        direction = "rise"
    else:
        raise ValueError(f"no delay group {group!r}")
    edge = start + ramp(slew) / 2
    waves[pin].to(edge, 0, slew)
    stop = edge + ramp(slew) / 2 + settle
    return waves, stop, [(direction[0], pin.lower(), "fall", 1, direction,
                          edge - ramp(slew) / 2 - 0.02, stop)]


def delay_deck(cell, netlist, ports, corner: Corner, flop: Flop, group: str, slews, loads):
    """One ngspice run for every point of the table from `group` (CLK, clear or preset)."""
    lines = deck_header(cell, netlist, ports, corner, flop, f"{cell} {group} to Q at {corner.name}")
    lines.append(".control")
    tags = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            waves, stop, edges = delay_points(flop, group, slew, load)
            lines += _alter_all(waves, flop, corner.vdd)
            lines.append(f"alter cload = {load:.7g}p")
            lines.append(tran_line(step_ns(slew, FAST), stop))
            lines.append(f"meas tran p{i}{j}e find v(q) at={stop:.6g}n")
            point_tags = [f"p{i}{j}e"]
            for suffix, trigger, trigger_dir, count, direction, start, end in edges:
                tag = f"p{i}{j}{suffix}"
                lines += _edge_lines(tag, trigger, trigger_dir, count, direction, corner.vdd)
                lines += _window_lines(tag, start, end)
                point_tags += [tag + s for s in ("d", "t", "p", "b")]
            lines += _echo(point_tags)
            tags += point_tags
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tags


def maxcap_deck(cell, netlist, ports, corner: Corner, flop: Flop, probe_loads):
    lines = deck_header(cell, netlist, ports, corner, flop,
                        f"{cell} max_capacitance at {corner.name}")
    lines.append(".control")
    tags = []
    for k, load in enumerate(probe_loads):
        waves, stop, edges = delay_points(flop, "CLK", SLEW_INDEX[0], load)
        lines += _alter_all(waves, flop, corner.vdd)
        lines.append(f"alter cload = {load:g}p")
        lines.append(tran_line(step_ns(SLEW_INDEX[0]), stop))
        for suffix, trigger, trigger_dir, count, direction, _start, _end in edges:
            tag = f"m{k}{suffix}"
            lines += _edge_lines(tag, trigger, trigger_dir, count, direction, corner.vdd)[1:]
            tags.append(tag + "t")
        lines += _echo(tags[-len(edges):])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tags


def pin_waves(flop: Flop, pin: str, slew: float):
    """Waves that toggle `pin` up and down once, Q unchanged; the rise and fall times (ns)."""
    waves = _idle(flop)
    if pin == flop.preset:
        waves[flop.clear] = Wave(1)
        waves[pin] = Wave(0).to(0.2, 1)
    rise = READY + ramp(slew) / 2
    fall = rise + ramp(slew) + 1.5
    if pin in ("CLK", "D"):
        waves[pin].to(rise, 1, slew).to(fall, 0, slew)
    else:
        # An active-low pin is toggled down and up, so its falling edge comes first
        waves[pin].to(rise, 0, slew).to(fall, 1, slew)
    return waves, rise, fall, fall + ramp(slew) / 2 + 1.5


def pins_deck(cell, netlist, ports, corner: Corner, flop: Flop, slews, states, inputs=None):
    """Each input's charge and supply energy per edge at each slew, and leakage per state."""
    lines = deck_header(cell, netlist, ports, corner, flop, f"{cell} pins at {corner.name}")
    lines.append(".control")
    tags = []
    for pin in inputs or flop.inputs:
        for i, slew in enumerate(slews):
            waves, rise, fall, stop = pin_waves(flop, pin, slew)
            lines += _alter_all(waves, flop, corner.vdd)
            lines.append(tran_line(step_ns(slew, FAST), stop))
            first, second = (rise, fall)
            lead = ramp(slew) / 2 + 0.02
            for suffix, start, end in (("a", first - lead, second - lead),
                                       ("z", second - lead, stop)):
                tag = f"{pin.lower()}{i}{suffix}"
                lines.append(f"meas tran {tag}c integ i(v{pin.lower()}) from={start:.6g}n "
                             f"to={end:.6g}n")
                lines += _window_lines(tag, start, end)
                tags += [tag + s for s in ("c", "p", "b")]
            lines.append(f"meas tran {pin.lower()}{i}q find v(q) at={stop:.6g}n")
            tags.append(f"{pin.lower()}{i}q")
            lines += _echo(tags[-7:])
    # Leakage: each state held, its supply current averaged over the last ns. Gear
    # integration, because the trapezoidal rule rings in a source's current by more than
    # the leakage itself.
    lines.append("option method=gear")
    for k, (state, waves, stop) in enumerate(states):
        lines += _alter_all(waves, flop, corner.vdd)
        lines.append(tran_line(max(0.01, stop / 50000), stop))
        lines += [f"meas tran s{k}p avg i(vvpwr) from={stop - 1:.6g}n to={stop:.6g}n",
                  f"meas tran s{k}b avg i(vvpb) from={stop - 1:.6g}n to={stop:.6g}n",
                  f"meas tran s{k}q find v(q) at={stop:.6g}n"]
        lines += _echo([f"s{k}p", f"s{k}b", f"s{k}q"])
        tags += [f"s{k}p", f"s{k}b", f"s{k}q"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tags


def leakage_states(flop: Flop, hold: float = 5.0):
    """(state, waves, stop) of every input state and the Q it can hold, as the kit lists them;
    a state that the clock sets up is held `hold` ns before its current is read."""
    states = []
    async_pins = [flop.clear] + ([flop.preset] if flop.preset else [])
    for clock in (0, 1):
        for data in (0, 1):
            for levels in _async_levels(flop):
                forced = _forced(flop, levels)
                if forced is not None:
                    waves = {"CLK": Wave(clock), "D": Wave(data)}
                    for pin in async_pins:
                        waves[pin] = Wave(levels[pin])
                    state = {**levels, "CLK": clock, "D": data, "Q": forced}
                    states.append((state, waves, 3.0))
                    continue
                for held in (0, 1):
                    waves = _start_high(flop) if held else _idle(flop)
                    if not held and clock:
                        waves["CLK"].to(READY, 1)
                    if held and clock:
                        waves["CLK"] = Wave(0).to(READY, 1)
                    if held != data:
                        waves["D"] = Wave(0).to(RELEASE, held).to(AGAIN, data)
                    else:
                        waves["D"] = Wave(0).to(RELEASE, held) if held else Wave(0)
                    state = {**levels, "CLK": clock, "D": data, "Q": held}
                    states.append((state, waves, AGAIN + hold))
    return states


def _async_levels(flop: Flop):
    if flop.preset:
        return [{flop.preset: s, flop.clear: r} for s in (0, 1) for r in (0, 1)]
    return [{flop.clear: r} for r in (0, 1)]


def _forced(flop: Flop, levels: dict):
    """Q held by the asynchronous pins, or None when both are released."""
    cleared = levels[flop.clear] == 0
    preset = bool(flop.preset) and levels[flop.preset] == 0
    if cleared and preset:
        return 0 if flop.clear_wins else 1
    if cleared:
        return 0
    if preset:
        return 1
    return None


def _slew_words(clock: float, other: str, slew: float) -> str:
    return f"CLK slew {clock} ns, {other} slew {slew} ns"


def constraint_deck(cell, netlist, ports, corner: Corner, flop: Flop, group: str,
                    index=CONSTRAINT_INDEX, load: float = PROBE_LOAD):
    """One ngspice run bisecting every point of the constraint tables of `group`: setup and
    hold of D, recovery and removal of one asynchronous pin, or every minimum pulse width."""
    lines = deck_header(cell, netlist, ports, corner, flop, f"{cell} {group} at {corner.name}")
    lines += [".control", f"alter cload = {load:g}p"]
    tags = []
    where = f"{cell} at {corner.name}"
    vdd = corner.vdd
    if group == "setup_hold":
        for i, clock in enumerate(index):
            for j, data in enumerate(index):
                bracket = constraint_bracket(clock, data)
                for kind, probe in (("setup", setup_probe), ("hold", hold_probe)):
                    for rising in (True, False):
                        tag = f"{kind[0]}{'r' if rising else 'f'}{i}{j}"
                        what = (f"{where}: {kind} of the {'rising' if rising else 'falling'} D "
                                f"edge, {_slew_words(clock, 'D', data)}")
                        build, reference = probe(flop, clock, data, rising, bracket)
                        lines += bisect_lines(tag, build, *bracket, flop, vdd, what,
                                              reference=reference)
                        tags.append(tag)
    elif group.startswith("recovery_"):
        pin = group.removeprefix("recovery_")
        for i, clock in enumerate(index):
            for j, release in enumerate(index):
                bracket = constraint_bracket(clock, release)
                for kind, probe in (("recovery", recovery_probe), ("removal", removal_probe)):
                    tag = f"{kind[:3]}{i}{j}"
                    what = f"{where}: {kind} of {pin}, {_slew_words(clock, pin, release)}"
                    build, reference = probe(flop, pin, clock, release, bracket)
                    lines += bisect_lines(tag, build, *bracket, flop, vdd, what,
                                          reference=reference)
                    tags.append(tag)
    elif group == "pulse":
        for name, pin, high_pulse in pulse_kinds(flop):
            for side in (0, 1):
                for i, slew in enumerate(index):
                    tag = f"w{name}{side}{i}"
                    what = (f"{where}: {name} pulse width of {pin}, side state {side}, "
                            f"slew {slew} ns")
                    build, _reference = pulse_probe(flop, pin, high_pulse, slew, side)
                    lines += bisect_lines(tag, build, ramp(slew) + 0.001, ramp(slew) + 1.5,
                                          flop, vdd, what, floor=True)
                    tags.append(tag)
    else:
        raise CharzError(cell, corner.name, f"no constraint group {group!r}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tags


def pulse_kinds(flop: Flop):
    """(name, pin, high pulse) of each minimum pulse width."""
    kinds = [("clkhigh", "CLK", True), ("clklow", "CLK", False), ("clearlow", flop.clear, False)]
    if flop.preset:
        kinds.append(("presetlow", flop.preset, False))
    return kinds


def groups(flop: Flop) -> tuple[list[str], list[str]]:
    """Arc groups run before and after max_capacitance is known."""
    first = ["max_capacitance", "setup_hold", f"recovery_{flop.clear}", "pulse", "pins"]
    if flop.preset:
        first.insert(3, f"recovery_{flop.preset}")
    second = ["CLK"] + [pin + phase for pin in (flop.clear, flop.preset) if pin
                        for phase in ("", CLOCK_HIGH)]
    return first, second


def run_group(cell: str, netlist, ports, corner: Corner, flop: Flop, group: str, work,
              loads=None, slews=SLEW_INDEX, index=CONSTRAINT_INDEX, hold: float = 5.0,
              probe_load: float = PROBE_LOAD) -> dict:
    """Run one arc group in its own folder; its results by tag. A constraint group loads Q
    with `probe_load` (pF)."""
    if group == "max_capacitance":
        deck, tags = maxcap_deck(cell, netlist, ports, corner, flop, PROBE_LOADS)
    elif group == "pins":
        deck, tags = pins_deck(cell, netlist, ports, corner, flop, slews,
                               leakage_states(flop, hold))
    elif group == "CLK" or group.removesuffix(CLOCK_HIGH) in (flop.clear, flop.preset):
        deck, tags = delay_deck(cell, netlist, ports, corner, flop, group, slews, loads)
    else:
        deck, tags = constraint_deck(cell, netlist, ports, corner, flop, group, index,
                                     probe_load)
    try:
        return run_control(deck, Path(work) / group, corner.process, tags)
    except SimError as e:
        raise CharzError(cell, corner.name, str(e)) from None


@dataclass
class FlopView:
    name: str
    area: float
    footprint: str
    flop: Flop
    max_capacitance: float = 0.0
    slews: tuple = ()
    loads: tuple = ()
    leakage: list = field(default_factory=list)      # (when, nW)
    caps: dict = field(default_factory=dict)         # pin -> (rise, fall) pF
    pin_power: dict = field(default_factory=dict)    # pin -> (rise pJ list, fall pJ list)
    delays: dict = field(default_factory=dict)       # group -> {"rise"/"fall": {(i, j): Edge}}
    constraints: dict = field(default_factory=dict)  # name -> 3 x 3 rows or 3 values, ns


def worst_at(view: FlopView, point=(0, 0)) -> dict:
    """clk-to-Q, setup and hold (ns) of a table point, each the worse of its two edges."""
    clock = view.delays["CLK"]
    i, j = point
    return {"clkq": max(clock["rise"][point].delay, clock["fall"][point].delay),
            "setup": max(view.constraints["setup_rise"][i][j],
                         view.constraints["setup_fall"][i][j]),
            "hold": max(view.constraints["hold_rise"][i][j], view.constraints["hold_fall"][i][j])}


def _need(results: dict, tags, cell: str, corner: str, what: str) -> None:
    missing = [t for t in tags if t not in results]
    if missing:
        raise CharzError(cell, corner, f"{len(missing)} result(s) of {what} are missing: "
                                       f"{', '.join(missing[:5])}")


def _when(state: dict, flop: Flop) -> str:
    order = ([flop.preset] if flop.preset else []) + [flop.clear, "CLK", "D", "Q"]
    return "&".join(pin if state[pin] else f"!{pin}" for pin in order)


def read_pins(view: FlopView, results: dict, corner: Corner, slews=SLEW_INDEX,
              cap_at: int = 2, hold: float = 5.0) -> None:
    """Pin capacitances (at slew `cap_at`), input energies and leakage from the pins group."""
    flop, vdd, name = view.flop, corner.vdd, view.name
    states = leakage_states(flop, hold)
    tags = [f"s{k}{s}" for k in range(len(states)) for s in "pbq"]
    tags += [f"{pin.lower()}{i}{w}{s}" for pin in flop.inputs for i in range(len(slews))
             for w in "az" for s in "cpb"]
    _need(results, tags, name, corner.name, "the pins group")
    for k, (state, _waves, _stop) in enumerate(states):
        level = results[f"s{k}q"]
        if abs(level - state["Q"] * vdd) > 0.1 * vdd:
            raise CharzError(name, corner.name, f"Q is at {level:.4g} V, not {state['Q']}, in "
                                                f"the leakage state {_when(state, flop)}")
        watts = -vdd * (results[f"s{k}p"] + results[f"s{k}b"])
        view.leakage.append((_when(state, flop), watts * 1e9))
    mean_watts = sum(nw for _, nw in view.leakage) / len(view.leakage) * 1e-9
    for pin in flop.inputs:
        rises, falls = [], []
        for i, slew in enumerate(slews):
            _waves, first, second, stop = pin_waves(flop, pin, slew)
            windows = {"a": second - first, "z": stop - second + ramp(slew) / 2 + 0.02}
            tag = f"{pin.lower()}{i}"
            energy = {w: (-vdd * (results[f"{tag}{w}p"] + results[f"{tag}{w}b"])
                          - mean_watts * windows[w] * 1e-9) * 1e12 for w in "az"}
            charge = {w: results[f"{pin.lower()}{i}{w}c"] for w in "az"}
            up, down = ("a", "z") if pin in ("CLK", "D") else ("z", "a")
            rises.append(energy[up])
            falls.append(energy[down])
            if i == cap_at:
                view.caps[pin] = (-charge[up] / vdd * 1e12, charge[down] / vdd * 1e12)
        view.pin_power[pin] = (rises, falls)


def read_delays(view: FlopView, group: str, results: dict, corner: Corner) -> None:
    """Delay, transition and energy tables of one group."""
    flop, vdd = view.flop, corner.vdd
    mean_watts = (sum(nw for _, nw in view.leakage) / len(view.leakage) * 1e-9
                  if view.leakage else 0.0)
    tables = {"rise": {}, "fall": {}}
    for i, slew in enumerate(view.slews):
        for j, load in enumerate(view.loads):
            _waves, stop, edges = delay_points(flop, group, slew, load)
            tags = [f"p{i}{j}e"] + [f"p{i}{j}{e[0]}{s}" for e in edges for s in "dtpb"]
            _need(results, tags, view.name, corner.name, f"the {group} to Q arcs")
            for suffix, _trigger, _dir, _count, direction, start, end in edges:
                tag = f"p{i}{j}{suffix}"
                energy = (-vdd * (results[tag + "p"] + results[tag + "b"])
                          - mean_watts * (end - start) * 1e-9)
                if direction == "rise":
                    energy -= load * 1e-12 * vdd * vdd
                edge = Edge(results[tag + "d"] * 1e9, results[tag + "t"] * 1e9,
                            energy * 1e12, 0.0)
                if edge.transition <= 0 or edge.delay <= 0:
                    raise CharzError(view.name, corner.name,
                                     f"{group} to Q {direction}: delay {edge.delay:.4g} ns and "
                                     f"transition {edge.transition:.4g} ns at slew {slew}, "
                                     f"load {load}")
                tables[direction][(i, j)] = edge
    view.delays[group] = tables


def merge_phases(view: FlopView) -> None:
    """Give each asynchronous arc the slower delay, the slower transition and the larger
    energy of its two CLK phases at every point."""
    for group in [g for g in view.delays if g.endswith(CLOCK_HIGH)]:
        high = view.delays.pop(group)
        low = view.delays[group.removesuffix(CLOCK_HIGH)]
        for direction, points in high.items():
            for point, edge in points.items():
                other = low[direction][point]
                low[direction][point] = Edge(max(edge.delay, other.delay),
                                             max(edge.transition, other.transition),
                                             max(edge.energy, other.energy), 0.0)


def read_constraints(view: FlopView, group: str, results: dict, corner: Corner,
                     index=CONSTRAINT_INDEX) -> None:
    flop, n = view.flop, len(index)

    def grid(prefix):
        tags = [f"{prefix}{i}{j}" for i in range(n) for j in range(n)]
        _need(results, tags, view.name, corner.name, f"the {group} group")
        return [[results[f"{prefix}{i}{j}"] for j in range(n)] for i in range(n)]

    if group == "setup_hold":
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                view.constraints[f"{kind}_{edge}"] = grid(f"{kind[0]}{edge[0]}")
    elif group.startswith("recovery_"):
        pin = group.removeprefix("recovery_")
        view.constraints[f"recovery_{pin}"] = grid("rec")
        view.constraints[f"removal_{pin}"] = grid("rem")
    else:
        # Take the wider pulse of the two side states
        for name, pin, _high in pulse_kinds(flop):
            tags = [f"w{name}{side}{i}" for side in (0, 1) for i in range(n)]
            _need(results, tags, view.name, corner.name, "the pulse group")
            view.constraints[f"pulse_{name}"] = [
                max(results[f"w{name}0{i}"], results[f"w{name}1{i}"]) for i in range(n)]
