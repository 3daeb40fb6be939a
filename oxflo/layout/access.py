"""Pin access from a cell's LEF."""
from dataclasses import dataclass, field
from pathlib import Path

from oxflo import template as T
from oxflo.layout.geometry import Rect, u

# Statements of a LEF macro that carry nothing the access points need
SKIPPED = {"CLASS", "FOREIGN", "ORIGIN", "SYMMETRY", "SITE", "DIRECTION", "SHAPE",
           "ANTENNAGATEAREA", "ANTENNADIFFAREA"}
HEADER = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS"}


class AccessError(ValueError):
    """A LEF that cannot be read, or a signal pin without a stacked-via access point."""


@dataclass
class Pin:
    name: str
    use: str = ""
    shapes: dict = field(default_factory=dict)      # layer -> [Rect]


@dataclass
class Macro:
    name: str
    width: int = 0
    height: int = 0
    pins: dict = field(default_factory=dict)        # name -> Pin
    obstructions: dict = field(default_factory=dict)  # layer -> [Rect]

    def shapes(self, layer: str) -> list[Rect]:
        """Every shape of the cell on `layer`: pins and obstructions."""
        out = [r for pin in self.pins.values() for r in pin.shapes.get(layer, [])]
        return out + self.obstructions.get(layer, [])


def _length(text: str, where: str) -> int:
    try:
        return u(float(text))
    except ValueError as e:
        raise AccessError(f"{where}: {text!r} is not a length on the 0.005 um grid ({e})") from None


def read_lef(path) -> dict:
    """Macro name -> Macro of a cell LEF as Magic writes it; every statement must be known."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise AccessError(f"{path}: cannot read: {e.strerror}") from None
    macros, macro, pin, shapes, layer, block = {}, None, None, None, None, []
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        head = words[0]

        # Open and close the nested blocks
        if head == "MACRO" and macro is None and len(words) == 2:
            macro = Macro(words[1])
            block = ["MACRO"]
        elif head == "PIN" and block == ["MACRO"] and len(words) == 2:
            pin = Pin(words[1])
            block.append("PIN")
        elif head == "PORT" and block == ["MACRO", "PIN"] and len(words) == 1:
            shapes, layer = pin.shapes, None
            block.append("PORT")
        elif head == "OBS" and block == ["MACRO"] and len(words) == 1:
            shapes, layer = macro.obstructions, None
            block.append("OBS")
        elif head == "END" and len(words) == 1 and block and block[-1] in ("PORT", "OBS"):
            shapes, layer = None, None
            block.pop()
        elif head == "END" and len(words) == 2 and block == ["MACRO", "PIN"] and words[1] == pin.name:
            macro.pins[pin.name] = pin
            pin = None
            block.pop()
        elif head == "END" and len(words) == 2 and block == ["MACRO"] and words[1] == macro.name:
            if macro.width <= 0 or macro.height <= 0:
                raise AccessError(f"{where}: macro {macro.name} has no SIZE")
            macros[macro.name] = macro
            macro, block = None, []
        elif head == "END" and words[1:] == ["LIBRARY"] and not block:
            break

        # Read the statements inside them
        elif head == "LAYER" and shapes is not None and words[2:] == [";"]:
            layer = words[1]
        elif head == "RECT" and shapes is not None and layer and len(words) == 6 and words[5] == ";":
            x1, y1, x2, y2 = (_length(w, where) for w in words[1:5])
            if x1 >= x2 or y1 >= y2:
                raise AccessError(f"{where}: RECT with no area")
            shapes.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
        elif head == "SIZE" and block == ["MACRO"] and len(words) == 5 and words[2] == "BY":
            macro.width, macro.height = _length(words[1], where), _length(words[3], where)
        elif head == "USE" and block == ["MACRO", "PIN"] and len(words) == 3:
            pin.use = words[1]
        elif head in SKIPPED and block and words[-1] == ";":
            continue
        elif head in HEADER and not block and words[-1] == ";":
            continue
        else:
            raise AccessError(f"{where}: cannot read {line.strip()!r}")
    else:
        if block:
            raise AccessError(f"{path}: ends inside {' '.join(block)} without END LIBRARY")
        raise AccessError(f"{path}: no END LIBRARY")
    if not macros:
        raise AccessError(f"{path}: no MACRO")
    return macros


def covered(square: Rect, rects: list) -> bool:
    """Whether the union of `rects` covers `square`."""
    clipped = [Rect(max(r.x1, square.x1), max(r.y1, square.y1), min(r.x2, square.x2), min(r.y2, square.y2))
               for r in rects if r.overlaps(square)]
    xs = sorted({square.x1, square.x2} | {v for r in clipped for v in (r.x1, r.x2)})
    ys = sorted({square.y1, square.y2} | {v for r in clipped for v in (r.y1, r.y2)})
    for a, b in zip(xs, xs[1:]):
        for c, d in zip(ys, ys[1:]):
            if not any(r.x1 <= a and b <= r.x2 and r.y1 <= c and d <= r.y2 for r in clipped):
                return False
    return True


def stacked_pad(x: int, y: int, rules) -> Rect:
    """The met1 of an mcon with a via1 stacked on it at (x, y): the larger of the two pads, each
    with its long side along the met1 track, as the block's default vias have them."""
    mcon = u(rules["ct.1"]) // 2
    via = u(rules["via.1a"]) // 2
    half_x = max(mcon + u(rules["m1.5"]), via + u(rules["via.5a"]))
    half_y = max(mcon + u(rules["m1.4"]), via + u(rules["via.4a"]))
    return Rect(x - half_x, y - half_y, x + half_x, y + half_y)


def access_points(macro: Macro, rules) -> dict:
    """Signal pin -> [(x, y)] on an li1 x-track at a met1 track's y where the pin's li1 holds an
    mcon and the stacked pad keeps m1.2 from every met1 shape of the cell, its own included."""
    mcon = u(rules["ct.1"]) // 2
    space = u(rules["m1.2"])
    metal = macro.shapes("met1")
    xs = [u(x) for x in T.li_x_tracks(macro.width / T.DBU_PER_UM)]
    ys = [u(T.track_y(j)) for j in range(T.M1_TRACKS)]
    out = {}
    for name, pin in sorted(macro.pins.items()):
        if pin.use != "SIGNAL":
            continue
        li = pin.shapes.get("li1", [])
        out[name] = []
        for y in ys:
            for x in xs:
                if not covered(Rect(x - mcon, y - mcon, x + mcon, y + mcon), li):
                    continue
                pad = stacked_pad(x, y, rules)
                if all(pad.gap(r) >= space for r in metal):
                    out[name].append((x, y))
    return out


def require_access(macro: Macro, rules) -> dict:
    """access_points, failing on a signal pin with none."""
    points = access_points(macro, rules)
    bare = [name for name, found in points.items() if not found]
    if bare:
        raise AccessError(f"{macro.name}: no access point takes a stacked mcon and via1 on "
                          f"{', '.join(bare)}")
    return points


def access_rows(cell: str, points: dict) -> list[str]:
    """Markdown rows: cell, pin, count and the points in um."""
    rows = []
    for name, found in points.items():
        where = ", ".join(f"({x / T.DBU_PER_UM:.2f}, {y / T.DBU_PER_UM:.3f})" for x, y in found)
        rows.append(f"| {cell} | {name} | {len(found)} | {where or 'none'} |")
    return rows
