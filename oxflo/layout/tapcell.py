"""Tap cell geometry."""
from oxflo import template as T
from oxflo.layout.geometry import Frame, LayoutError, Rect, u


def tap_frame(cell: str, rules):
    W, H = u(T.SITE_WIDTH), u(T.CELL_HEIGHT)
    x = u(T.li_x_tracks(T.SITE_WIDTH)[0])
    c = u(rules["licon.1"]) // 2
    enc = u(rules["licon.7"])

    # size each tap: 0.17 um wide, tall enough for nsd.10b / psd.10b
    need = rules["nsd.10b"] / rules["licon.1"]
    h = max(2 * c + 2 * enc, u(-(-need // T.GRID) * T.GRID))
    if h % 2:
        h += 1

    # place the ptap on track 1 and the ntap on track 7, each tied to its rail by li1
    shapes, taps = [], {}
    for j, tap, cont, y_rail in ((1, "psubdiff", "psubdiffcont", 0), (T.M1_TRACKS - 2, "nsubdiff", "nsubdiffcont", H)):
        y = u(T.track_y(j))
        taps[tap] = Rect(x - c, y - h // 2, x + c, y + h // 2)
        shapes.append((tap, taps[tap]))
        shapes.append((cont, Rect(x - c, y - c, x + c, y + c)))
        le = u(rules["li.5"])
        if y_rail == 0:
            shapes.append(("locali", Rect(x - c, 0, x + c, y + c + le)))
        else:
            shapes.append(("locali", Rect(x - c, y - c - le, x + c, H)))

    frame = Frame(cell, W, H, implants=tap_implants(cell, W, H, taps, rules))
    return frame, shapes


def tap_implants(cell, W, H, taps, rules):
    """nsdm and psdm rectangles: the rail strips every cell carries, and each tap's own implant
    between its strip and the midline."""
    over = u(T.IMPLANT_OVER_RAIL)
    mid = u(T.MIDLINE)
    ptap, ntap = taps["psubdiff"], taps["nsubdiff"]
    p_low = ptap.y1 - u(rules["psd.5b"])
    n_high = ntap.y2 + u(rules["nsd.5b"])

    # keep nsdm.1 / psdm.1 from a logic neighbour's implant across the midline
    n_low = mid + u(rules["nsdm.1"])
    p_high = mid - u(rules["psdm.1"])
    implants = {
        "NSDM": [Rect(0, -over, W, p_low), Rect(0, n_low, W, n_high)],
        "PSDM": [Rect(0, p_low, W, p_high), Rect(0, n_high, W, H + over)],
    }

    # check each rectangle's height against the implant width rule
    for layer, rects in implants.items():
        least = u(rules["nsdm.2" if layer == "NSDM" else "psdm.2"])
        for r in rects:
            if r.y2 - r.y1 < least:
                raise LayoutError(f"{cell}: {layer} {r.y1 / T.DBU_PER_UM:.3f}..{r.y2 / T.DBU_PER_UM:.3f} um "
                                  f"is narrower than {least / T.DBU_PER_UM} um")
    if ntap.y1 - u(rules["nsd.5b"]) < n_low or ptap.y2 + u(rules["psd.5b"]) > p_high:
        raise LayoutError(f"{cell}: a tap's implant reaches the midline's implant spacing")
    return implants
