"""Schematic command."""
import argparse
import sys
from pathlib import Path

from oxflo.circuits import CellError, load_cell, write_schematic


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m oxflo.circuits",
                                 description="Write the schematic of a cell source.")
    ap.add_argument("source", help="cells/<cell>.toml")
    ap.add_argument("-o", "--output", help="schematic to write (default: standard output)")
    args = ap.parse_args(argv)
    try:
        circuit = load_cell(args.source)
    except CellError as e:
        print(f"oxflo.circuits: error: {e}", file=sys.stderr)
        return 1
    src = Path(args.source)
    if src.is_absolute() and src.is_relative_to(Path.cwd()):
        src = src.relative_to(Path.cwd())
    text = write_schematic(circuit, source=src.as_posix())
    if args.output:
        with open(args.output, "w", encoding="utf-8", newline="\n") as f:
            f.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
