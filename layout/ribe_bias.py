# ribe_bias layout from the SG13_dev PCells; writes build/gds/ribe_bias.gds
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ribe_bias.py
import os
import pya

# device sizes (um), as in cells/ribe_bias.spice
FINGER = 2.0                  # mirror and replica finger width
MIRROR_L = 0.3                # pmos mirrors, sg13_lv_pmos
MIRROR_UNIT = 6               # fingers of XPD (XPC); XOP is ten units, XPA two, XOA twenty
REPLICA_L = 0.45              # XMR and XMRA, sg13_hv_nmos, as the switch
REPLICA_UNITS = "AABAABABABAABAA"   # two fingers a unit, B for XMR (vbias), A for XMRA (vbias_aux)
CORE_L = 0.45
XM_W = 1.0                    # XM1 and XM2 finger
XMA_W = 1.2                   # XMA finger
RC_W, RC_L = 1.0, 34.0        # XRC, rppd
CAP_SIDE = 25.8               # XCB1 and XCA1, cap_cmim w = l
LOGIC_L = 0.13

# lv nmos below the channel: name, w, ng, l, strip nets left to right, gate
NMOS = [
    ("XS3", 1.0, 1, 0.5, ["pgate", "kick"], "sense"),
    ("XS4", 1.0, 1, LOGIC_L, ["kick", "vss"], "en_main"),
    ("XSA", 16.0, 8, LOGIC_L, ["vss", "tail_aux"] * 4 + ["vss"], "en_aux"),
    ("XSB", 2.0, 1, LOGIC_L, ["vbias", "vss"], "en_n"),
    ("XND", 1.0, 1, LOGIC_L, ["vbias_aux", "vss"], "range_n"),
    ("XNDS", 1.0, 1, LOGIC_L, ["vbias_aux", "vss"], "en_n"),
    ("XNS", 0.5, 1, LOGIC_L, ["en_n", "vss"], "en"),
    ("XNM", 1.0, 1, LOGIC_L, ["en_main", "vss"], "en_n"),
    ("XNI", 0.5, 1, LOGIC_L, ["range_n", "vss"], "range"),
    ("XNE1", 0.5, 1, LOGIC_L, ["en_aux", "vss"], "range_n"),
    ("XNE2", 0.5, 1, LOGIC_L, ["en_aux", "vss"], "en_n"),
    ("XNK", 0.5, 1, LOGIC_L, ["bank", "vss"], "range_n"),
]
# hv nmos beside the replicas: the constant-gm group with a dummy at each end, then XS2
CORE_GROUP = [
    ("dummy", XM_W, 1, ["vss", "vss"], "vss"),
    ("XMA", 2 * XMA_W, 2, ["tail_aux", "gate_aux", "tail_aux"], "core"),
    ("XM2", 2 * XM_W, 2, ["tail", "pgate", "tail"], "core"),
    ("XM1", XM_W, 1, ["vss", "core"], "core"),
    ("XM2", 2 * XM_W, 2, ["tail", "pgate", "tail"], "core"),
    ("XMA", 2 * XMA_W, 2, ["tail_aux", "gate_aux", "tail_aux"], "core"),
    ("dummy", XM_W, 1, ["vss", "vss"], "vss"),
    ("XS2", 1.0, 1, ["sense", "vss"], "core"),
]
# lv pmos on vlocal_p above the channel
PMOS = [
    ("XS1", 0.5, 1, 10.0, ["sense", "vlocal_p"], "vss"),
    ("XOFF", 1.0, 1, LOGIC_L, ["gate_aux", "vlocal_p"], "en_aux"),
    ("XSP", 1.0, 1, LOGIC_L, ["pgate", "vlocal_p"], "en_main"),
    ("XPS", 1.0, 1, LOGIC_L, ["en_n", "vlocal_p"], "en"),
    ("XPM", 2.0, 1, LOGIC_L, ["en_main", "vlocal_p"], "en_n"),
    ("XPI", 1.0, 1, LOGIC_L, ["range_n", "vlocal_p"], "range"),
    ("XPE1", 2.0, 1, LOGIC_L, ["nor_mid", "vlocal_p"], "range_n"),
    ("XPE2", 2.0, 1, LOGIC_L, ["en_aux", "nor_mid"], "en_n"),
    ("XPK", 1.0, 1, LOGIC_L, ["bank", "vlocal_p"], "range_n"),
]
# channel tracks, bottom up
TRACKS = ["vss", "tail", "tail_aux", "kick", "sense", "core", "pgate", "gate_aux", "vbias", "vbias_aux",
          "en", "en_n", "en_main", "en_aux", "range", "range_n", "nor_mid", "bank"]
PORTS = ["en", "range", "vbias", "vbias_aux", "en_main", "en_aux", "bank"]

# floorplan (um)
CENTRE_GAP = 8.0       # between the two mirror halves, holds their five lines down to the channel
CENTRE_LINES = ["vbias_aux", "pgate", "core", "gate_aux", "vbias"]   # left to right, pgate left of core
CENTRE_PITCH = 1.6
ZONE = 2.6             # at a mirror row's inner end: gate and band stacks up to Metal3
ROW_PITCH = 5.6        # mirror rows
TAP_GAP = 0.4          # between abutting tap PCells, whose contacts come closer than Cnt.b
ACTIVE_TAP = 1.0       # active to its tap row
TAP_L = 1.0            # tap row height
STRAP_W = 2.0          # vlocal strap at a half's outer end, Metal1 and Metal2
RING_W = 1.0           # ptap guard ring around the nmos, on vss
DEVICE_GAP = 1.2       # between neighbouring small devices
GROUP_GAP = 2.0        # between the groups of a row
PAD = 0.31             # gate pad, Metal1 over one contact and one Via1
PAD_OFF = 0.45         # gate pad centre left of the active
VLINE = 0.29           # Metal2 line from a terminal to its track
TRACK_W, TRACK_SPACE = 0.3, 0.4
# the replica currents (0.66 mA into XMRA at ff_cold) run along these, so they are wide enough
# for the kit's 2 mA/um and 0.4 mA a via
WIDE = {"vbias": 1.0, "vbias_aux": 1.0}
CHANNEL_GAP = 1.2      # last track to the rows above and below
M4_LINE = 0.6          # Metal4 lines into the channel
TM1_W = 1.64           # TopMetal1 width and space
WIDE_SP = 0.6
BAND = (0.25, 0.85, 1.15, 1.75)   # drain bands over a 2 um active, Metal2: first band, second band
GATE_BAR = 0.8

GDS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
       "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125,
       "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134, "NWell": 31, "ThickGateOx": 44, "MIM": 36,
       "PolyRes": 128, "pSD": 14}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
CUT = {"Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
       "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5)}   # size, space, enclosure

GRID = 0.005
if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("no SG13_dev library: set KLAYOUT_PATH to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ribe_bias")
half = ly.create_cell("ribe_bias_half")   # vlocal_n mirror half as drawn; the vlocal_p half is its mirror image
target = [top]


def snap(v):
    return round(v / GRID) * GRID


def B(x0, y0, x1, y1):
    return pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def draw(layer, b, cell=None):
    (cell or target[0]).shapes(ly.layer(GDS[layer], 0)).insert(b)
    return b


def cuts(name, b):
    size, space, enc = CUT[name]
    n = [int((extent - 2 * enc + space) / (size + space) + 1e-6) for extent in (b.width(), b.height())]
    if min(n) < 1:
        raise ValueError(f"no {name} fits in {b}")
    x0 = snap(b.center().x - (n[0] * size + (n[0] - 1) * space) / 2)
    y0 = snap(b.center().y - (n[1] * size + (n[1] - 1) * space) / 2)
    for i in range(n[0]):
        for j in range(n[1]):
            x, y = snap(x0 + i * (size + space)), snap(y0 + j * (size + space))
            draw(name, B(x, y, x + size, y + size))


def stack(b, lo, hi, cut_box=None):
    for level in range(lo, hi + 1):
        draw(METALS[level], b)
    for level in range(lo, hi):
        cuts(VIAS[level], cut_box or b)
    return b


def drawn_as_asked(name, cell, params):
    """Stop where a PCell quietly draws another size than the one asked for."""
    def boxes(layer):
        region = pya.Region(cell.begin_shapes_rec(ly.layer(GDS[layer], 0))).merged()
        return [p.bbox().to_dtype(ly.dbu) for p in region.each()]
    want = {k: float(v.rstrip("u")) for k, v in params.items() if k in ("w", "l", "ng")}
    if name in ("nmos", "pmos", "nmosHV"):
        fingers = boxes("GatPoly")
        got = {"l": fingers[0].width(), "ng": len(fingers), "w": len(fingers) * boxes("Activ")[0].height()}
    elif name == "rppd":
        got = {"w": boxes("PolyRes")[0].width(), "l": boxes("PolyRes")[0].height()}
    elif name == "cmim":
        got = {"w": boxes("MIM")[0].width(), "l": boxes("MIM")[0].height()}
    else:
        return
    for key, value in want.items():
        if abs(got[key] - value) > 0.005 * value:
            raise ValueError(f"{name} with {key}={params[key]} is drawn with {key}={got[key]:g}")


def device(name, x, y, rot=0, **params):
    """Place a PCell; return its placed box and a function giving its merged shapes on a layer."""
    cell = ly.create_cell(name, "SG13_dev", dict(params))
    drawn_as_asked(name, cell, params)
    t = pya.DCplxTrans(1, rot, False, snap(x), snap(y))
    target[0].insert(pya.DCellInstArray(cell.cell_index(), t))

    def shapes(layer):
        region = pya.Region(cell.begin_shapes_rec(ly.layer(GDS[layer], 0)))
        boxes = [p.bbox().to_dtype(ly.dbu).transformed(t) for p in region.merged().each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))
    return cell.dbbox().transformed(t), shapes


def pcell_box(name, rot=0, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    return cell.dbbox().transformed(pya.DCplxTrans(1, rot, False, 0, 0))


def um(v):
    return f"{v:g}u"


def mos(name, w, ng, l, x, y):
    """A MOS with its active's lower left at (x, y): active, S/D strips (Metal1) and poly fingers."""
    _, shapes = device(name, x, y, w=um(w), l=um(l), ng=str(ng))
    strips = [s for s in shapes("Metal1") if abs(s.height() - w / ng) < 0.01]
    return shapes("Activ")[0], strips, shapes("GatPoly")


def widen(s, y0, y1):
    """A strip widened to carry one Via1 column."""
    return draw("Metal1", B(s.center().x - 0.145, y0, s.center().x + 0.145, y1))


def contact(x, y):
    draw("Cont", B(x - 0.08, y - 0.08, x + 0.08, y + 0.08))


def tap_row(kind, x0, x1, y, height=TAP_L):
    """Tap PCell between x0 and x1 short of both ends, its diffusion and Metal1 drawn on to the ends."""
    _, tap = device(kind, x0 + TAP_GAP, y, w=um(snap(x1 - x0 - 2 * TAP_GAP)), l=um(height))
    m1 = tap("Metal1")[0]
    draw("Activ", B(x0, y, x1, y + height))
    draw("pSD" if kind == "ptap1" else "NWell", B(x0 - 0.03, y - 0.03, x1 + 0.03, y + height + 0.03)
         if kind == "ptap1" else B(x0 - 0.24, y - 0.24, x1 + 0.24, y + height + 0.24))
    return draw("Metal1", B(x0, m1.bottom, x1, m1.top))


# ---------------------------------------------------------------- connections into the channel
# Every terminal off the rails reaches its net's Metal3 track on a Metal2 line (small devices)
# or a Metal4 line (blocks further off). Lines of two nets must not meet, which check_lines asserts.
lines = {M2: [], M4: []}
landings = {net: [] for net in TRACKS}


def line(net, x, y_from, level=M2, width=None):
    lines[level].append((net, x, y_from, width or {M2: VLINE, M4: M4_LINE}[level]))
    landings[net].append((x, level))


def draw_lines(track_y):
    spans = []
    for level, entries in lines.items():
        for net, x, y_from, w in entries:
            y = track_y[net]
            half_track = WIDE.get(net, TRACK_W) / 2
            sign = 1 if y > y_from else -1
            b = draw(METALS[level], B(x - w / 2, y_from - 0.2 * sign, x + w / 2, y + max(0.2, half_track) * sign))
            cut = B(x - w / 2, y - half_track, x + w / 2, y + half_track)
            cuts(VIAS[level], cut) if level == M2 else cuts("Via3", cut)
            spans.append((level, net, b))
    for i, (level, net, b) in enumerate(spans):
        for other_level, other_net, other in spans[i + 1:]:
            if level == other_level and net != other_net:
                grown = pya.DBox(b.left - 0.21, b.bottom - 0.21, b.right + 0.21, b.top + 0.21)
                assert not grown.overlaps(other), f"{net} and {other_net} lines meet at {b} and {other}"


# ---------------------------------------------------------------- small devices
def small(name, w, ng, l, x, y, nets, gate, up, tap_net, tap_mid):
    """A device with its gate pad at the left; terminals off tap_net go to the channel (up: above)."""
    a, strips, fingers = mos(name, w, ng, l, x, y)
    side = 1 if up else -1
    edge = a.top if up else a.bottom
    bar = (edge + 0.18 * side, edge + 0.56 * side)
    gy = (bar[0] + bar[1]) / 2
    for s, net in zip(strips, nets):
        if net == tap_net:
            draw("Metal1", B(s.left, tap_mid, s.right, a.top if up else a.bottom))
        else:
            widen(s, a.bottom, a.top)
            yc = a.center().y
            cuts("Via1", B(s.center().x - 0.15, yc - 0.15, s.center().x + 0.15, yc + 0.15))
            line(net, s.center().x, yc)
    if gate == tap_net:
        # a dummy: gate joined to its left strip
        px = strips[0].center().x
        draw("Metal1", B(px - PAD / 2, edge, px + PAD / 2, gy + PAD / 2 * side))
    else:
        px = a.left - PAD_OFF
    draw("GatPoly", B(px - 0.15, bar[0], fingers[-1].right, bar[1]))
    contact(px, gy)
    if gate != tap_net:
        draw("Metal1", B(px - PAD / 2, gy - PAD / 2, px + PAD / 2, gy + PAD / 2))
        cuts("Via1", B(px - 0.15, gy - 0.15, px + 0.15, gy + 0.15))
        line(gate, px, gy)
    return a


# ---------------------------------------------------------------- mirror half
def mirror_row(y, big, small_unit):
    """One pmos row: a small device's unit interdigitated with a big one's, a dummy at each end.

    Sources go up to the ntap row, gates share a poly bar below, and the two drain nets each
    have a Metal2 band over the active. Returns the inner-end boxes of the gate bar and bands.
    """
    units = big + small_unit           # drain strips, two fingers each
    ng = 2 * units + 2
    a, strips, fingers = mos("pmos", FINGER * ng, ng, MIRROR_L, ZONE, y)
    # small device's drains spread evenly and symmetrically along the row
    picks = {round((k + 0.5) * units / small_unit - 0.5) for k in range(small_unit)}
    assert len(picks) == small_unit and all(units - 1 - p in picks for p in picks)
    tap_y = a.top + ACTIVE_TAP
    tap = tap_row("ntap1", a.left - 0.3, a.right + 0.3, tap_y)
    bands = [draw("Metal2", B(0.3, y + BAND[0], a.right - 0.3, y + BAND[1])),
             draw("Metal2", B(0.3, y + BAND[2], a.right - 0.3, y + BAND[3]))]
    for i, s in enumerate(strips):
        if i % 2 == 1 or i in (0, ng):
            draw("Metal1", B(s.left, a.top, s.right, tap.top))
            continue
        j = i // 2 - 1
        band = bands[0] if j in picks else bands[1]
        widen(s, a.bottom, a.top)
        cuts("Via1", B(s.center().x - 0.145, band.bottom, s.center().x + 0.145, band.top))
    # dummies: gate contact above the active, joined to their source strips
    for f, pair in ((fingers[0], strips[0:2]), (fingers[-1], strips[-2:])):
        draw("GatPoly", B(f.left, a.top, f.right, a.top + 0.56))
        contact(f.center().x, a.top + 0.37)
        draw("Metal1", B(pair[0].left, a.top + 0.215, pair[1].right, a.top + 0.525))
    # gate bar under the real fingers, one contact a finger, Metal1 to the inner end
    real = fingers[1:-1]
    draw("GatPoly", B(real[0].left, y - 0.56, real[-1].right, y - 0.18))
    for f in real:
        contact(f.center().x, y - 0.37)
    bar = draw("Metal1", B(0.3, y - 0.25 - GATE_BAR, real[-1].right, y - 0.25))
    gate = stack(B(0.3, bar.bottom, 1.3, bar.top), M1, M3)
    for band in bands:
        stack(B(0.3, band.bottom, 1.3, band.top), M2, M3)
    ends = [gate, B(0.3, bands[0].bottom, 1.3, bands[0].top), B(0.3, bands[1].bottom, 1.3, bands[1].top)]
    return a, tap, ends


target[0] = half
mirror_rows = []
y = 0.0
# XPD (XPC) with XOP, then twice XPA half with XOA half, every row 66 fingers and two dummies
for big, small_unit in ((10, 1), (10, 1), (10, 1)):
    mirror_rows.append(mirror_row(y, big * MIRROR_UNIT // 2, small_unit * MIRROR_UNIT // 2))
    y += ROW_PITCH
half_right = max(r[0].right for r in mirror_rows) + 0.3
strap = B(half_right + WIDE_SP, mirror_rows[0][1].bottom, half_right + WIDE_SP + STRAP_W, mirror_rows[-1][1].top)
stack(strap, M1, M2, B(strap.left, strap.bottom + 1.2, strap.right, strap.top - 1.2))
for _, tap, _ in mirror_rows:
    stack(B(half_right - 0.5, tap.bottom, strap.right, tap.top), M1, M2,
          B(half_right - 0.5, tap.bottom, strap.left - 0.2, tap.top))
half_well = draw("NWell", B(ZONE - 0.6, mirror_rows[0][0].bottom - 0.6, strap.right + 0.6,
                            mirror_rows[-1][1].top + 0.6))
target[0] = top

# ---------------------------------------------------------------- top: mirror halves about x = 0
gap = CENTRE_GAP / 2
n_side = pya.DCplxTrans(1, 0, False, gap, 0)
p_side = pya.DCplxTrans(1, 180, True, -gap, 0)
Y_MIRROR = 0.0
for t in (p_side, n_side):
    top.insert(pya.DCellInstArray(half.cell_index(), t))
centre_x = {net: snap((k - 2) * CENTRE_PITCH) for k, net in enumerate(CENTRE_LINES)}
centre_top = {}
for r, (_, _, ends) in enumerate(mirror_rows):
    nets_p = [("pgate", "pgate", "vbias"), ("gate_aux", "gate_aux", "vbias_aux"), ("gate_aux", "gate_aux", "vbias_aux")][r]
    nets_n = [("pgate", "core", "vbias"), ("gate_aux", "gate_aux", "vbias_aux"), ("gate_aux", "gate_aux", "vbias_aux")][r]
    for t, nets in ((p_side, nets_p), (n_side, nets_n)):
        for end, net in zip(ends, nets):
            b = end.transformed(t)
            x = centre_x[net]
            w = WIDE.get(net, M4_LINE)
            stub = draw("Metal3", B(x - w / 2 if b.left > x else b.left, b.bottom,
                                    b.right if b.left > x else x + w / 2, b.top))
            cuts("Via3", B(x - w / 2, stub.bottom, x + w / 2, stub.top))
            centre_top[net] = max(centre_top.get(net, -1e9), stub.top)
for net, x in centre_x.items():
    w = WIDE.get(net, M4_LINE)
    draw("Metal4", B(x - w / 2, Y_MIRROR - 2.0, x + w / 2, centre_top[net]))
    line(net, x, Y_MIRROR - 2.0, M4, w)
half_box = half.dbbox()
left_end = -gap - half_box.right



def active_width(w, ng, l):
    return 0.68 + ng * l + (ng - 1) * 0.38


def place_row(entries, x, y, up, tap_net, tap_mid, kind):
    """Small devices left to right from x, each with its gate pad in front; returns the actives."""
    actives = []
    for entry in entries:
        name, w, ng, l, nets, gate = entry
        x += PAD_OFF + PAD
        actives.append(small(kind, w, ng, l, x, y, nets, gate, up, tap_net, tap_mid))
        x = actives[-1].right + DEVICE_GAP
    return actives


# ---------------------------------------------------------------- logic pmos left of the vlocal_p half
# in line with the first mirror row, its ntap row joined to the half's strap
p_width = sum(PAD_OFF + PAD + active_width(w, ng, l) + DEVICE_GAP for _, w, ng, l, _, _ in PMOS)
p_left = snap(left_end - 0.6 - p_width)
p_devices = place_row(PMOS, p_left, Y_MIRROR, False, "vlocal_p", Y_MIRROR + FINGER + ACTIVE_TAP + TAP_L / 2, "pmos")
p_tap = tap_row("ntap1", p_left - 0.3, -gap - strap.left - 0.6, Y_MIRROR + FINGER + ACTIVE_TAP)
draw("Metal1", B(p_tap.left, p_tap.bottom, -gap - strap.left, p_tap.top))
draw("NWell", B(p_left - 0.9, Y_MIRROR - 0.6, left_end + 0.1, p_tap.top + 0.6))

# ---------------------------------------------------------------- channel under the halves and the logic pmos
track_top = Y_MIRROR - 0.25 - GATE_BAR - CHANNEL_GAP
track_y = {}
y = track_top
for net in reversed(TRACKS):
    y -= WIDE.get(net, TRACK_W) / 2
    track_y[net] = snap(y)
    y -= WIDE.get(net, TRACK_W) / 2 + TRACK_SPACE
channel_bottom = min(track_y.values()) - CHANNEL_GAP


def ring(x0, y0, x1, y1):
    """A ptap ring inside the box, Metal1 all round and Metal2 except on the top leg, which lines cross."""
    inner = (y0 + RING_W + 0.3, y1 - RING_W - 0.3)
    for y in (y0, y1 - RING_W):
        tap_row("ptap1", x0, x1, y, RING_W)
    draw("Metal2", B(x0, y0, x1, y0 + RING_W))
    cuts("Via1", B(x0 + RING_W + 0.3, y0, x1 - RING_W - 0.3, y0 + RING_W))
    for x in (x0, x1 - RING_W):
        device("ptap1", x, y0 + RING_W + TAP_GAP, w=um(RING_W), l=um(snap(y1 - y0 - 2 * RING_W - 2 * TAP_GAP)))
        draw("Activ", B(x, y0, x + RING_W, y1))
        draw("pSD", B(x - 0.03, y0, x + RING_W + 0.03, y1))
        stack(B(x, y0, x + RING_W, y1 - RING_W - 0.6), M1, M2, B(x, inner[0], x + RING_W, inner[1] - 0.6))
        draw("Metal1", B(x, y0, x + RING_W, y1))
    return B(x0, y0, x1, y1)


# ---------------------------------------------------------------- nmos under the channel: hv ring, lv ring
row_top = channel_bottom - RING_W - 0.8       # tallest device's poly bars stay under this
Y_N = snap(row_top - FINGER - 0.56)
tap_y = Y_N - ACTIVE_TAP - TAP_L


def replica_group(x, y):
    """XMR and XMRA interdigitated by two-finger units, a dummy at each end; returns the active."""
    ng = 2 * len(REPLICA_UNITS) + 2
    a, strips, fingers = mos("nmosHV", FINGER * ng, ng, REPLICA_L, x, y)
    drains = {"B": [], "A": []}
    for k, unit in enumerate(REPLICA_UNITS):
        d = strips[2 + 2 * k]
        drains[unit].append(d)
        # diode: a poly bar over the unit's two fingers, contacted over its drain strip
        draw("GatPoly", B(fingers[1 + 2 * k].left, a.top + 0.18, fingers[2 + 2 * k].right, a.top + 0.56))
        contact(d.center().x, a.top + 0.37)
        widen(d, a.bottom, a.top + 0.525)
    for i, s in enumerate(strips):
        if i % 2 == 1 or i in (0, len(strips) - 1):
            draw("Metal1", B(s.left, tap_y + TAP_L / 2, s.right, a.bottom))
    for f, pair in ((fingers[0], strips[0:2]), (fingers[-1], strips[-2:])):
        draw("GatPoly", B(f.left, a.bottom - 0.56, f.right, a.bottom))
        contact(f.center().x, a.bottom - 0.37)
        draw("Metal1", B(pair[0].left, a.bottom - 0.525, pair[1].right, a.bottom - 0.215))
    # vbias_aux on the lower band, out at the left; vbias on the upper band, out at the right
    low = draw("Metal2", B(a.left - 0.8, y + BAND[0], drains["A"][-1].right + 0.2, y + BAND[1]))
    high = draw("Metal2", B(drains["B"][0].left - 0.2, y + BAND[2], a.right + 0.8, y + BAND[3]))
    for band, unit in ((low, "A"), (high, "B")):
        for d in drains[unit]:
            cuts("Via1", B(d.center().x - 0.145, band.bottom, d.center().x + 0.145, band.top))
    line("vbias_aux", low.left + WIDE["vbias_aux"] / 2, low.center().y, M2, WIDE["vbias_aux"])
    line("vbias", high.right - WIDE["vbias"] / 2, high.center().y, M2, WIDE["vbias"])
    return a


# ---------------------------------------------------------------- caps under the logic pmos, then the rings
cap_m5 = CAP_SIDE + 1.2
cap_top = channel_bottom - 0.6 - TM1_W - 1.0
caps = []
for k, x in enumerate((p_left, p_left + cap_m5 + 1.6)):
    box, shapes = device("cmim", x + 0.6, cap_top - cap_m5 + 0.6, w=um(CAP_SIDE), l=um(CAP_SIDE))
    plate = shapes("TopMetal1")[0]
    land = B(box.center().x - TM1_W / 2, box.top + 1.0, box.center().x + TM1_W / 2, box.top + 1.0 + TM1_W)
    stack(land, M4, TM1)
    draw("TopMetal1", B(land.left, plate.top - 1.0, land.right, land.top))
    line(("vbias", "vbias_aux")[k], land.center().x, land.center().y, M4)
    caps.append(box)

hv_ring_left = caps[-1].right + 1.0
replica = replica_group(hv_ring_left + RING_W + 1.8, Y_N)
core_entries = [(name, w, ng, CORE_L, nets, gate) for name, w, ng, nets, gate in CORE_GROUP]
core_devices = place_row(core_entries, replica.right + GROUP_GAP, Y_N, True, "vss", tap_y + TAP_L / 2, "nmosHV")
hv_ring_right = core_devices[-1].right + 1.0 + RING_W
ring_bottom = tap_y - 0.6 - RING_W
hv_ring = ring(hv_ring_left, ring_bottom, hv_ring_right, channel_bottom)
# The replicas return about 1 mA along this row, so it carries Metal2 as well.
hv_tap = tap_row("ptap1", hv_ring_left + RING_W, hv_ring_right - RING_W, tap_y)
stack(B(hv_ring.left, hv_tap.bottom, hv_ring.right, hv_tap.top), M1, M2,
      B(hv_tap.left + 0.4, hv_tap.bottom, hv_tap.right - 0.4, hv_tap.top))
draw("ThickGateOx", B(hv_ring.left - 0.3, hv_ring.bottom - 0.3, hv_ring.right + 0.3, hv_ring.top + 0.3))

lv_ring_left = hv_ring.right + 0.3 + 0.86
lv_devices = place_row(NMOS, lv_ring_left + RING_W + 0.6, Y_N, True, "vss", tap_y + TAP_L / 2, "nmos")
lv_ring = ring(lv_ring_left, ring_bottom, lv_devices[-1].right + 1.0 + RING_W, channel_bottom)
tap_row("ptap1", lv_ring.left + RING_W, lv_ring.right - RING_W, tap_y)
draw("Metal2", B(hv_ring.right - RING_W, ring_bottom, lv_ring.left + RING_W, ring_bottom + RING_W))
# cap bottom plates on Metal5 to the hv ring's left leg
bridge = draw("Metal5", B(caps[0].right - 1.0, caps[0].top - 4.0, hv_ring.left + RING_W, caps[0].top - 1.0))
stack(B(hv_ring.left, bridge.bottom, hv_ring.left + RING_W, bridge.top), M2, M5)
# both rings reach the vss track at their top legs
for r in (hv_ring, lv_ring):
    x = snap(r.left + RING_W / 2)
    yc = r.top - RING_W / 2
    cuts("Via1", B(x - 0.15, yc - 0.15, x + 0.15, yc + 0.15))
    line("vss", x, yc)

# ---------------------------------------------------------------- XRC under the hv ring: vss end to the ring, tail end up
rc_box = pcell_box("rppd", 90, w=um(RC_W), l=um(RC_L))
rc_box, rc = device("rppd", hv_ring.left + 2.0 - rc_box.left, ring_bottom - 1.0 - rc_box.top, rot=90,
                    w=um(RC_W), l=um(RC_L))
rc_tail, rc_vss = sorted(rc("Metal1"), key=lambda b: b.left)
draw("Metal1", B(rc_vss.left, rc_vss.bottom, rc_vss.right, ring_bottom + RING_W))
tail_pad = stack(B(rc_tail.left - 0.5, rc_tail.bottom, rc_tail.right, rc_tail.top + 0.3), M1, M4)
line("tail", tail_pad.center().x, tail_pad.center().y, M4)

# ---------------------------------------------------------------- lines, tracks, labels
draw_lines(track_y)
track = {}
for net, points in landings.items():
    xs = [x for x, _ in points]
    if net in PORTS:
        xs.append(p_left)
    w = WIDE.get(net, TRACK_W)
    track[net] = draw("Metal3", B(min(xs) - 0.6, track_y[net] - w / 2, max(xs) + 0.6, track_y[net] + w / 2))


def label(text, layer, point):
    top.shapes(ly.layer(GDS[layer], 25)).insert(pya.DText(text, pya.DTrans(point)))


for net in PORTS:
    label(net, "Metal3", pya.DPoint(track[net].left + 0.2, track_y[net]))
label("vss", "Metal2", pya.DPoint(hv_ring.center().x, ring_bottom + RING_W / 2))
label("vlocal_p", "Metal2", p_side * strap.center())
label("vlocal_n", "Metal2", n_side * strap.center())

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
out = globals().get("gds") or os.path.join(root, "build", "gds", "ribe_bias.gds")   # klayout -rd gds=PATH
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
b = top.dbbox()
print(f"ribe_bias: {b.width():.2f} x {b.height():.2f} um from ({b.left:.2f}, {b.bottom:.2f}), written to {out}")
