"""Fixed geometry of a placed cell."""
from dataclasses import dataclass, field

from oxflo import template as T
from oxflo.rules import load_rules
from oxflo.layout.place import Placement, G2C

U = T.DBU_PER_UM


def u(um: float) -> int:
    """um to Magic units; fails off the 0.005 um grid (template.to_dbu)."""
    return T.to_dbu(um)


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def gap(self, o: "Rect") -> float:
        """Euclidean gap between two rectangles; negative or zero when they touch or overlap."""
        dx = max(o.x1 - self.x2, self.x1 - o.x2)
        dy = max(o.y1 - self.y2, self.y1 - o.y2)
        if dx <= 0 and dy <= 0:
            return max(dx, dy)
        if dx <= 0:
            return dy
        if dy <= 0:
            return dx
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(self, o: "Rect") -> bool:
        return self.x1 < o.x2 and o.x1 < self.x2 and self.y1 < o.y2 and o.y1 < self.y2


@dataclass
class Column:
    """A diffusion contact column: its contacts, the li1 strip over them and its net."""
    row: str
    x: int
    net: str
    contacts: list[Rect]
    strip: Rect


@dataclass
class GateLine:
    slot: int
    x: int
    net: str
    poly: Rect
    rows: tuple          # poly-contact track rows the line crosses


@dataclass
class Frame:
    cell: str
    width: int
    height: int
    diffs: list          # (row, Rect, finger) for each finger's diffusion
    fets: list           # (kind, Rect) transistor regions
    columns: list[Column]
    gates: list[GateLine]
    lanes: list          # (lo, hi, centre, poly centre): x ranges of the routing lanes
    implants: dict = field(default_factory=dict)   # "NSDM" / "PSDM" -> [Rect]


class LayoutError(ValueError):
    pass


def _contacts(x: int, lo: int, hi: int, r) -> list[Rect]:
    """Contacts centred in [lo, hi] at licon.1 + licon.2 pitch, each licon.5c inside."""
    c = u(r["licon.1"])
    pitch = c + u(r["licon.2"])
    enc = u(r["licon.5c"]) + c // 2
    first, last = lo + enc, hi - enc
    if last < first:
        raise LayoutError(f"diffusion {lo}..{hi} too short for a contact")
    n = (last - first) // pitch + 1
    start = first + ((last - first) - (n - 1) * pitch) // 2
    return [Rect(x - c // 2, y - c // 2, x + c // 2, y + c // 2)
            for y in (start + k * pitch for k in range(n))]


def build_frame(p: Placement, circuit) -> Frame:
    r = load_rules()
    H = u(T.CELL_HEIGHT)
    W = p.sites * u(T.SITE_WIDTH)
    nlo, nhi = u(T.N_BAND[0]), u(T.N_BAND[1])
    plo, phi = u(T.P_BAND[0]), u(T.P_BAND[1])
    half_li = u(r["li.1"]) // 2
    cap = u(r["poly.8"])
    half_poly = u(r["poly.1a"]) // 2
    ext_end = G2C + u(r["licon.1"]) // 2 + u(r["licon.5a"])
    ext_shared = half_poly + u(r["poly.7"])
    power = {"VGND": "N", "VPWR": "P"}
    ports = set(circuit.ports)
    # nets that live only in a shared diffusion between two fingers need no contact
    uses = {}
    for f in p.fingers:
        for n in (f.src, f.drn):
            uses[n] = uses.get(n, 0) + 1
        uses[f.gate] = uses.get(f.gate, 0) + 100
    diffs, fets, cols, gates = [], [], [], []
    used = len(p.gate_x)
    for row in ("N", "P"):
        for s in range(used):
            f = p.at(row, s)
            if f is None:
                continue
            X = p.gate_x[s]
            w = u(f.w)
            # fingers hang from the middle band's side of their band
            y1, y2 = (nhi - w, nhi) if row == "N" else (plo, plo + w)
            if y1 < nlo or y2 > phi:
                raise LayoutError(f"{p.cell}: {f.name} ({f.w} um) is wider than the {row} band")
            left_shared = s > 0 and p.share.get((row, s - 1), False)
            right_shared = p.share.get((row, s), False)
            x1 = X - (ext_shared if left_shared else ext_end)
            x2 = X + (ext_shared if right_shared else ext_end)
            diffs.append((row, Rect(x1, y1, x2, y2), f))
            fets.append((f.kind, Rect(X - half_poly, y1, X + half_poly, y2)))
            # end contact on the left; the shared contact on the right boundary
            spots = []
            if not left_shared:
                spots.append((X - G2C, p.left_net(f), (y1, y2)))
            if right_shared:
                g = p.at(row, s + 1)
                net = p.right_net(f)
                wn = min(w, u(g.w))
                yy = (nhi - wn, nhi) if row == "N" else (plo, plo + wn)
                if not (uses.get(net, 0) == 2 and net not in ports):
                    spots.append(((X + p.gate_x[s + 1]) // 2, net, yy))
            else:
                spots.append((X + G2C, p.right_net(f), (y1, y2)))
            for cx, net, (ya, yb) in spots:
                if net not in power:
                    # a signal strip keeps li.3 from the li1 rail
                    keep = u(T.RAIL_HALF) + u(r["li.3"]) + u(r["li.5"]) - u(r["licon.5c"])
                    if row == "N":
                        ya = max(ya, keep)
                    else:
                        yb = min(yb, H - keep)
                cs = _contacts(cx, ya, yb, r)
                sy1 = min(c.y1 for c in cs) - u(r["li.5"])
                sy2 = max(c.y2 for c in cs) + u(r["li.5"])
                if net in power:
                    if power[net] != row:
                        raise LayoutError(f"{p.cell}: {net} on a {row} diffusion is not supported")
                    if row == "N":
                        sy1 = 0
                    else:
                        sy2 = H
                cols.append(Column(row, cx, net, cs, Rect(cx - half_li, sy1, cx + half_li, sy2)))
    for s in range(used):
        fn, fp = p.at("N", s), p.at("P", s)
        f = fn or fp
        X = p.gate_x[s]
        rows = T.POLY_CONTACT_ROWS
        if fn:
            ya = nhi - u(fn.w) - cap
        else:
            ya = u(T.track_y(rows[-1])) - half_poly
        if fp:
            yb = plo + u(fp.w) + cap
        else:
            yb = u(T.track_y(rows[0])) + half_poly
        crossed = tuple(j for j in rows if ya <= u(T.track_y(j)) - half_poly and u(T.track_y(j)) + half_poly <= yb)
        gates.append(GateLine(s, X, f.gate, Rect(X - half_poly, ya, X + half_poly, yb), crossed))
    # lanes: gate columns, contact columns and li1 x tracks, merged when closer than LANE_MERGE
    xs = sorted({g.x for g in gates} | {c.x for c in cols} |
                {u(t) for t in T.li_x_tracks(W / U)})
    tracks = {u(t) for t in T.li_x_tracks(W / U)}
    lanes, cur = [], [xs[0]]
    for x in xs[1:]:
        if x - cur[-1] <= u(T.LANE_MERGE):
            cur.append(x)
        else:
            lanes.append(cur)
            cur = [x]
    lanes.append(cur)
    out = []
    gxs = {g.x for g in gates}
    for grp in lanes:
        tr = [x for x in grp if x in tracks]
        centre = tr[0] if tr else grp[len(grp) // 2]
        gx = [x for x in grp if x in gxs]
        out.append((min(grp), max(grp), centre, gx[0] if gx else centre))
    return Frame(p.cell, W, H, diffs, fets, cols, gates, out, implants=logic_implants(W, H))


def logic_implants(W: int, H: int) -> dict:
    """nsdm over the N half and psdm over the P half, each past its rail."""
    mid, over = u(T.MIDLINE), u(T.IMPLANT_OVER_RAIL)
    return {"NSDM": [Rect(0, -over, W, mid)], "PSDM": [Rect(0, mid, W, H + over)]}
