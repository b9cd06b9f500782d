import os
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
SD = 0.36           # source and drain strip between gates
HEAD_GAP = 0.3      # diffusion edge to gate head
HEAD = 0.4          # gate head or bar height
ENDCAP = 0.15
IMPLANT = 0.2
RES_HEAD = 2.2      # poly beyond the resistor marker at each end

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("kf_core")


def snap(value):
    return round(value / GRID) * GRID


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def label(metal, x, y, text):
    top.shapes(layout.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def count(span, size, pitch):
    return max(1, int((span - size) / pitch + 1e-6) + 1)


def cuts(name, x1, y1, x2, y2, size, pitch):
    """Centred array of square cuts inside the box."""
    nx, ny = count(x2 - x1, size, pitch), count(y2 - y1, size, pitch)
    x0 = snap((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
    y0 = snap((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


# CONTACTS AND VIAS

def li_m1(x1, y1, x2, y2):
    """mcon row or column along an li shape, with its met1 cover."""
    horizontal = x2 - x1 > y2 - y1
    if horizontal:
        n = count(x2 - x1 - 0.12, 0.17, 0.36)
        xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
        span = (n - 1) * 0.36 + 0.17
        cuts("mcon", xc - span / 2, yc - 0.085, xc + span / 2, yc + 0.085, 0.17, 0.36)
        return box("met1", xc - span / 2 - 0.06, yc - 0.145, xc + span / 2 + 0.06, yc + 0.145)
    n = count(y2 - y1 - 0.12, 0.17, 0.36)
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    span = (n - 1) * 0.36 + 0.17
    cuts("mcon", xc - 0.085, yc - span / 2, xc + 0.085, yc + span / 2, 0.17, 0.36)
    return box("met1", xc - 0.145, yc - span / 2 - 0.06, xc + 0.145, yc + span / 2 + 0.06)


def via1(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met1", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    box("met2", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(x, y):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via12(x, y):
    via1(x, y)
    via2(x, y)


# DEVICES

def mos(x, y, w, l, nf, kind, lvt=False, heads="top", bar=True, head_span=None, sd=SD):
    """nf gates on one diffusion with every strip contacted up to met1. The gates are
    contacted above or below the diffusion, on one poly bar or on a head each."""
    pitch = l + sd
    length = nf * l + (nf + 1) * sd
    box("diff", x, y, x + length, y + w)
    box("psdm" if kind == "p" else "nsdm", x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)
    if lvt:
        box("lvtn", x - 0.3, y - 0.3, x + length + 0.3, y + w + 0.3)

    strips = []
    n = count(w - 0.16, 0.17, 0.34)
    span = (n - 1) * 0.34 + 0.17
    for k in range(nf + 1):
        xs = x + k * pitch
        xc = xs + sd / 2
        cuts("licon", xc - 0.085, y + w / 2 - span / 2, xc + 0.085, y + w / 2 + span / 2, 0.17, 0.34)
        half = max(span / 2 + 0.08, 0.2)
        li = box("li", xc - 0.085, y + w / 2 - half, xc + 0.085, y + w / 2 + half)
        m1 = li_m1(*li)
        strips.append((xs, xs + sd, m1))

    gates, head_boxes = [], []
    for i in range(nf):
        xg = x + sd + i * pitch
        if heads == "top":
            hy1, hy2 = y + w + HEAD_GAP, y + w + HEAD_GAP + HEAD
            box("poly", xg, y - ENDCAP, xg + l, hy2)
        else:
            hy1, hy2 = y - HEAD_GAP - HEAD, y - HEAD_GAP
            box("poly", xg, hy1, xg + l, y + w + ENDCAP)
        gates.append((xg, xg + l))
        head_boxes.append((xg, hy1, xg + l, hy2))

    if bar:
        heads_out = [gate_contact(head_boxes[0][0], hy1, head_boxes[-1][2], hy2, head_span)]
    else:
        heads_out = [gate_contact(*h, head_span) for h in head_boxes]
    return {"strips": strips, "gates": gates, "heads": heads_out, "box": (x, y, x + length, y + w)}


def gate_contact(x1, y1, x2, y2, span_max=None):
    """Poly bar or head with licons, npc, li and met1; returns the met1 box."""
    box("poly", x1, y1, x2, y2)
    n = count(min(x2 - x1 - 0.26, span_max or 1e9), 0.17, 0.34)
    span = (n - 1) * 0.34 + 0.17
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    cuts("licon", xc - span / 2, yc - 0.085, xc + span / 2, yc + 0.085, 0.17, 0.34)
    box("npc", xc - span / 2 - 0.1, yc - 0.185, xc + span / 2 + 0.1, yc + 0.185)
    li = box("li", xc - span / 2 - 0.08, yc - 0.085, xc + span / 2 + 0.08, yc + 0.085)
    return li_m1(*li)


def ring(x1, y1, x2, y2, kind, width=0.41):
    """Tap ring on the given outer box, with li and met1 all round. An n ring
    also draws its n-well."""
    w = width
    for bx in ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)):
        box("tap", *bx)
    implant = "nsdm" if kind == "n" else "psdm"
    for bx in ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)):
        box(implant, bx[0] - 0.13, bx[1] - 0.13, bx[2] + 0.13, bx[3] + 0.13)
    if kind == "n":
        box("nwell", x1 - 0.35, y1 - 0.35, x2 + 0.35, y2 + 0.35)
    c = w / 2
    for yc in (y1 + c, y2 - c):
        cuts("licon", x1 + 0.2, yc - 0.085, x2 - 0.2, yc + 0.085, 0.17, 0.34)
        li = box("li", x1 + c - 0.085, yc - 0.085, x2 - c + 0.085, yc + 0.085)
        li_m1(*li)
    for xc in (x1 + c, x2 - c):
        cuts("licon", xc - 0.085, y1 + w + 0.25, xc + 0.085, y2 - w - 0.25, 0.17, 0.34)
        box("li", xc - 0.085, y1 + c - 0.085, xc + 0.085, y2 - c + 0.085)
        cuts("mcon", xc - 0.085, y1 + w + 0.5, xc + 0.085, y2 - w - 0.5, 0.17, 0.36)
        box("met1", xc - 0.145, y1 + c - 0.145, xc + 0.145, y2 - c + 0.145)


def tap_strip(x1, y1, x2, y2, kind, metal=True):
    box("tap", x1, y1, x2, y2)
    box("nsdm" if kind == "n" else "psdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    horizontal = x2 - x1 > y2 - y1
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    if horizontal:
        n = count(x2 - x1 - 0.24, 0.17, 0.34)
        span = (n - 1) * 0.34 + 0.17
        cuts("licon", xc - span / 2, yc - 0.085, xc + span / 2, yc + 0.085, 0.17, 0.34)
        li = box("li", xc - span / 2 - 0.08, yc - 0.085, xc + span / 2 + 0.08, yc + 0.085)
    else:
        n = count(y2 - y1 - 0.24, 0.17, 0.34)
        span = (n - 1) * 0.34 + 0.17
        cuts("licon", xc - 0.085, yc - span / 2, xc + 0.085, yc + span / 2, 0.17, 0.34)
        li = box("li", xc - 0.085, yc - span / 2 - 0.08, xc + 0.085, yc + span / 2 + 0.08)
    return li_m1(*li) if metal else li


def res(x, y, w, length, segments=1, gap=0.6):
    """res_high_po as straight vertical segments, which LVS adds up once they are
    joined in series. Returns the met1 of each segment's (bottom, top) heads."""
    heads = []
    for s in range(segments):
        xs = x + s * (w + gap)
        box("poly", xs, y - RES_HEAD, xs + w, y + length + RES_HEAD)
        box("polyres", xs, y, xs + w, y + length)
        nslot = max(1, int((w - 0.16 + 0.52) / 0.71 + 1e-6))
        slots_span = nslot * 0.19 + (nslot - 1) * 0.52
        x0 = snap(xs + w / 2 - slots_span / 2)
        ends = []
        for y1, y2 in ((y - RES_HEAD, y - 0.2), (y + length + 0.2, y + length + RES_HEAD)):
            cy = (y1 + y2) / 2
            for k in range(nslot):
                box("licon", x0 + k * 0.71, cy - 1.0, x0 + k * 0.71 + 0.19, cy + 1.0)
            li = box("li", xs, cy - 1.08, xs + w, cy + 1.08)
            ends.append(li_m1(*li))
        heads.append(tuple(ends))
    x2 = x + segments * w + (segments - 1) * gap
    box("psdm", x - 0.2, y - RES_HEAD - 0.2, x2 + 0.2, y + length + RES_HEAD + 0.2)
    box("npc", x - 0.1, y - RES_HEAD - 0.1, x2 + 0.1, y + length + RES_HEAD + 0.1)
    grow = max(0.2, (1.27 - (x2 - x)) / 2)
    box("rpm", x - grow, y - RES_HEAD - 0.2, x2 + grow, y + length + RES_HEAD + 0.2)
    return heads


def in_series(heads, reverse, first_end):
    """Joins resistor segments end to end on met1, alternating between their bottom (0) and
    top (1) heads, and returns the segments in the order of the chain."""
    chain = heads[::-1] if reverse else list(heads)
    for i, (a, b) in enumerate(zip(chain, chain[1:])):
        end = first_end if i % 2 == 0 else 1 - first_end
        box("met1", min(a[end][0], b[end][0]), a[end][1], max(a[end][2], b[end][2]), a[end][3])
    return chain


def mim(x, y, size=44.6, strips=(2.0, 22.0, 42.0)):
    """cap_mim_m3_1 with its met3 bottom plate. The top plate is reached by
    via3 rows under a few met4 strips rather than a full met4 sheet, because
    Magic adds the met4-to-met3 overlap across the plate as wiring capacitance.
    Returns the x centres of the strips."""
    box("met3", x - 0.3, y - 0.3, x + size + 0.3, y + size + 0.3)
    box("capm", x, y, x + size, y + size)
    centres = []
    for offset in strips:
        xc = x + offset
        cuts("via3", xc - 0.1, y + 0.6, xc + 0.1, y + size - 0.6, 0.2, 2.0)
        box("met4", xc - 0.3, y + 0.4, xc + 0.3, y + size - 0.4)
        centres.append(xc)
    return centres


def hwire(layer, x1, x2, y, width):
    return box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    return box(layer, x - width / 2, y1, x + width / 2, y2)


def centre(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


# FLOORPLAN
# x = 0 is the axis of symmetry, the p half (d1p, oap) is on the left.
Y_VSS, Y_VCM, Y_VBN = 0.0, 1.0, 2.0
TRUNK = 42.5                 # d1p and d1n risers on met3
PAIR_NF, PAIR_L, PAIR_W = 18, 4.0, 25.0
UPPER = "ABBABAAB"           # instance order, A = p side (sump, d1p)
LOWER = "BAABABBA"
DRAIN = {"A": "d1p", "B": "d1n"}
GATE = {"A": "sump", "B": "sumn"}
MARGIN = 0.6                 # diffusion or poly to the inner edge of a tap
TAP = 0.41
REACH = {"oap": 46.8, "oan": 46.8, "sap": 79.6, "san": 79.6, "sbp": 85.4, "sbn": 85.4}


def side_x(s, inner, outer):
    """Left edge of a shape spanning [inner, outer] from the axis on side s."""
    return inner if s > 0 else -outer


def inner_strip(device, s):
    return device["strips"][0] if s > 0 else device["strips"][-1]


def outer_strip(device, s):
    return device["strips"][-1] if s > 0 else device["strips"][0]


def strip_x(strip):
    return (strip[0] + strip[1]) / 2


def ring_strip(x1, x2, y, kind, metal=True):
    """Tap across a ring from side to side, joined to the ring's li and met1."""
    tap_strip(x1 + TAP, y, x2 - TAP, y + TAP, kind, metal)
    yc = y + TAP / 2
    box("li", x1 + 0.12, yc - 0.085, x1 + 0.9, yc + 0.085)
    box("li", x2 - 0.9, yc - 0.085, x2 - 0.12, yc + 0.085)
    if metal:
        box("met1", x1 + 0.06, yc - 0.145, x2 - 0.06, yc + 0.145)


def draw():
    d1_points = {}

    # NMOS LOADS AND CMFB DIODE
    # The cmfb halves and the diode are built from one W = 4 unit, so their 3/4 ratio is a
    # count. The vbn half is the W = 3 geometry of the vbn diode in kf_bias.
    ring_y1 = 3.0
    unit_y = ring_y1 + TAP + MARGIN + ENDCAP
    load_in, load_len = 12.86, 20.72
    column = [("C", 4)] * 3 + [("D", 3)] + [("C", 4)] * 3
    pitch = HEAD_GAP + HEAD + 0.5

    # Each stack has a p-tap across it halfway up, so that no n-diffusion is more than
    # 15 um from a tap (LU.2). It is li only, so the drain wire passes over it.
    def stack_units(x0, widths, split):
        units, y, tap_y = [], unit_y, None
        for k, w in enumerate(widths):
            if k == split:
                tap_y = y - 0.5 + 0.4
                y = tap_y + TAP + 0.5 + ENDCAP
            units.append(mos(x0, y, w, 20, 1, "n", heads="top", head_span=2.0))
            y += w + pitch
        return units, y - pitch + HEAD_GAP + HEAD, tap_y

    def stack_tap(units, tap_y, x_source):
        x1, x2 = units[0]["box"][0] + 0.1, units[0]["box"][2] - 0.1
        li = tap_strip(x1, tap_y, x2, tap_y + TAP, "p", metal=False)
        yc = (li[1] + li[3]) / 2
        box("li", x_source - 0.085, yc - 0.085, x_source + 0.085, yc + 0.085)
        cuts("mcon", x_source - 0.085, yc - 0.085, x_source + 0.085, yc + 0.085, 0.17, 0.36)
        box("met1", x_source - 0.145, yc - 0.145, x_source + 0.145, yc + 0.145)

    loads, load_taps = {}, {}
    for s in (-1, 1):
        loads[s], load_top, load_taps[s] = stack_units(side_x(s, load_in, load_in + load_len), [w for _, w in column], 3)
    dio, dio_top, dio_tap = stack_units(-10.36, [4] * 8, 4)
    ring_x = load_in + load_len + MARGIN + TAP
    ring_y2 = max(load_top, dio_top) + MARGIN + TAP
    ring(-ring_x, ring_y1, ring_x, ring_y2, "p")
    y_cmfb = ring_y2 + 0.6
    for xv in (-30.0, 30.0):
        vwire("met1", xv, Y_VSS, ring_y1 + 0.3, 0.3)
        via1(xv, Y_VSS)

    for s in (-1, 1):
        drain = "d1p" if s < 0 else "d1n"
        units = loads[s]
        d_strip = [outer_strip(u, s) for u in units]
        xd, xs = strip_x(d_strip[0]), strip_x(inner_strip(units[0], s))
        vwire("met1", xd, d_strip[0][2][1], d_strip[-1][2][3], 0.29)
        vwire("met1", xs, ring_y1 + 0.1, ring_y2 - 0.1, 0.29)
        stack_tap(units, load_taps[s], xs)
        xg = (units[0]["gates"][0][0] + units[0]["gates"][0][1]) / 2
        x_c, x_b = xg + 0.5 * s, xg - 0.5 * s
        middle = [k for k, (kind, _) in enumerate(column) if kind == "D"][0]
        for k, u in enumerate(units):
            via1(x_c if column[k][0] == "C" else x_b, centre(u["heads"][0])[1])
        vwire("met2", x_c, centre(units[0]["heads"][0])[1], y_cmfb + 0.2, 0.33)
        vwire("met2", x_b, Y_VBN - 0.2, centre(units[middle]["heads"][0])[1], 0.33)
        yd = (units[1]["box"][1] + units[1]["box"][3]) / 2
        via1(xd, yd)
        hwire("met2", min(xd, s * TRUNK), max(xd, s * TRUNK), yd, 0.4)
        via2(s * TRUNK, yd)
        d1_points.setdefault(drain, []).append(yd)

    xd, xs = strip_x(dio[0]["strips"][0]), strip_x(dio[0]["strips"][1])
    vwire("met1", xd, dio[0]["strips"][0][2][1], dio[-1]["heads"][0][3], 0.29)
    vwire("met1", xs, ring_y1 + 0.1, ring_y2 - 0.1, 0.29)
    stack_tap(dio, dio_tap, xs)
    for u in dio:
        h = u["heads"][0]
        box("met1", xd - 0.145, h[1], h[2], h[3])
    top_d = dio[-1]["heads"][0]
    via1(xd, top_d[1] + 0.16)
    vwire("met2", xd, top_d[1] + 0.16, y_cmfb + 0.2, 0.33)

    hwire("met2", -23.72 - 0.2, 23.72 + 0.2, Y_VBN, 0.4)
    label("met2", 0.0, Y_VBN, "vbn")

    # MIRROR ROW
    # Fingers as in the schematic (the tail is 4 x 12 um, not six 8 um units), so that the
    # extracted mirror ratios are the simulated ones. Tops are aligned for one vbp bar.
    y_m = y_cmfb + 1.0
    y_d = y_m + TAP + MARGIN
    row = [("tap", "sap", 1, 8), ("tbp", "sbp", 1, 8), ("srcp", "oap", 2, 12), ("tail", "tail", 4, 12),
           ("srcn", "oan", 2, 12), ("tbn", "sbn", 1, 8), ("tan", "san", 1, 8)]
    exits = {"tail": 6.0, "oap": 10.5, "oan": 10.5, "sbp": 8.0, "sbn": 8.0, "sap": 5.0, "san": 5.0}
    length = sum(nf * 4 + (nf + 1) * SD for _, _, nf, _ in row) + 0.8 * (len(row) - 1)
    x = -length / 2
    mirror_x = length / 2 + MARGIN + TAP
    m_top = y_d + 12 + HEAD_GAP + HEAD + MARGIN + TAP
    ring(-mirror_x, y_m, mirror_x, m_top, "n")
    label("met1", 0.0, y_m + 0.2, "vdd")
    bars = []
    drains = {}
    for name, net, nf, w in row:
        device = mos(x, y_d + 12 - w, w, 4, nf, "p", heads="top")
        right = x + (nf * 4 + (nf + 1) * SD) / 2 > 0
        for k, strip in enumerate(device["strips"]):
            source = (nf - k) % 2 == 0 if right else k % 2 == 0
            m1 = strip[2]
            if source:
                box("met1", m1[0], y_m + 0.1, m1[2], m1[3])
            else:
                via1(strip_x(strip), y_d + exits[net])
                drains.setdefault(net, []).append(strip_x(strip))
        bars.append(device["heads"][0])
        x += nf * 4 + (nf + 1) * SD + 0.8
    vbp = hwire("met1", bars[0][0], bars[-1][2], centre(bars[0])[1], 0.29)
    label("met1", 0.0, centre(vbp)[1], "vbp")
    for net, xs in drains.items():
        yn = y_d + exits[net]
        if net == "tail":
            hwire("met2", min(xs) - 0.2, max(xs) + 0.2, yn, 0.4)
        elif xs[0] < 0:
            hwire("met2", -REACH[net], max(xs) + 0.2, yn, 0.4)
        else:
            hwire("met2", min(xs) - 0.2, REACH[net], yn, 0.4)
    y_tail_low = y_d + exits["tail"]
    via2(0.0, y_tail_low)

    # PAIR WELL
    y_p = m_top + 0.35 + 1.5 + 0.35
    y_s = y_p + TAP + MARGIN + HEAD_GAP + HEAD
    y_l = y_s + 20 + MARGIN + TAP + MARGIN
    y_u = y_l + PAIR_W + HEAD_GAP + HEAD + MARGIN + TAP + MARGIN + HEAD + HEAD_GAP
    p_top = y_u + PAIR_W + MARGIN + TAP
    pair_len = PAIR_NF * PAIR_L + (PAIR_NF + 1) * SD
    p_x = pair_len / 2 + MARGIN + TAP
    ring(-p_x, y_p, p_x, p_top, "n")
    ring_strip(-p_x, p_x, y_s + 20 + MARGIN, "n")
    y_channel = y_l + PAIR_W + HEAD_GAP + HEAD + MARGIN
    ring_strip(-p_x, p_x, y_channel, "n", metal=False)
    box("lvtn", -p_x + TAP + 0.2, y_p + TAP + 0.2, p_x - TAP - 0.2, p_top - TAP - 0.2)

    def buses(strips, nets_of, levels):
        ends = {}
        for k, strip in enumerate(strips):
            net = nets_of(k)
            xc = strip_x(strip)
            via1(xc, levels[net])
            ends.setdefault(net, []).append(xc)
        hwire("met2", -p_x + 0.2, p_x - 0.2, levels["tail"], 0.4)
        via1(-p_x + 0.205, levels["tail"])
        via1(p_x - 0.205, levels["tail"])
        hwire("met2", -TRUNK, max(ends["d1p"]) + 0.2, levels["d1p"], 0.4)
        via2(-TRUNK, levels["d1p"])
        hwire("met2", min(ends["d1n"]) - 0.2, TRUNK, levels["d1n"], 0.4)
        via2(TRUNK, levels["d1n"])
        d1_points.setdefault("d1p", []).append(levels["d1p"])
        d1_points.setdefault("d1n", []).append(levels["d1n"])

    # CM steering pair, gates on vbn
    steer_len = 16 * 2 + 17 * SD
    steer = mos(-steer_len / 2, y_s, 20, 2, 16, "p", lvt=True, heads="bottom")
    steer_nets = {1: "d1p", 3: "d1p", 13: "d1p", 15: "d1p", 5: "d1n", 7: "d1n", 9: "d1n", 11: "d1n"}
    levels = {"d1n": y_s + 4, "tail": y_s + 10, "d1p": y_s + 16}
    buses(steer["strips"], lambda k: steer_nets.get(k, "tail"), levels)
    via2(0.0, levels["tail"])
    vwire("met3", 0.0, y_tail_low, levels["tail"], 0.5)
    label("met2", 6.0, levels["tail"], "xota/xstage1/tail")
    y_vbn_bar = centre(steer["heads"][0])[1]
    via12(-2.0, y_vbn_bar)
    via2(-2.0, Y_VBN)
    vwire("met3", -2.0, Y_VBN, y_vbn_bar, 0.5)

    # INPUT PAIR
    # Every instance has two 25 um fingers in each row, not two 50 um fingers, because
    # every p+ diffusion must lie within 15 um of an n-tap (LU.3). The rows swap A and B
    # for a common centroid in both directions. All gates are contacted in the channel
    # between the rows, whose tap has li only so that the gate stubs cross it on met1.
    y_sumn, y_sump = y_channel - 0.25, y_channel + 0.66
    sum_x = {"sump": [], "sumn": []}
    for name, y_row, pattern, side in (("lower", y_l, LOWER, "top"), ("upper", y_u, UPPER, "bottom")):
        pair = mos(-pair_len / 2, y_row, PAIR_W, PAIR_L, PAIR_NF, "p", lvt=True, heads=side, bar=False)

        def pair_net(k, pattern=pattern):
            if k % 2 == 1 or k in (0, PAIR_NF):
                return "tail"
            return DRAIN[pattern[k // 2 - 1]]

        # each drain has one row whose bus runs next to the gate channel
        levels = {"d1n": y_row + 4, "tail": y_row + 12.5, "d1p": y_row + 21}
        buses(pair["strips"], pair_net, levels)
        offset = 1.0 if name == "lower" else -1.0
        for f in range(1, PAIR_NF - 1):
            letter = pattern[(f - 1) // 2]
            gate = GATE[letter]
            hy = centre(pair["heads"][f])[1]
            xs = (pair["gates"][f][0] + pair["gates"][f][1]) / 2 + offset
            yb = y_sump if gate == "sump" else y_sumn
            vwire("met1", xs, min(hy, yb), max(hy, yb), 0.33)
            via1(xs, yb)
            sum_x[gate].append(xs)
        # dummies: gate tied to the outer source strip on li, so LVS drops them
        for f, k in ((0, 0), (PAIR_NF - 1, PAIR_NF)):
            xc = strip_x(pair["strips"][k])
            hx, hy = centre(pair["heads"][f])
            if side == "top":
                box("li", xc - 0.085, y_row + PAIR_W - 0.5, xc + 0.085, hy + 0.085)
            else:
                box("li", xc - 0.085, hy - 0.085, xc + 0.085, y_row + 0.5)
            box("li", min(xc, hx) - 0.085, hy - 0.085, max(xc, hx) + 0.085, hy + 0.085)

    hwire("met2", -49.0, max(sum_x["sumn"]) + 0.2, y_sumn, 0.4)
    hwire("met2", min(sum_x["sump"]) - 0.2, 49.0, y_sump, 0.4)
    label("met2", -44.0, y_sumn, "sumn")
    label("met2", 44.0, y_sump, "sump")

    # CMFB BUS AND BOTTOM RAILS
    hwire("met2", -76.3, 76.3, y_cmfb, 0.4)
    hwire("met2", -87.0, 87.0, Y_VCM, 0.4)
    hwire("met2", -90.0, 90.0, Y_VSS, 0.6)
    label("met2", 0.0, Y_VCM, "vcm")
    label("met2", 0.0, Y_VSS, "vss")

    # SIDE BANDS
    for s in (-1, 1):
        p = s < 0
        out = "oap" if p else "oan"
        sa, sb = ("sap", "sbp") if p else ("san", "sbn")

        # STAGE 2 COMMON-SOURCE DEVICE
        cs_in = 45.02
        cs = mos(side_x(s, cs_in, cs_in + 3.08), 4.5, 10, 1, 2, "n", heads="top")
        cs_left = side_x(s, cs_in - 1.01, cs_in + 3.08 + 1.01)
        ring(cs_left, 3.49, cs_left + 3.08 + 2.02, 15.81, "p")
        for k in (0, 2):
            m1 = cs["strips"][k][2]
            box("met1", m1[0], 3.6, m1[2], m1[3])
        xcs = strip_x(cs["strips"][1])
        vwire("met1", s * 46.5, Y_VSS, 3.6, 0.3)
        via1(s * 46.5, Y_VSS)
        via12(xcs, 9.5)
        bar = centre(cs["heads"][0])
        via1(bar[0], bar[1])
        hwire("met2", min(bar[0], s * TRUNK), max(bar[0], s * TRUNK), bar[1], 0.4)
        via2(s * TRUNK, bar[1])
        d1_points.setdefault("d1p" if p else "d1n", []).append(bar[1])
        y_out = y_d + exits[out]
        via2(s * 46.5, y_out)
        vwire("met3", xcs, 9.5, y_out + 1.0, 0.5)
        box("met3", min(xcs, s * 46.5) - 0.25, y_out - 0.25, max(xcs, s * 46.5) + 0.25, y_out + 0.25)
        via3(xcs, y_out + 1.0)
        label("met2", s * 45.0, y_out, out)

        # NULLING RESISTOR, FIVE SEGMENTS OF 22 UM
        rz = res(side_x(s, 50.55, 60.0), 5.0, 1.41, 22.0, segments=5)
        rz = in_series(rz, reverse=not p, first_end=0)
        zx, zy = centre(rz[0][1])
        mim_y = y_out + 3.0
        via12(zx, zy)
        vwire("met3", zx, zy, mim_y, 0.5)
        dx, dy = centre(rz[-1][0])
        via1(dx, dy)
        hwire("met2", min(dx, s * TRUNK), max(dx, s * TRUNK), dy, 0.4)
        via2(s * TRUNK, dy)
        d1_points.setdefault("d1p" if p else "d1n", []).append(dy)

        # MILLER CAPACITOR, TOP PLATE ON THE OUTPUT
        mim_x = side_x(s, 45.2, 89.8)
        plates = mim(mim_x, mim_y)
        y_plate = y_out + 1.0
        box("met4", min(xcs, plates[0], plates[-1]) - 0.3, y_plate - 0.25,
            max(xcs, plates[0], plates[-1]) + 0.3, y_plate + 0.25)
        for xp in plates:
            vwire("met4", xp, y_plate, mim_y + 0.5, 0.6)

        # CMFB PAIR, SENSE AND REFERENCE DEVICES IN THEIR OWN WELLS
        for name, inner, source, gate in (("sense", 72.5, sa, "sensep" if p else "sensen"),
                                          ("ref", 81.6, sb, "vcm")):
            well_x = side_x(s, inner, inner + 7.1)
            device = mos(well_x + 1.01, 6.0, 10, 2, 2, "p", lvt=True, heads="top")
            ring(well_x, 4.99, well_x + 7.1, 17.71, "n")
            for k in (0, 2):
                m1 = device["strips"][k][2]
                box("met1", m1[0], 5.1, m1[2], m1[3])
            label("met1", well_x + 0.2, 10.0, "xota/xcmfb/" + source)
            xc = strip_x(device["strips"][1])
            bar = centre(device["heads"][0])
            via1(xc, 11.0)
            if name == "sense":
                vwire("met2", xc, 11.0, y_cmfb + 0.2, 0.33)
                label("met1", bar[0], bar[1], gate)
                drop = well_x + 0.2 if p else well_x + 6.9
            else:
                vwire("met2", xc, Y_VBN, 11.0, 0.33)
                via1(xc, Y_VBN)
                vwire("met1", xc, Y_VSS, Y_VBN, 0.3)
                via1(xc, Y_VSS)
                xb = bar[0] + 1.2 * s
                via1(xb, bar[1])
                vwire("met2", xb, Y_VCM, bar[1], 0.33)
                via1(xb, Y_VCM)
                drop = well_x + 3.55
            via1(drop, 17.5)
            vwire("met2", drop, 17.5, y_d + exits[source] + 0.2, 0.33)

        # DEGENERATION RESISTOR, TEN SEGMENTS OF 13.25 UM, BESIDE ITS PAIR
        rd = res(side_x(s, 62.0, 70.9), 5.0, 0.35, 13.25, segments=10)
        rd = in_series(rd, reverse=not p, first_end=1)
        outer_end, inner_end = rd[0][0], rd[-1][0]
        ey = centre(outer_end)[1]
        box("met1", min(outer_end[0], s * 72.705), ey - 0.15, max(outer_end[2], s * 72.705), ey + 0.15)
        vwire("met1", s * 72.705, ey - 0.15, 5.6, 0.29)
        ex, ey = centre(inner_end)
        via1(ex, ey)
        hwire("met2", min(ex, s * 81.805), max(ex, s * 81.805), ey, 0.33)
        vwire("met2", s * 81.805, ey, 5.8, 0.33)
        via1(s * 81.805, 5.8)

        # PSEUDO-RESISTOR BESIDE ITS SUMMING NODE
        y_sum = y_sumn if p else y_sump
        ps_len = 1 + 2 * SD
        ps_x = side_x(s, 46.0, 46.0 + ps_len)
        pseudo = mos(ps_x, y_sum - 0.21, 0.42, 1, 1, "p", heads="top")
        ring(ps_x - 1.01, y_sum - 1.22, ps_x + ps_len + 1.01, y_sum + 0.21 + HEAD_GAP + HEAD + MARGIN + TAP, "n")
        via1(strip_x(inner_strip(pseudo, s)), y_sum)
        bar = pseudo["heads"][0]
        fx = strip_x(outer_strip(pseudo, s))
        box("met1", fx - 0.145, y_sum, fx + 0.145, bar[3])
        box("met1", ps_x - 1.0, bar[1], ps_x + ps_len + 1.0, bar[3])
        label("met1", ps_x - 0.8, y_sum, "fbp" if p else "fbn")

    # D1 TRUNKS
    for s, net in ((-1, "d1p"), (1, "d1n")):
        vwire("met3", s * TRUNK, min(d1_points[net]) - 0.25, max(d1_points[net]) + 0.25, 0.5)


if __name__ == "__main__":
    draw()
    write("build/gds/kf_core.gds")
