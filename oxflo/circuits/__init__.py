"""Cell sources to circuits."""
import re
import tomllib
from pathlib import Path

from oxflo.circuits.model import Circuit, Device
from oxflo.circuits.schematic import write_schematic
from oxflo.circuits.topologies import TOPOLOGIES
from oxflo.circuits.widths import WidthError, check_widths

__all__ = ["Circuit", "Device", "CellError", "WidthError", "TOPOLOGIES", "check_widths",
           "load_cell", "write_schematic"]

KEYS = ("cell", "topology", "widths")
_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class CellError(ValueError):
    """A cell source that cannot be read into a circuit; the message names the file."""


def load_cell(path) -> Circuit:
    """Read a cell source and build its circuit. The `cell` key must equal the file's stem."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as e:
        raise CellError(f"{path}: cannot read: {e.strerror or e}") from e
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise CellError(f"{path}: not valid TOML: {e}") from e
    missing = [k for k in KEYS if k not in data]
    if missing:
        raise CellError(f"{path}: missing key(s) {', '.join(missing)}")
    extra = sorted(set(data) - set(KEYS))
    if extra:
        raise CellError(f"{path}: unknown key(s) {', '.join(extra)} (keys: {', '.join(KEYS)})")
    cell, topology, widths = data["cell"], data["topology"], data["widths"]
    if not isinstance(cell, str) or not _NAME.fullmatch(cell):
        raise CellError(f"{path}: cell {cell!r} is not a cell name")
    if cell != path.stem:
        raise CellError(f"{path}: cell {cell!r} differs from the file name {path.stem!r}")
    if not isinstance(topology, str) or topology not in TOPOLOGIES:
        raise CellError(f"{path}: unknown topology {topology!r} "
                        f"(topologies: {', '.join(TOPOLOGIES)})")
    if not isinstance(widths, dict):
        raise CellError(f"{path}: widths is not a table")
    try:
        return TOPOLOGIES[topology](cell, widths)
    except WidthError as e:
        raise CellError(f"{path}: {e}") from e
