"""Cell sources to circuits."""
import re
import tomllib
from pathlib import Path

from oxflo.circuits.model import Circuit, Device
from oxflo.circuits.schematic import write_schematic
from oxflo.circuits.topologies import TOPOLOGIES
from oxflo.circuits.widths import WidthError, cap_problem, check_widths

__all__ = ["Circuit", "Device", "CellError", "WidthError", "TOPOLOGIES", "check_widths",
           "load_cell", "write_schematic"]

KEYS = ("cell", "topology", "widths", "layout")
REQUIRED = ("cell", "topology", "widths")
LAYOUT_KEYS = ("cap_n", "cap_p", "channel_rows")
LAYOUT_OPTIONAL = ("placement",)
_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class CellError(ValueError):
    """A cell source that cannot be read into a circuit; the message names the file."""


def _layout(path: Path, table) -> tuple[dict, int, str | None]:
    """The [layout] table as (caps {"N": um, "P": um}, channel rows, committed placement path or
    None)."""
    if not isinstance(table, dict):
        raise CellError(f"{path}: layout is not a table")
    missing = [k for k in LAYOUT_KEYS if k not in table]
    if missing:
        raise CellError(f"{path}: [layout] has no {', '.join(missing)}")
    extra = sorted(set(table) - set(LAYOUT_KEYS) - set(LAYOUT_OPTIONAL))
    if extra:
        raise CellError(f"{path}: [layout] has unknown key(s) {', '.join(extra)} "
                        f"(keys: {', '.join(LAYOUT_KEYS + LAYOUT_OPTIONAL)})")
    problems = [f"{key}: {why}" for key, row in (("cap_n", "N"), ("cap_p", "P"))
                if (why := cap_problem(row, table[key])) is not None]
    rows = table["channel_rows"]
    if isinstance(rows, bool) or not isinstance(rows, int):
        problems.append(f"channel_rows: {rows!r} is not a whole number")
    elif rows < 1:
        problems.append(f"channel_rows: {rows} is less than 1")
    placement = table.get("placement")
    if placement is not None and (not isinstance(placement, str) or not placement.strip()
                                  or Path(placement).is_absolute()):
        problems.append(f"placement: {placement!r} is not a file name relative to the source")
    if problems:
        raise CellError(f"{path}: [layout] {'; '.join(problems)}")
    if placement is not None:
        placement = str((path.parent / placement).resolve())
    return {"N": float(table["cap_n"]), "P": float(table["cap_p"])}, rows, placement


def load_cell(path) -> Circuit:
    """Read a cell source and build its circuit. The `cell` key must equal the file's stem, and
    a cell with devices must state its height caps in [layout]."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as e:
        raise CellError(f"{path}: cannot read: {e.strerror or e}") from e
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise CellError(f"{path}: not valid TOML: {e}") from e
    missing = [k for k in REQUIRED if k not in data]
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
    caps, rows, placement = _layout(path, data["layout"]) if "layout" in data else (None, 0, None)
    try:
        circuit = TOPOLOGIES[topology](cell, widths, caps, rows)
    except WidthError as e:
        raise CellError(f"{path}: {e}") from e
    if circuit.devices and caps is None:
        raise CellError(f"{path}: cell {cell} states no height caps "
                        f"([layout] with {', '.join(LAYOUT_KEYS)})")
    circuit.placement = placement
    return circuit
