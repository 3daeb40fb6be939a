"""Verilog specify blocks from Liberty."""
import argparse
import re
import sys
from pathlib import Path

from oxflo.charz.liberty import LibertyError, floats, parse, table

# Each path delay is the table entry at the third input slew (0.0531 ns) and the third load
# of the cell's index, where an hd cell of like drive sits at a fanout of about one.
ENTRY = (2, 2)
GENERATOR = "python3 -m oxflo.charz.verilog"


class VerilogError(ValueError):
    pass


def path_delays(library_text: str, cell: str) -> list[tuple[str, str, str, float, float]]:
    """(input, output, polarity, rise ns, fall ns) of each combinational arc of `cell`."""
    try:
        library = parse(library_text)
        group = library.one("cell", cell)
    except LibertyError as e:
        raise VerilogError(f"{cell}: {e}") from None
    delays = []
    for pin in group.find("pin"):
        for timing in pin.find("timing"):
            if timing.attributes.get("timing_type", "combinational") != "combinational":
                continue
            sense = timing.attributes.get("timing_sense")
            polarity = {"positive_unate": "+", "negative_unate": "-"}.get(sense)
            if polarity is None:
                raise VerilogError(f"{cell}: arc to {pin.args[0]} has timing_sense {sense!r}")
            rise = table(timing.one("cell_rise"))[2][ENTRY[0]][ENTRY[1]]
            fall = table(timing.one("cell_fall"))[2][ENTRY[0]][ENTRY[1]]
            delays.append((timing.attributes["related_pin"], pin.args[0], polarity, rise, fall))
    if not delays:
        raise VerilogError(f"{cell}: the Liberty has no combinational arc")
    return delays


# Each timing check is the table entry at the first slew of both pins (0.01 ns), and a
# setup or hold is the larger of the D edges' entries.
CHECK_ENTRY = (0, 0)


def _ns(value: float) -> str:
    return f"{value:.3f}:{value:.3f}:{value:.3f}"


def flop_specify(library_text: str, cell: str) -> list[str]:
    """Specify lines of a flip-flop: clk-to-Q and clear or preset delays, $setuphold,
    $recrem and $width, each from one table entry of the Liberty."""
    try:
        group = parse(library_text).one("cell", cell)
        q = group.one("pin", "Q")
        lines = []
        for timing in q.find("timing"):
            pin, kind = timing.attributes["related_pin"], timing.attributes["timing_type"]
            entry = {name: table(timing.one(name))[2][ENTRY[0]][ENTRY[1]]
                     for name in ("cell_rise", "cell_fall") if timing.find(name)}
            if kind == "rising_edge":
                lines.append(f"(posedge {pin} => (Q : D)) = ({_ns(entry['cell_rise'])}, "
                             f"{_ns(entry['cell_fall'])});")
            elif kind == "clear":
                lines.append(f"(negedge {pin} => (Q +: {pin})) = ({_ns(entry['cell_fall'])});")
            elif kind == "preset":
                lines.append(f"(negedge {pin} => (Q -: {pin})) = ({_ns(entry['cell_rise'])});")
        i, j = CHECK_ENTRY
        for pin_group in group.find("pin"):
            pin = pin_group.args[0]
            checks = {}
            for timing in pin_group.find("timing"):
                kind = timing.attributes["timing_type"]
                values = [table(timing.one(name))[2][i][j] for name in
                          ("rise_constraint", "fall_constraint") if timing.find(name)
                          and kind != "min_pulse_width"]
                if values:
                    checks[kind] = max(values)
                if kind == "min_pulse_width":
                    for name, edge in (("rise_constraint", "posedge"),
                                       ("fall_constraint", "negedge")):
                        if timing.find(name):
                            width = floats(timing.one(name).attributes["values"][0])[i]
                            lines.append(f"$width({edge} {pin}, {_ns(width)});")
            if "setup_rising" in checks:
                for edge in ("posedge", "negedge"):
                    lines.append(f"$setuphold(posedge CLK, {edge} {pin}, "
                                 f"{_ns(checks['setup_rising'])}, {_ns(checks['hold_rising'])});")
            if "recovery_rising" in checks:
                lines.append(f"$recrem(posedge {pin}, posedge CLK, "
                             f"{_ns(checks['recovery_rising'])}, {_ns(checks['removal_rising'])});")
    except (LibertyError, KeyError, IndexError) as e:
        raise VerilogError(f"{cell}: {e!r}") from None
    return lines


def with_specify(model: str, cell: str, delays, liberty_name: str) -> str:
    """`model` with its specify block and first line written from `delays`, path delays of a
    combinational cell or the specify lines of a flip-flop."""
    lines = model.splitlines()
    if not lines or not lines[0].startswith(f"// {cell} "):
        raise VerilogError(f"{cell}: the model does not begin with a '// {cell} ...' title")
    lines[0] = (f"// {cell} functional model; the specify block is written by {GENERATOR} "
                f"from {liberty_name}")
    text = "\n".join(lines) + "\n"
    text = re.sub(r"\n(?: *// Delays from[^\n]*\n)? *specify\n.*?endspecify\n", "\n", text,
                  flags=re.S)
    ends = [m.start() for m in re.finditer(r"^endmodule\b", text, re.M)]
    if len(ends) != 1:
        raise VerilogError(f"{cell}: the model has {len(ends)} endmodule lines, not one")
    label = "Delays from the table entry at the third slew and third load"
    if any(isinstance(delay, str) for delay in delays):
        label += ", checks at the first slew of both pins"
    block = ["", f"    // {label}", "    specify"]
    for delay in delays:
        if isinstance(delay, str):
            block.append(f"        {delay}")
            continue
        pin, out, polarity, rise, fall = delay
        block.append(f"        ({pin} {polarity}=> {out}) = ({rise:.3f}:{rise:.3f}:{rise:.3f}, "
                     f"{fall:.3f}:{fall:.3f}:{fall:.3f});")
    block.append("    endspecify")
    head = text[:ends[0]].rstrip("\n") + "\n"
    return head + "\n".join(block) + "\n\n" + text[ends[0]:]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--models", default="verilog")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        library_text = Path(args.liberty).read_text()
        Path(args.out).mkdir(parents=True, exist_ok=True)
        for cell in args.cells:
            model = (Path(args.models) / f"{cell}.v").read_text()
            try:
                is_flop = bool(parse(library_text).one("cell", cell).find("ff"))
            except LibertyError as e:
                raise VerilogError(f"{cell}: {e}") from None
            delays = (flop_specify(library_text, cell) if is_flop
                      else path_delays(library_text, cell))
            out = Path(args.out) / f"{cell}.v"
            out.write_text(with_specify(model, cell, delays, Path(args.liberty).name))
            print(f"verilog: wrote {out}")
    except (OSError, VerilogError) as e:
        print(f"verilog: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
