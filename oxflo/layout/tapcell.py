"""The tap cell's geometry: a p+ tap tied to VGND and an n+ tap in the nwell tied to VPWR.

In: the rule table. Out: a `Frame` one site wide with no devices, and the tap shapes in
Magic's layer names (psubdiff, psubdiffcont, nsubdiff, nsubdiffcont, locali). The taps sit on
the li1 x track at the middle of the site, their contacts on track rows 1 and 7.
"""
from oxflo import template as T
from oxflo.layout.geometry import Frame, Rect, u


def tap_frame(cell: str, rules):
    W, H = u(T.SITE_WIDTH), u(T.CELL_HEIGHT)
    x = u(T.li_x_tracks(T.SITE_WIDTH)[0])
    c = u(rules["licon.1"]) // 2
    enc = u(rules["licon.7"])
    # a tap 0.17 um wide needs this height to meet nsd.10b / psd.10b
    need = rules["nsd.10b"] / rules["licon.1"]
    h = max(2 * c + 2 * enc, u(-(-need // T.GRID) * T.GRID))
    if h % 2:
        h += 1
    shapes = []
    for j, tap, cont, y_rail in ((1, "psubdiff", "psubdiffcont", 0), (T.M1_TRACKS - 2, "nsubdiff", "nsubdiffcont", H)):
        y = u(T.track_y(j))
        shapes.append((tap, Rect(x - c, y - h // 2, x + c, y + h // 2)))
        shapes.append((cont, Rect(x - c, y - c, x + c, y + c)))
        le = u(rules["li.5"])
        if y_rail == 0:
            shapes.append(("locali", Rect(x - c, 0, x + c, y + c + le)))
        else:
            shapes.append(("locali", Rect(x - c, y - c - le, x + c, H)))
    fr = Frame(cell, W, H, [], [], [], [], [])
    return fr, shapes
