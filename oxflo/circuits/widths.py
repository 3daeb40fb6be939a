"""Width check."""
from decimal import Decimal, InvalidOperation

from oxflo import template as T


class WidthError(ValueError):
    """A width vector that does not fit its topology; `problems` lists (device, problem)."""

    def __init__(self, cell: str, problems: list[tuple[str, str]]):
        self.cell = cell
        self.problems = problems
        text = "; ".join(f"{dev}: {why}" for dev, why in problems)
        super().__init__(f"cell {cell}: {text}")


def _exact(x) -> Decimal:
    """A width as an exact decimal (from its printed form, so 0.425 stays 0.425)."""
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise TypeError(f"{x!r} is not a number")
    try:
        d = Decimal(repr(x)) if isinstance(x, float) else Decimal(x)
    except InvalidOperation as e:                     # nan, inf
        raise TypeError(f"{x!r} is not a finite number") from e
    if not d.is_finite():
        raise TypeError(f"{x!r} is not a finite number")
    return d


# Compare grid and minimum in exact decimals and integer hundredths, never in floats.
_W_GRID = Decimal(repr(T.W_GRID))


def _hundredths(d: Decimal) -> int:
    return int(d / _W_GRID)


# Height caps: the kind whose minimum bounds each row's cap, and the row's tallest finger
CAP_KIND = {"N": "nfet", "P": "pfet"}
CAP_MAX = {"N": T.N_FINGER_MAX, "P": T.P_FINGER_MAX}


def cap_problem(row: str, cap) -> str | None:
    """Why `cap` um cannot be the height cap of `row` ("N" or "P"), or None when it can."""
    try:
        d = _exact(cap)
    except TypeError as e:
        return f"cap {e}"
    if d % _W_GRID != 0:
        return f"cap {d} um is off the {T.W_GRID} um grid"
    kind = CAP_KIND[row]
    w_min = Decimal(repr(T.W_MIN[kind]))
    if d < w_min:
        return f"cap {d} um is below the {kind} minimum {w_min} um"
    w_max = Decimal(repr(CAP_MAX[row]))
    if d > w_max:
        return f"cap {d} um is above the tallest {row} finger {w_max} um"
    return None


def finger_count(kind: str, hundredths: int, cap=None) -> int:
    """Fingers for a total width (in 0.01 um): ceil(w / cap), or ceil(w / template.MAX_FINGER_W)
    without a cap."""
    limit = T.MAX_FINGER_W[kind] if cap is None else cap
    max_thousandths = int(Decimal(repr(limit)) * 1000)
    return -(-hundredths * 10 // max_thousandths)


def check_widths(topology_devices: dict[str, str], widths: dict, *, cell: str, caps=None
                 ) -> tuple[dict[str, float], dict[str, int]]:
    """Return (width in um, finger count) per device, or raise WidthError with every problem.

    `caps` ({"N": um, "P": um}) gives the tallest finger of each row; without it the template's
    MAX_FINGER_W is the limit.
    """
    problems: list[tuple[str, str]] = []
    if caps is not None:
        if not isinstance(caps, dict) or sorted(caps) != sorted(CAP_KIND):
            raise WidthError(cell, [("(caps)", f"caps {caps!r} is not a table of N and P")])
        problems += [(f"(cap {row})", why) for row in CAP_KIND
                     if (why := cap_problem(row, caps[row])) is not None]
        if problems:
            raise WidthError(cell, problems)
    if not isinstance(widths, dict):
        raise WidthError(cell, [("(all)", f"the width vector is a {type(widths).__name__}, "
                                          "not a table of device -> width")])
    for name in sorted(set(widths) - set(topology_devices), key=str):
        problems.append((str(name), "names no device of the topology "
                                    f"(devices: {', '.join(topology_devices) or 'none'})"))
    out_w: dict[str, float] = {}
    out_f: dict[str, int] = {}
    for name, kind in topology_devices.items():
        if kind not in T.W_MIN:
            problems.append((name, f"kind {kind!r} has no minimum width in the template"))
            continue
        if name not in widths:
            problems.append((name, "has no width"))
            continue
        try:
            d = _exact(widths[name])
        except TypeError as e:
            problems.append((name, f"width {e}"))
            continue
        if d % _W_GRID != 0:
            problems.append((name, f"width {d} um is off the {T.W_GRID} um grid"))
            continue
        w_min = Decimal(repr(T.W_MIN[kind]))
        if d < w_min:
            problems.append((name, f"width {d} um is below the {kind} minimum {w_min} um"))
            continue
        h = _hundredths(d)
        n = finger_count(kind, h, None if caps is None else caps[T.ROW_OF[kind]])
        if n > 1 and Decimal(h // n) * _W_GRID < w_min:
            problems.append((name, f"width {d} um splits into {n} fingers of "
                                   f"{Decimal(h // n) * _W_GRID} um, below the {kind} "
                                   f"minimum {w_min} um"))
            continue
        out_w[name] = h / 100
        out_f[name] = n
    if problems:
        raise WidthError(cell, problems)
    return out_w, out_f
