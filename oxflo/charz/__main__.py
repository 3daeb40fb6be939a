"""Characterise cells and write Liberty."""
import argparse
import os
import sys

from oxflo.charz.characterise import build
from oxflo.charz.tables import CharzError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m oxflo.charz")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--out", required=True, help="folder of the Liberty files")
    parser.add_argument("--work", required=True, help="folder of the ngspice runs")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--limits", default=None)
    args = parser.parse_args(argv)
    try:
        for path in build(args.cells, args.corner, args.out, args.work, args.workers, args.limits):
            print(f"charz: wrote {path}")
    except CharzError as e:
        print(f"charz: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
