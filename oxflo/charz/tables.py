"""Table indexes and corners."""
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# The kit's input slew index (ns, 20-80 %), as sky130_fd_sc_hd's del_1_7_7 tables.
SLEW_INDEX = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
# The kit's first load (pF) and its limit on any transition (ns).
FIRST_LOAD = 0.0005
MAX_TRANSITION = 1.5
POINTS = 7
LIMITS = Path("signoff/oxflo.limits.toml")


class CharzError(RuntimeError):
    """A characterisation that cannot give a figure; names the cell and the corner."""

    def __init__(self, cell: str, corner: str, message: str):
        self.cell, self.corner, self.message = cell, corner, message
        super().__init__(f"{cell} at {corner}: {message}")

    def __reduce__(self):
        return CharzError, (self.cell, self.corner, self.message)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path=LIMITS) -> dict[str, Corner]:
    """The [[corner]] tables of the specification's limits file, by name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CharzError("(library)", "(every corner)", f"cannot read {path}: {e}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as e:
            raise CharzError("(library)", str(entry.get("name", "(unnamed)")),
                             f"{path}: a [[corner]] without name, process, vdd or temp ({e})") \
                from None
        corners[corner.name] = corner
    if not corners:
        raise CharzError("(library)", "(every corner)", f"{path} has no [[corner]]")
    return corners


def corner_of(corners: dict[str, Corner], cell: str, name: str) -> Corner:
    if name not in corners:
        raise CharzError(cell, name, f"no corner {name} in the limits file "
                                     f"(it has {', '.join(sorted(corners))})")
    return corners[name]


def significant(value: float, digits: int = 7) -> float:
    """`value` rounded to `digits` significant digits."""
    if value == 0 or not math.isfinite(value):
        return value
    return round(value, digits - 1 - math.floor(math.log10(abs(value))))


def load_index(max_capacitance: float) -> tuple[float, ...]:
    """Seven loads (pF) from the kit's first load to `max_capacitance` in equal ratios."""
    if not max_capacitance > FIRST_LOAD:
        raise ValueError(f"max_capacitance {max_capacitance} pF is not above the first "
                         f"load of {FIRST_LOAD} pF")
    ratio = (max_capacitance / FIRST_LOAD) ** (1 / (POINTS - 1))
    loads = [significant(FIRST_LOAD * ratio ** k) for k in range(POINTS - 1)]
    return tuple(loads + [significant(max_capacitance)])


def check_index(values, what: str, cell: str, corner: str) -> None:
    """Refuse an index that is empty, not positive or not strictly increasing."""
    values = list(values)
    if not values:
        raise CharzError(cell, corner, f"the {what} index is empty")
    if any(not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0) for v in values):
        raise CharzError(cell, corner, f"the {what} index {values} has a value that is not "
                                       "a positive number")
    for a, b in zip(values, values[1:]):
        if not b > a:
            raise CharzError(cell, corner, f"the {what} index {values} is not increasing "
                                           f"({a} then {b})")
