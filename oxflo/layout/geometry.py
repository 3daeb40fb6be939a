"""Fixed geometry of a placed cell."""
from dataclasses import dataclass, field

from oxflo import template as T
from oxflo.rules import load_rules

U = T.DBU_PER_UM
# npc around a poly contact, as Magic's tech file grows it
NPC_GROW = 0.1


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

    def hull(self, o: "Rect") -> "Rect":
        return Rect(min(self.x1, o.x1), min(self.y1, o.y1), max(self.x2, o.x2), max(self.y2, o.y2))


@dataclass
class Strip:
    """A diffusion contact column: its contacts, the li1 strip over them and its net."""
    row: str
    x: int
    net: str
    contacts: list[Rect]
    strip: Rect


@dataclass
class GateLine:
    """The fixed poly of one gate column. A column whose N and P gates are one net runs straight
    from the N end cap to the P end cap (row "NP"); any other gate ends poly.8 past its diffusion
    as drawn at the row's height cap."""
    slot: int
    row: str
    x: int
    net: str
    poly: Rect

    @property
    def straight(self) -> bool:
        return self.row == "NP"


@dataclass
class Channel:
    """The routing channel between the N and P height caps."""
    bottom: int              # top of the N cap
    top: int                 # bottom of the P cap
    rows: list[int]          # li1 row centres, lowest first; pads sit on these rows


@dataclass
class Frame:
    cell: str
    width: int
    height: int
    diffs: list = field(default_factory=list)       # (row, Rect, finger)
    fets: list = field(default_factory=list)        # (kind, Rect) transistor regions
    strips: list = field(default_factory=list)      # [Strip]
    gates: list = field(default_factory=list)       # [GateLine]
    channel: Channel | None = None
    lanes: list = field(default_factory=list)       # x of every gate and contact lane
    gate_lanes: set = field(default_factory=set)    # x of the lanes that carry a gate
    straight: set = field(default_factory=set)      # x of the gate lanes with straight N-to-P poly
    rows: list = field(default_factory=list)        # y of every li1 row (horizontal li1)
    implants: dict = field(default_factory=dict)    # "NSDM" / "PSDM" -> [Rect]
    npc: Rect | None = None


class LayoutError(ValueError):
    pass


def gate_to_contact(r) -> int:
    """Least gate centre to diffusion contact centre: half a gate, licon.11, half a contact."""
    return u(r["poly.1a"] / 2 + r["licon.11"] + r["licon.1"] / 2)


def channel_margin(r) -> int:
    """A cap edge to the nearest channel row: a poly contact keeps licon.14 from diffusion."""
    return u(r["licon.14"] + r["licon.1"] / 2)


def channel_of(caps: dict, rows_needed: int, cell: str, r=None) -> Channel:
    """The channel drawn from the height caps: rows at CHANNEL_ROW_PITCH from the N cap, as
    many as fit, centred in the space left; fails when fewer than `rows_needed` fit."""
    r = r or load_rules()
    if not caps or "N" not in caps or "P" not in caps:
        raise LayoutError(f"{cell}: the cell states no height caps")
    bottom = u(T.N_EDGE) + u(caps["N"])
    top = u(T.P_EDGE) - u(caps["P"])
    margin = channel_margin(r)
    pitch = u(T.CHANNEL_ROW_PITCH)
    span = top - bottom - 2 * margin
    count = span // pitch + 1 if span >= 0 else 0
    if count < max(1, rows_needed):
        raise LayoutError(f"{cell}: caps N {caps['N']} um and P {caps['P']} um leave a channel of "
                          f"{(top - bottom) / U:.3f} um, {count} li1 rows; the cell needs "
                          f"{max(1, rows_needed)}")
    # Centre the rows on the 0.005 um grid
    first = bottom + margin + (span - (count - 1) * pitch) // 2
    return Channel(bottom, top, [first + k * pitch for k in range(count)])


def _contacts(x: int, lo: int, hi: int, row: str, r) -> list[Rect]:
    """Contacts in [lo, hi] (the span their edges may take) at licon.1 + licon.2 pitch, packed
    from the rail side, so that a narrower finger holds a prefix of a wider one's contacts."""
    c = u(r["licon.1"])
    pitch = c + u(r["licon.2"])
    if hi - lo < c:
        raise LayoutError(f"diffusion span {lo / U:.3f}..{hi / U:.3f} um too short for a contact")
    n = (hi - lo - c) // pitch + 1
    if row == "N":
        return [Rect(x - c // 2, lo + k * pitch, x + c // 2, lo + k * pitch + c) for k in range(n)]
    return [Rect(x - c // 2, hi - k * pitch - c, x + c // 2, hi - k * pitch) for k in range(n)][::-1]


def _contact_span(row: str, w: int, signal: bool, r, H: int):
    """(lo, hi) that contact edges may take on a finger of height w in its row: licon.5c inside
    the diffusion, and a signal contact's li1 (li.5 past it) li.3 clear of the li1 rail. The li1
    may run past the diffusion edge toward the midline."""
    enc = u(r["licon.5c"])
    if row == "N":
        yb, yt = u(T.N_EDGE), u(T.N_EDGE) + w
    else:
        yb, yt = u(T.P_EDGE) - w, u(T.P_EDGE)
    lo, hi = yb + enc, yt - enc
    if signal:
        keep = u(T.RAIL_HALF) + u(r["li.3"]) + u(r["li.5"])
        if row == "N":
            lo = max(lo, keep)
        else:
            hi = min(hi, H - keep)
    return lo, hi


def build_frame(placement, circuit) -> Frame:
    """Diffusion, contacts, gate poly and the channel of a placement."""
    r = load_rules()
    H = u(T.CELL_HEIGHT)
    site = u(T.SITE_WIDTH)
    W = placement.sites * site
    ch = channel_of(circuit.caps, circuit.channel_rows, placement.cell, r)
    half_li = u(r["li.1"]) // 2
    half_poly = u(r["poly.1a"]) // 2
    end_cap = u(r["poly.8"])
    beyond_gate = half_poly + u(r["poly.7"])
    end_diff = u(r["licon.1"]) // 2 + u(r["licon.5a"])
    power = {T.GROUND_RAIL: "N", T.POWER_RAIL: "P"}
    ports = set(circuit.ports)

    # nets that live only in a shared diffusion between two fingers need no contact
    uses = {}
    for f in placement.fingers:
        for n in (f.src, f.drn):
            uses[n] = uses.get(n, 0) + 1
        uses[f.gate] = uses.get(f.gate, 0) + 100

    diffs, fets, strips, gates = [], [], [], []
    slots = placement.slots
    for row in ("N", "P"):
        for k, s in enumerate(slots):
            f = placement.finger(row, k)
            if f is None:
                continue
            X = s.site * site
            w = u(f.w)
            cap = u(circuit.caps[row])
            if w > cap:
                raise LayoutError(f"{placement.cell}: {f.name} ({f.w} um) is taller than the {row} cap "
                                  f"{circuit.caps[row]} um")
            y1, y2 = (u(T.N_EDGE), u(T.N_EDGE) + w) if row == "N" else (u(T.P_EDGE) - w, u(T.P_EDGE))
            left_shared = k > 0 and placement.shares(row, k - 1)
            right_shared = placement.shares(row, k)

            # Take the end offset of a cell edge or of an inner break
            lo_off = placement.edge_offset if k == 0 else placement.break_offset
            hi_off = placement.edge_offset if k == len(slots) - 1 else placement.break_offset
            x1 = X - (beyond_gate if left_shared else lo_off + end_diff)
            x2 = X + (beyond_gate if right_shared else hi_off + end_diff)
            diffs.append((row, Rect(x1, y1, x2, y2), f))
            fets.append((f.kind, Rect(X - half_poly, y1, X + half_poly, y2)))

            # Place the left end contact, and the shared or right end contact.
            spots = []
            if not left_shared:
                spots.append((X - lo_off, placement.left_net(row, k), w))
            if right_shared:
                neighbour = placement.finger(row, k + 1)
                net = placement.right_net(row, k)
                if not (uses.get(net, 0) == 2 and net not in ports):
                    spots.append((X + site // 2, net, min(w, u(neighbour.w))))
            else:
                spots.append((X + hi_off, placement.right_net(row, k), w))
            for cx, net, wc in spots:
                signal = net not in power
                cs = _contacts(cx, *_contact_span(row, wc, signal, r, H), row, r)

                # Draw the strip's li1 over the contacts the cap would hold, so it does not
                # change with the width.
                at_cap = _contacts(cx, *_contact_span(row, cap, signal, r, H), row, r)
                sy1 = at_cap[0].y1 - u(r["li.5"])
                sy2 = at_cap[-1].y2 + u(r["li.5"])
                if net in power:
                    if power[net] != row:
                        raise LayoutError(f"{placement.cell}: {net} on a {row} diffusion is not supported")
                    sy1, sy2 = (0, sy2) if row == "N" else (sy1, H)
                strips.append(Strip(row, cx, net, cs, Rect(cx - half_li, sy1, cx + half_li, sy2)))

    # Gate poly: straight through the channel where N and P gates are one net, else ended
    # poly.8 past the diffusion at the cap
    cap_n, cap_p = u(circuit.caps["N"]), u(circuit.caps["P"])
    n_end = (u(T.N_EDGE) - end_cap, u(T.N_EDGE) + cap_n + end_cap)
    p_end = (u(T.P_EDGE) - cap_p - end_cap, u(T.P_EDGE) + end_cap)
    for k, s in enumerate(slots):
        X = s.site * site
        fn, fp = s.column.n, s.column.p
        if fn is not None and fp is not None and fn.gate == fp.gate:
            gates.append(GateLine(k, "NP", X, fn.gate,
                                  Rect(X - half_poly, n_end[0], X + half_poly, p_end[1])))
            continue
        for row, f, (g1, g2) in (("N", fn, n_end), ("P", fp, p_end)):
            if f is not None:
                gates.append(GateLine(k, row, X, f.gate, Rect(X - half_poly, g1, X + half_poly, g2)))

    # Lanes every 0.24 um: gate lanes on the site edges, contact lanes on the li1 x-tracks
    lanes = list(range(site // 2, W - site // 2 + 1, site // 2))
    gate_lanes = {s.site * site for s in slots}
    straight = {gate.x for gate in gates if gate.straight}

    # li1 rows: the channel's, continued at the same pitch over the diffusion while they keep
    # li.3 from the li1 rails
    pitch = u(T.CHANNEL_ROW_PITCH)
    low_row = u(T.RAIL_HALF) + u(r["li.3"]) + half_li
    rows = list(ch.rows)
    y = ch.rows[0] - pitch
    while y >= low_row:
        rows.insert(0, y)
        y -= pitch
    y = ch.rows[-1] + pitch
    while y <= H - low_row:
        rows.append(y)
        y += pitch

    # One npc band over the channel rows, the full width, so that abutted cells' npc merge.
    grow = u(r["licon.1"]) // 2 + u(NPC_GROW)
    npc = Rect(0, ch.rows[0] - grow, W, ch.rows[-1] + grow)
    return Frame(placement.cell, W, H, diffs, fets, strips, gates, ch, lanes, gate_lanes, straight, rows,
                 logic_implants(W, H), npc)


def logic_implants(W: int, H: int) -> dict:
    """nsdm over the N half and psdm over the P half, each past its rail."""
    mid, over = u(T.MIDLINE), u(T.IMPLANT_OVER_RAIL)
    return {"NSDM": [Rect(0, -over, W, mid)], "PSDM": [Rect(0, mid, W, H + over)]}


def groups(count: int, pairs) -> list[list[int]]:
    """The indices 0 to count - 1 joined by `pairs` into groups, each in index order, the
    groups in the order of their first index."""
    parent = list(range(count))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i, j in pairs:
        parent[find(i)] = find(j)
    out = {}
    for i in range(count):
        out.setdefault(find(i), []).append(i)
    return sorted(out.values())


def island_gaps(frame) -> list:
    """(row, gap, left finger name, right finger name) for each pair of neighbouring diffusion
    islands of a row, the gap in Magic units; rectangles that touch or overlap are one island."""
    out = []

    # Check each diffusion
    for row, rect, f in frame.diffs:
        if row not in ("N", "P") or not isinstance(rect, Rect) or rect.x1 >= rect.x2 \
                or rect.y1 >= rect.y2 or not isinstance(getattr(f, "name", None), str):
            raise LayoutError(f"{frame.cell}: diffusion {getattr(f, 'name', f)!r} in row {row!r} "
                              f"is not a finger's rectangle in an N or P row: {rect!r}")
    for row in ("N", "P"):
        pieces = sorted(((rect, f) for r, rect, f in frame.diffs if r == row),
                        key=lambda piece: (piece[0].x1, piece[0].x2, piece[0].y1, piece[1].name))

        # Merge touching pieces into islands
        touching = [(i, j) for i in range(len(pieces)) for j in range(i + 1, len(pieces))
                    if pieces[i][0].gap(pieces[j][0]) <= 0]
        islands = [[pieces[i] for i in group] for group in groups(len(pieces), touching)]

        # Measure each gap from an island's right end to the next one's left end
        ends = sorted((min(r.x1 for r, _ in group), max(r.x2 for r, _ in group),
                       min(group, key=lambda piece: piece[0].x1)[1].name,
                       max(group, key=lambda piece: piece[0].x2)[1].name) for group in islands)
        for (_, x2, _, right_end), (x1, _, left_end, _) in zip(ends, ends[1:]):
            out.append((row, x1 - x2, right_end, left_end))
    return out
