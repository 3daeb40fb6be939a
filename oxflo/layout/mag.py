"""Magic .mag writer."""
from oxflo import template as T
from oxflo.layout.geometry import Rect, u
from oxflo.rules import load_rules

# Magic planes and the priority of each type in its plane (later wins)
PLANES = {
    "well": ["pwell", "nwell"],
    "active": ["ndiff", "pdiff", "psubdiff", "nsubdiff", "poly", "scnfet", "scpfet", "scpfethvt",
               "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont"],
    "locali": ["locali", "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali"],
    "metal1": ["metal1", "viali"],
}
CONTACTS = {"ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali"}
ORDER = ["nwell", "pwell", "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont", "scnfet",
         "scpfet", "scpfethvt", "ndiff", "pdiff", "ndiffc", "pdiffc", "poly", "polycont",
         "locali", "viali", "metal1"]
LAYER_TYPE = {"li": "locali", "po": "poly", "m1": "metal1"}


def decompose(shapes, priority):
    xs = sorted({v for _, r in shapes for v in (r.x1, r.x2)})
    ys = sorted({v for _, r in shapes for v in (r.y1, r.y2)})
    xi = {v: i for i, v in enumerate(xs)}
    yi = {v: i for i, v in enumerate(ys)}
    rank = {t: k for k, t in enumerate(priority)}
    cell = {}
    for t, r in shapes:
        for a in range(xi[r.x1], xi[r.x2]):
            for b in range(yi[r.y1], yi[r.y2]):
                cur = cell.get((a, b))
                if cur is None or rank[t] > rank[cur]:
                    cell[a, b] = t
    # horizontal strips per grid row
    strips = []
    for b in range(len(ys) - 1):
        a = 0
        while a < len(xs) - 1:
            t = cell.get((a, b))
            if t is None:
                a += 1
                continue
            a2 = a
            while a2 + 1 < len(xs) - 1 and cell.get((a2 + 1, b)) == t:
                a2 += 1
            strips.append([t, xs[a], ys[b], xs[a2 + 1], ys[b + 1]])
            a = a2 + 1
    # merge strips with equal x span stacked vertically
    merged = []
    open_ = {}
    for t, x1, y1, x2, y2 in strips:
        k = (t, x1, x2)
        if k in open_ and open_[k][4] == y1:
            open_[k][4] = y2
        else:
            if k in open_:
                merged.append(open_[k])
            open_[k] = [t, x1, y1, x2, y2]
    merged.extend(open_.values())
    return [(t, Rect(x1, y1, x2, y2)) for t, x1, y1, x2, y2 in merged]


def write_mag(frame, routing, circuit, extra=()) -> str:
    """extra: more (type, Rect) shapes (the tap cell's taps)."""
    W, H = frame.width, frame.height
    rules = load_rules()
    c = u(rules["ct.1"]) // 2          # half an mcon
    lab = u(rules["li.1"])             # label square on the wells
    shapes = []     # (magic type, Rect)
    nb = u(T.NWELL_BOTTOM)
    side = u(T.NWELL_OVER_SIDE)
    shapes.append(("nwell", Rect(-side, nb, W + side, H + u(T.NWELL_OVER_TOP))))
    if circuit.kind != "tap":
        shapes.append(("pwell", Rect(0, 0, W, nb)))
    rh = u(T.RAIL_HALF)
    for y in (0, H):
        shapes.append(("locali", Rect(0, y - rh, W, y + rh)))
        shapes.append(("metal1", Rect(0, y - rh, W, y + rh)))
        for tx in T.li_x_tracks(W / T.DBU_PER_UM):
            shapes.append(("viali", Rect(u(tx) - c, y - c, u(tx) + c, y + c)))
    for row, r, f in frame.diffs:
        shapes.append(("ndiff" if row == "N" else "pdiff", r))
    for kind, r in frame.fets:
        shapes.append((T.MAGIC_FET[kind], r))
    for gate in frame.gates:
        shapes.append(("poly", gate.poly))
    for st in frame.strips:
        shapes.append(("locali", st.strip))
        for c in st.contacts:
            shapes.append(("ndiffc" if st.row == "N" else "pdiffc", c))
    for net, lst in routing.shapes.items():
        for lay, r in lst:
            shapes.append((LAYER_TYPE[lay], r))
    for kind, net, r in routing.cuts:
        shapes.append((kind, r))
    shapes.extend(extra)
    out = {}
    for plane, prio in PLANES.items():
        mine = [(t, r) for t, r in shapes if t in prio]
        if not mine:
            continue
        for t, r in decompose(mine, prio):
            if t in CONTACTS and plane not in ("active", "locali") and t != "viali":
                continue
            if t in CONTACTS and plane == "locali" and t != "viali":
                continue      # written from the active plane
            if t == "viali" and plane == "metal1":
                continue      # written from the locali plane
            out.setdefault(t, []).append(r)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for t in ORDER:
        if t in out:
            lines.append(f"<< {t} >>")
            for r in sorted(out[t], key=lambda r: (r.y1, r.x1, r.y2, r.x2)):
                lines.append(f"rect {r.x1} {r.y1} {r.x2} {r.y2}")
    lines.append("<< labels >>")
    idx = {p: k + 1 for k, p in enumerate(circuit.ports)}
    for p in circuit.ports:
        d = circuit.directions[p]
        if p in routing.pins:
            r = routing.pins[p]
            lines.append(f"flabel locali s {r.x1} {r.y1} {r.x2} {r.y2} 0 FreeSans 200 0 0 0 {p}")
            lines.append(f"port {idx[p]} nsew signal {d}")
        elif p in ("VGND", "VPWR"):
            y = 0 if p == "VGND" else H
            lines.append(f"flabel metal1 s 0 {y - rh} {W} {y + rh} 0 FreeSans 200 0 0 0 {p}")
            cls = "ground" if p == "VGND" else "power"
            lines.append(f"port {idx[p]} nsew {cls} bidirectional abutment")
        elif p == "VPB":
            lines.append(f"flabel nwell s 0 {H - rh} {lab} {H - rh + lab} 0 FreeSans 200 0 0 0 VPB")
            lines.append(f"port {idx[p]} nsew power bidirectional")
        elif p == "VNB":
            lines.append(f"flabel pwell s 0 {rh} {lab} {rh + lab} 0 FreeSans 200 0 0 0 VNB")
            lines.append(f"port {idx[p]} nsew ground bidirectional")
        else:
            raise ValueError(f"{circuit.name}: port {p} has no pin shape")
    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {W} {H}")
    lines.append(f"string LEFclass CORE{' WELLTAP' if circuit.kind == 'tap' else ''}")
    lines.append(f"string LEFsite {T.SITE_NAME}")
    lines.append(f"string LEFsymmetry {T.SITE_SYMMETRY}")
    # implants: the rail strips and the halves, as mask-hints over what Magic grows itself
    for layer in ("NSDM", "PSDM"):
        coords = " ".join(f"{r.x1} {r.y1} {r.x2} {r.y2}" for r in frame.implants[layer])
        lines.append(f"string MASKHINTS_{layer} {coords}")
    if frame.npc is not None:
        # one npc band over the channel rows, the full width, so abutted cells' npc merge
        r = frame.npc
        lines.append(f"string MASKHINTS_NPC {r.x1} {r.y1} {r.x2} {r.y2}")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"
