"""Verilog specify blocks from Liberty."""
import argparse
import re
import sys
from pathlib import Path

from oxflo.charz.liberty import LibertyError, parse, table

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


def with_specify(model: str, cell: str, delays, liberty_name: str) -> str:
    """`model` with its specify block and first line written from `delays`."""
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
    block = ["", "    // Delays from the table entry at the third slew and third load", "    specify"]
    for pin, out, polarity, rise, fall in delays:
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
            delays = path_delays(library_text, cell)
            out = Path(args.out) / f"{cell}.v"
            out.write_text(with_specify(model, cell, delays, Path(args.liberty).name))
            print(f"verilog: wrote {out}")
    except (OSError, VerilogError) as e:
        print(f"verilog: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
