# ribe_core layout from the SG13_dev PCells; writes build/gds/ribe_core.gds
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ribe_core.py
import os
import pya

# device sizes (um), as in cells/ribe_core.spice
SW_W = [136.0, 104.0, 104.0, 104.0]           # switch segments 1..4, sg13_hv_nmos
SW_NG = [68, 52, 52, 52]
SW_L = 0.45
SB_W, SB_NG = 80.0, 40                     # bank switch, sg13_hv_nmos
INV_N_W, INV_N_NG = [22.0, 14.0, 14.0, 14.0], [11, 7, 7, 7]     # last inverters, sg13_lv
INV_P_W, INV_P_NG = [30.0, 22.0, 22.0, 22.0], [15, 11, 11, 11]
INV_L = 0.13
CC_SIDE = [34.7, 30.1, 30.1, 30.1]         # coupling caps, cap_cmim w = l
CB_SIDE = 2.5                              # bank cap, cap_cmim w = l
RG_W, RG_L = [2.25, 1.7, 1.7, 1.7], 10.6    # gate returns, rppd
RS_W, RS_L = 32.0, 0.5                     # segment 1 series rppd
RB_W, RB_L = 0.5, 40.0                     # bank bleed rppd

# floorplan (um)
CENTRE_GAP = 6.0      # between the p and n drain spines
SPINE_W = 4.0         # drain spine, TopMetal2
STRAP_W = 2.0         # vlocal strap, Metal2 to Metal5
ROW_GAP = 0.5         # between one switch row's gate and the next row's tap
PT_GAP, PT_L = 1.0, 2.0   # tap below each row: gap to the active, tap height
BAND_GAP = 0.3        # inverter source bar to the nmos active and to the tap
GATE_BAR = 0.8        # gate bar on Metal1 over the poly bar
RING_W = 1.0          # ptap guard ring of the inverters
SWITCH_RING_W = 2.0   # ptap guard ring of the switches, which carries their sources' return
DRIVE_W = 4.0         # inverters' ground strap (vss_drive), Metal2 to Metal5
VSS_W = 3.0           # vss bus, Metal2 and Metal3
SOURCE_BAR = 1.0      # inverter nmos sources, Metal1 to Metal3
TM1_W = 1.64          # TopMetal1 width and space
TAP_GAP = 0.4         # between abutting ptap PCells, whose contacts come closer than Cnt.b
LAND = 2.0            # TopMetal2 to Metal5 landing of an inverter output
PB_H = 0.38           # gate poly bar
TM_BAND = 2.0         # stack height where it reaches TopMetal2
CHIMNEY = 2.6         # a drain band's stack up to the spine, at its inner end
DRAIN_TRIM = 0.4      # drain band stops this short of both finger ends
LINE = 0.6            # gate lines on Metal3/Metal4
TRACK = 1.0           # gate lines on Metal5
WIDE_SP = 0.6         # Metal1 to Metal5 spacing next to wide shapes
CAP_GAP = 1.2         # between coupling caps
INV_GAP = 3.0         # caps to inverters
NP_GAP = 1.2          # inverter nmos active to pmos active
BUS_W = 1.0           # bank, vbias_aux and vbias buses, Metal3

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
top = ly.create_cell("ribe_core")
side = ly.create_cell("ribe_core_side")   # n side as drawn; the p side is its mirror image


def snap(v):
    return round(v / GRID) * GRID


def B(x0, y0, x1, y1):
    return pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def draw(layer, b, cell=None):
    (cell or side).shapes(ly.layer(GDS[layer], 0)).insert(b)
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
    """Place a PCell in the side cell; return its placed box and a function giving its merged shapes on a layer."""
    cell = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    drawn_as_asked(name, cell, params)
    t = pya.DCplxTrans(1, rot, False, snap(x), snap(y))
    side.insert(pya.DCellInstArray(cell.cell_index(), t))

    def shapes(layer):
        region = pya.Region(cell.begin_shapes_rec(ly.layer(GDS[layer], 0)))
        boxes = [p.bbox().to_dtype(ly.dbu).transformed(t) for p in region.merged().each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))
    return cell.dbbox().transformed(t), shapes


def pcell_box(name, rot=0, **params):
    """A PCell's box, turned by rot, before it is placed."""
    cell = ly.create_cell(name, "SG13_dev", params)
    return cell.dbbox().transformed(pya.DCplxTrans(1, rot, False, 0, 0))


def um(v):
    return f"{v:g}u"


def mos(name, w, ng, l, x, y):
    """A MOS with its active's lower left at (x, y): bbox, S/D strips (Metal1) and poly fingers."""
    box, shapes = device(name, x, y, w=um(w), l=um(l), ng=str(ng))
    strips = [s for s in shapes("Metal1") if abs(s.height() - w / ng) < 0.01]
    return box, strips, shapes("GatPoly")


def wide_drains(strips, y0, y1, via_top=None, via_bottom=None):
    """Drain strips widened for one Via1 column each."""
    for s in strips:
        b = draw("Metal1", B(s.center().x - 0.145, y0, s.center().x + 0.145, y1))
        cuts("Via1", B(b.left, via_bottom or y0, b.right, via_top or y1))


def poly_contacts(x0, x1, y0, y1, xs):
    draw("GatPoly", B(x0, y0, x1, y1))
    cy = (y0 + y1) / 2
    for x in xs:
        draw("Cont", B(x - 0.08, cy - 0.08, x + 0.08, cy + 0.08))
    return cy


def tap_row(x0, x1, y, height):
    """ptap PCell between x0 and x1 short of both ends, its diffusion and Metal1 drawn on to the ends."""
    _, tap = device("ptap1", x0 + TAP_GAP, y, w=um(snap(x1 - x0 - 2 * TAP_GAP)), l=um(height))
    m1 = tap("Metal1")[0]
    draw("Activ", B(x0, y, x1, y + height))
    draw("pSD", B(x0 - 0.03, y - 0.03, x1 + 0.03, y + height + 0.03))
    return draw("Metal1", B(x0, m1.bottom, x1, m1.top))


# ---------------------------------------------------------------- inner column: bank cap, spine, ring's inner leg
CB_M5_W = pcell_box("cmim", w=um(CB_SIDE), l=um(CB_SIDE)).width()
XV = max(CB_M5_W, SPINE_W) + WIDE_SP          # switch ring's inner leg
XR0 = XV + SWITCH_RING_W + WIDE_SP + 0.3     # active of every switch row starts here

# ---------------------------------------------------------------- switch rows, bottom up: bank, 4, 3, 2, 1
rows = [("sb", SB_W, SB_NG)] + [(f"sw{k}", SW_W[k - 1], SW_NG[k - 1]) for k in (4, 3, 2, 1)]
row = {}
y0 = 0.0
for name, w, ng in rows:
    wf = w / ng
    box, strips, fingers = mos("nmosHV", w, ng, SW_L, XR0, y0)
    src, drn = strips[0::2], strips[1::2]
    # drains: one Via1 column per strip, a band of Metal2 and Metal3 over the active, a chimney at its inner end
    # The band keeps clear of both finger ends, because its sidewalls to the source band and the
    # gate bar add straight to the drain capacitance that sets the tuning.
    band = stack(B(drn[0].left - 0.1, y0 + DRAIN_TRIM, drn[-1].right + 0.1, y0 + wf - DRAIN_TRIM), M2, M3)
    wide_drains(drn, y0, y0 + wf, band.top, band.bottom)
    chimney = B(band.left, y0, band.left + CHIMNEY, y0 + max(TM_BAND, band.height()))
    if name != "sw1":
        draw("Metal2", chimney)
        stack(chimney, M3, TM2 if name != "sb" else M5)
    # gate: poly bar over the finger ends, one contact a finger, a wide Metal1 bar to a stack at the outer end
    gy = poly_contacts(fingers[0].left, fingers[-1].right, y0 + wf + 0.18, y0 + wf + 0.18 + PB_H,
                       [f.center().x for f in fingers])
    bar = B(fingers[0].left, y0 + wf + 0.25, strips[-1].right + 1.0, y0 + wf + 0.25 + GATE_BAR)
    gs = stack(B(strips[-1].right + 0.4, bar.bottom, bar.right, bar.top), M1, M3)
    draw("Metal1", bar)
    row_top = max(chimney.top, gs.top, bar.top)
    row[name] = dict(box=box, src=src, y0=y0, band=band, chimney=chimney, gate=gs, gy=gy, top=row_top)
    y0 = max(row_top + ROW_GAP + PT_GAP + PT_L, chimney.top + 2.0)   # 2.0: TopMetal2 space

# tap under each row; the sources return on Metal2 and Metal3 to both legs of the ring
sw1, sb = row["sw1"], row["sb"]
ring_right = max(r["gate"].right for r in row.values()) + WIDE_SP
for name, r in row.items():
    tap_y = r["y0"] - PT_GAP - PT_L
    r["tap_m1"] = tap_m1 = tap_row(XV + SWITCH_RING_W, ring_right, tap_y, PT_L)
    r["tap"] = B(XV + SWITCH_RING_W, tap_y, ring_right, tap_y + PT_L)
    for s in r["src"]:
        draw("Metal1", B(s.left, tap_m1.bottom, s.right, r["y0"]))
    cuts("Via1", B(tap_m1.left + 0.4, tap_m1.bottom, tap_m1.right - 0.4, tap_m1.top))
    stack(B(XV, tap_m1.bottom, ring_right + SWITCH_RING_W, tap_m1.top), M2, M3,
          B(XV + SWITCH_RING_W + 0.3, tap_m1.bottom, ring_right - 0.3, tap_m1.top))
# segment 1: d1 band up to the series rppd, its far end up to TopMetal2
rs_box, rs = device("rppd", sw1["band"].left + 0.2, sw1["top"] + 0.5 + 0.61, w=um(RS_W), l=um(RS_L))
rs_d1, rs_drain = sorted(rs("Metal1"), key=lambda b: b.bottom)
cuts("Via1", rs_d1)
stack(B(rs_d1.left, sw1["band"].top - 0.5, rs_d1.right, rs_d1.top), M2, M3,
      B(rs_d1.left, sw1["band"].top + 0.25, rs_d1.right, rs_d1.top))
rs_top = stack(B(rs_drain.left, rs_drain.bottom, rs_drain.right, rs_drain.bottom + TM_BAND), M1, M3)
rs_top = stack(B(rs_top.left, rs_top.bottom, rs_top.left + CHIMNEY, rs_top.top), M3, TM2)

# bank cap beside the bank row: bottom plate to the bank switch drain, top plate up to the spine
cb_box, cb = device("cmim", 0.6, sb["band"].center().y - CB_SIDE / 2, w=um(CB_SIDE), l=um(CB_SIDE))
ch = sb["chimney"]
draw("Metal5", B(cb_box.right - 1.0, ch.bottom, ch.left + 0.1, ch.top))
cb_tm1 = cb("TopMetal1")[0]
cuts("TopVia2", B(cb_tm1.left, cb_tm1.bottom, min(cb_tm1.right, SPINE_W), cb_tm1.top))

# switch ring: Metal1 and Metal2 all round, Metal3 on the inner side where the sources return
ring_bottom = sb["tap"].bottom - 0.4 - SWITCH_RING_W
ring_top = max(rs_top.top, rs_box.top, sw1["top"]) + WIDE_SP + SWITCH_RING_W


def ring(x0, y0, x1, y1, hi, width=RING_W):
    """A ptap ring of the given width inside the box, Metal1 up to hi."""
    inner = (y0 + width + 0.3, y1 - width - 0.3)
    for y in (y0, y1 - width):
        tap_row(x0, x1, y, width)
        stack(B(x0, y, x1, y + width), M1, hi)
    for x in (x0, x1 - width):
        device("ptap1", x, y0 + width + TAP_GAP, w=um(width), l=um(snap(y1 - y0 - 2 * width - 2 * TAP_GAP)))
        draw("Activ", B(x, y0, x + width, y1))
        draw("pSD", B(x - 0.03, y0, x + width + 0.03, y1))
        stack(B(x, y0, x + width, y1), M1, hi, B(x, inner[0], x + width, inner[1]))
    return B(x0, y0, x1, y1)


switch_ring = ring(XV, ring_bottom, ring_right + SWITCH_RING_W, ring_top, M2, SWITCH_RING_W)
stack(B(XV, ring_bottom, XV + SWITCH_RING_W, ring_top), M2, M3,
      B(XV, ring_bottom + SWITCH_RING_W + 0.3, XV + SWITCH_RING_W, ring_top - SWITCH_RING_W - 0.3))
draw("ThickGateOx", B(switch_ring.left - 0.3, switch_ring.bottom - 0.3, switch_ring.right + 0.3,
                      switch_ring.top + 0.3))

# bank bleed under the ring: one end up to the bank cap, the other to the ring
rb_box = pcell_box("rppd", 90, w=um(RB_W), l=um(RB_L))
rb_box, rb = device("rppd", 1.0 - rb_box.left, min(ring_bottom - 0.6, cb_box.bottom) - 1.0 - rb_box.top,
                    rot=90, w=um(RB_W), l=um(RB_L))
rb_bk, rb_vss = sorted(rb("Metal1"), key=lambda b: b.left)
bk = stack(B(rb_bk.left - 0.4, rb_bk.center().y - 0.3, rb_bk.right, rb_bk.center().y + 0.3), M1, M5)
draw("Metal5", B(bk.left, bk.bottom, bk.right, cb_box.bottom + 0.7))
x = rb_vss.center().x
draw("Metal1", B(x - 0.3, rb_vss.bottom, x + 0.3, ring_bottom + SWITCH_RING_W))
column_bottom = min(rb_box.bottom, cb_box.bottom)
column_top = ring_top

# ---------------------------------------------------------------- coupling caps under the rows, 2 x 2
# 1 | 2      g_1 and o_1 run above the caps, g_4 and o_4 below
# 4 | 3      g_2, g_3, o_2 and o_3 come in from the outer side
# Each gate reaches its cap's top plate on TopMetal1 and each inverter output its bottom plate (Metal5),
# so the bottom plate's capacitance to the substrate loads the inverter rather than the gate.
h1 = column_bottom - WIDE_SP - TM_BAND / 2
lane = TM1_W / 2 + TM1_W - 1.16 + 0.5    # TopMetal1 line at h1 to the caps' top plates, 1.16 inside Metal5
cap_m5 = [side_ + 1.2 for side_ in CC_SIDE]
x_out = max(cap_m5[0], cap_m5[3]) + CAP_GAP
cap_top = h1 - lane
cap_low = cap_top - max(cap_m5[0], cap_m5[1]) - CAP_GAP
caps = {}
for k, (x, y) in {1: (0, cap_top), 2: (x_out, cap_top), 3: (x_out, cap_low), 4: (0, cap_low)}.items():
    box, shapes = device("cmim", x + 0.6, y - cap_m5[k - 1] + 0.6, w=um(CC_SIDE[k - 1]), l=um(CC_SIDE[k - 1]))
    caps[k] = dict(m5=box, tm1=shapes("TopMetal1")[0])
h3 = min(caps[3]["m5"].bottom, caps[4]["m5"].bottom) - lane


def landing(b):
    """TopMetal2 down to Metal5 on the box."""
    for layer in ("Metal5", "TopMetal1", "TopMetal2"):
        draw(layer, b)
    cuts("TopVia1", b)
    cuts("TopVia2", b)
    return b


# inverter outputs land on Metal5 beside each plate: above cap 1, below cap 4, right of caps 2 and 3
land = {}
for k, y in ((1, h1), (4, h3)):
    cap = caps[k]["m5"]
    xc = snap(cap.center().x)
    land[k] = landing(B(xc - LAND / 2, y - LAND / 2, xc + LAND / 2, y + LAND / 2))
    draw("Metal5", B(land[k].left, min(y, cap.bottom + 0.6), land[k].right, max(y, cap.top - 0.6)))
    assert land[k].left > SPINE_W + 2.0, f"o_{k} would pass under the drain spine"

# ---------------------------------------------------------------- gate channel beside the caps: gate lines, gate returns
XG0 = max([ring_right + SWITCH_RING_W, rs_box.right, rb_box.right, caps[2]["m5"].right + 0.6 + LAND,
           caps[3]["m5"].right + 0.6 + LAND]) + 1.0
x_bank = XG0 + LINE / 2
rg_pitch = max(RG_W) + 1.6
x_rg = [x_bank + rg_pitch * k for k in (1, 2, 3, 4)]
gate_y = [row[f"sw{k}"]["gy"] for k in (1, 2, 3, 4)]
target = [h1, caps[2]["tm1"].top - 1.0, caps[3]["tm1"].top - 1.0, h3]
rg_bias = []
for k in range(4):
    x, y, t = x_rg[k], gate_y[k], target[k]
    draw("Metal3", B(row[f"sw{k + 1}"]["gate"].left, y - LINE / 2, x + LINE / 2, y + LINE / 2))
    stack(B(x - LINE / 2, y - LINE / 2, x + LINE / 2, y + LINE / 2), M3, M4)
    # gate return hangs below the rows: bias end on top, gate end below
    rg_box, rg = device("rppd", x - RG_W[k] / 2, column_bottom - 0.5 - RG_L - 0.43, w=um(RG_W[k]), l=um(RG_L))
    low, high = sorted(rg("Metal1"), key=lambda b: b.bottom)
    rg_bias.append(stack(B(high.left, high.bottom, high.right, high.bottom + 0.6), M1, M2))
    g = stack(B(low.left, low.top - 0.6, low.right, low.top), M1, M4)
    draw("Metal4", B(x - LINE / 2, min(y, t, g.bottom) - LINE / 2, x + LINE / 2, max(y, t) + LINE / 2))
    stack(B(x - TRACK / 2, t - TRACK / 2, x + TRACK / 2, t + TRACK / 2), M4, M5)
    stack(B(x - TM1_W / 2, t - TM1_W / 2, x + TM1_W / 2, t + TM1_W / 2), M5, TM1)
    plate = caps[k + 1]["tm1"]
    if k in (0, 3):   # inner caps: along the lane above or below, then a stub into the plate
        draw("TopMetal1", B(plate.right - TM1_W, t - TM1_W / 2, x + TM1_W / 2, t + TM1_W / 2))
        stub_y = plate.top - 1.0 if k == 0 else plate.bottom + 1.0
        draw("TopMetal1", B(plate.right - TM1_W, stub_y, plate.right, t))
    else:
        draw("TopMetal1", B(plate.right - 1.0, t - TM1_W / 2, x + TM1_W / 2, t + TM1_W / 2))
g1_point = pya.DPoint(snap((x_rg[0] + caps[1]["m5"].right) / 2), snap(h1))
draw("Metal3", B(sb["gate"].left, sb["gy"] - LINE / 2, x_bank + LINE / 2, sb["gy"] + LINE / 2))
stack(B(x_bank - LINE / 2, sb["gy"] - LINE / 2, x_bank + LINE / 2, sb["gy"] + LINE / 2), M3, M4)

# ---------------------------------------------------------------- last inverters at the outer edge
XI0 = x_rg[3] + rg_pitch / 2 + INV_GAP
XD = XI0 + TM_BAND + 0.6           # devices start here, the output stack before them


def inverter(k, yc):
    """Inverter k (0..3) with its output stack centred on yc."""
    n_w, n_ng, p_w, p_ng = INV_N_W[k], INV_N_NG[k], INV_P_W[k], INV_P_NG[k]
    n_wf, p_wf = n_w / n_ng, p_w / p_ng
    yn = snap(yc - (n_wf + NP_GAP + p_wf) / 2)
    yp = yn + n_wf + NP_GAP
    n_box, n_strips, n_fingers = mos("nmos", n_w, n_ng, INV_L, XD, yn)
    p_box, p_strips, p_fingers = mos("pmos", p_w, p_ng, INV_L, XD, yp)
    right = max(n_box.right, p_box.right)
    # nmos sources on a bar of their own (vss_drive), which must not touch the tap below it
    bar = draw("Metal1", B(XD, yn - BAND_GAP - SOURCE_BAR, right, yn - BAND_GAP))
    cuts("Via1", bar)
    ntap_box, ntap = device("ntap1", XD, yp + p_wf + 0.6, w=um(snap(right - XD)), l="1u")
    ntap_m1 = ntap("Metal1")[0]
    stack(B(XD, ntap_m1.bottom, ntap_m1.right - 0.3, ntap_m1.top), M1, M3)
    draw("NWell", B(XD - 0.31, yp - 0.31, ntap_box.right, ntap_box.top))
    for s in n_strips[0::2]:
        draw("Metal1", B(s.left, bar.bottom, s.right, yn))
    for s in p_strips[0::2]:
        draw("Metal1", B(s.left, yp + p_wf, s.right, ntap_m1.top))
    wide_drains(n_strips[1::2], yn, yn + n_wf)
    wide_drains(p_strips[1::2], yp, yp + p_wf)
    out = stack(B(XI0, yn, XI0 + TM_BAND, yp + p_wf), M2, TM2)
    draw("Metal2", B(XI0, yn, n_strips[1::2][-1].right + 0.1, yn + n_wf))
    draw("Metal2", B(XI0, yp, p_strips[1::2][-1].right + 0.1, yp + p_wf))
    # input: one poly plate between the two rows
    x0 = min(n_fingers[0].left, p_fingers[0].left)
    x1 = max(n_fingers[-1].right, p_fingers[-1].right)
    xs = [x0 + 0.2 + 0.5 * i for i in range(int((x1 - x0 - 0.4) / 0.5) + 1)]
    ay = poly_contacts(x0, x1, yn + n_wf + 0.18, yp - 0.18, xs)
    a_bar = draw("Metal1", B(x0, ay - 0.13, x1, ay + 0.13))
    return dict(out=out, a=a_bar, bar=bar, tap_y=bar.bottom - BAND_GAP - RING_W, ntap=ntap_m1, top=ntap_box.top,
                right=max(right, ntap_box.right), yc=out.center().y)


def reach(k):
    """Inverter k's extent either side of its output's centre, with a gap."""
    return (INV_N_W[k] / INV_N_NG[k] + NP_GAP + INV_P_W[k] / INV_P_NG[k]) / 2 + 3.4


yc = [h1, caps[2]["tm1"].center().y, caps[3]["tm1"].center().y, h3]
yc[1] = min(yc[1], yc[0] - reach(0) - reach(1), target[1] - 3.5)
yc[2] = min(yc[2], yc[1] - reach(1) - reach(2), target[2] - 3.5)
yc[3] = min(yc[3], yc[2] - reach(2) - reach(3))
inv = [inverter(k, snap(y)) for k, y in enumerate(yc)]

# outputs to the bottom plates on TopMetal2
for k in range(4):
    cap, y = caps[k + 1]["m5"], inv[k]["yc"]
    if k in (1, 2):
        assert cap.bottom + 1.6 < y < target[k] - 3.4, f"o_{k + 1} misses its plate or crosses g_{k + 1}"
        pad = landing(B(cap.right + 0.6, y - LAND / 2, cap.right + 0.6 + LAND, y + LAND / 2))
        draw("Metal5", B(cap.right - 0.6, pad.bottom, pad.right, pad.top))
    else:
        pad = land[k + 1]
        draw("TopMetal2", B(pad.left, min(pad.bottom, y - TM_BAND / 2), pad.right, max(pad.top, y + TM_BAND / 2)))
    draw("TopMetal2", B(pad.left, y - TM_BAND / 2, XI0 + TM_BAND, y + TM_BAND / 2))

# inverter ring; the nmos bulk taps run across it, the sources go right to the vss_drive strap
x_drive = max(i["right"] for i in inv) + WIDE_SP
x_vl = x_drive + DRIVE_W + WIDE_SP
inverter_ring = ring(XI0 - WIDE_SP - RING_W, inv[3]["tap_y"] - WIDE_SP - RING_W, x_vl + STRAP_W + WIDE_SP + RING_W,
                     inv[0]["top"] + WIDE_SP + RING_W, M1)
for i in inv:
    tap_row(inverter_ring.left + RING_W, inverter_ring.right - RING_W, i["tap_y"], RING_W)
    stack(B(i["bar"].left, i["bar"].bottom, x_drive + DRIVE_W, i["bar"].top), M2, M3,
          B(i["bar"].left, i["bar"].bottom, i["bar"].right, i["bar"].top))
    # The pmos sources reach the rail under the vss_drive strap on Metal1 alone, so that stub is
    # drawn 2.2 um tall, beside the devices, for the kit's 1 mA/um.
    draw("Metal1", B(i["ntap"].right - 0.1, i["ntap"].bottom, x_vl, i["ntap"].top))
    stub = draw("Metal1", B(i["ntap"].right + 0.3, i["ntap"].top - 2.2, x_vl, i["ntap"].top))
    stack(B(x_vl, stub.bottom, x_vl + STRAP_W, stub.top), M1, M2)
vlocal = stack(B(x_vl, inv[3]["ntap"].bottom, x_vl + STRAP_W, inv[0]["ntap"].top), M2, M5)

# ---------------------------------------------------------------- buses above the rows
# vss_drive on Metal3 and Metal5, the others on Metal3
bus = {}
x_vss = inverter_ring.right - RING_W
right_end = {"vss_drive": x_drive + DRIVE_W, "vss": x_vss + RING_W, "bank": x_bank + LINE / 2,
             "vbias_aux": x_rg[3] + LINE / 2, "vbias": x_rg[0] + LINE / 2}
y = column_top + 1.0
for name in ("vss_drive", "vss", "bank", "vbias_aux", "vbias"):
    width = {"vss_drive": DRIVE_W, "vss": VSS_W}.get(name, BUS_W)
    bus[name] = draw("Metal3", B(0, y, right_end[name], y + width))
    y += width + WIDE_SP
draw("Metal5", bus["vss_drive"])
stack(B(x_drive, inv[3]["bar"].bottom, x_drive + DRIVE_W, bus["vss_drive"].top), M2, M5)
# The switches' return leaves the ring along its whole top leg, under the vss_drive bus, because a
# single strap up to the bus measured about 3.5 ohm on the resistance extraction.
draw("Metal2", B(XV, ring_top - SWITCH_RING_W, ring_right + SWITCH_RING_W, bus["vss"].top))
draw("Metal2", B(0, bus["vss"].bottom, XV, bus["vss"].top))
cuts("Via2", B(0, bus["vss"].bottom, ring_right + SWITCH_RING_W, bus["vss"].top))
stack(B(x_vss, inverter_ring.top - RING_W, x_vss + RING_W, bus["vss"].top), M1, M2,
      B(x_vss, inverter_ring.top + 0.3, x_vss + RING_W, bus["vss"].top))
stack(B(x_vss, bus["vss"].bottom, x_vss + RING_W, bus["vss"].top), M2, M3)
draw("Metal4", B(x_bank - LINE / 2, sb["gy"], x_bank + LINE / 2, bus["bank"].top))
stack(B(x_bank - LINE / 2, bus["bank"].bottom, x_bank + LINE / 2, bus["bank"].top), M3, M4)
for k in range(4):
    x, b = x_rg[k], bus["vbias" if k == 0 else "vbias_aux"]
    draw("Metal2", B(x - LINE / 2, rg_bias[k].bottom, x + LINE / 2, b.top))
    stack(B(x - LINE / 2, b.bottom, x + LINE / 2, b.top), M2, M3)

# drain spine from the bank cap up over the buses, and its teeth
spine = draw("TopMetal2", B(0, min(cb_tm1.bottom, row["sw4"]["chimney"].bottom), SPINE_W, bus["vbias"].top + 1.0))
for name in ("sw2", "sw3", "sw4"):
    ch = row[name]["chimney"]
    draw("TopMetal2", B(0, ch.bottom, ch.right, ch.top))
draw("TopMetal2", B(0, rs_top.bottom, rs_top.right, rs_top.top))

# ---------------------------------------------------------------- top: both sides, the centre, labels
half = CENTRE_GAP / 2
n_side = pya.DCplxTrans(1, 0, False, half, 0)
p_side = pya.DCplxTrans(1, 180, True, -half, 0)      # mirror about the centre line
for t in (p_side, n_side):
    top.insert(pya.DCellInstArray(side.cell_index(), t))
for name, b in bus.items():
    draw("Metal3", B(-half, b.bottom, half, b.top), top)
draw("Metal5", B(-half, bus["vss_drive"].bottom, half, bus["vss_drive"].top), top)
draw("Metal2", B(-half, bus["vss"].bottom, half, bus["vss"].top), top)


def label(text, layer, point):
    top.shapes(ly.layer(GDS[layer], 25)).insert(pya.DText(text, pya.DTrans(point)))


for name, b in bus.items():
    label(name, "Metal3", pya.DPoint(0, b.center().y))
for s, t in (("p", p_side), ("n", n_side)):
    label(f"drain_{s}", "TopMetal2", t * pya.DPoint(SPINE_W / 2, spine.top - 1.0))
    label(f"vlocal_{s}", "Metal2", t * vlocal.center())
    label(f"g_{s}1", "TopMetal1", t * g1_point)
    for k in range(4):
        label(f"a_{s}{k + 1}", "Metal1", t * inv[k]["a"].center())

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
out = globals().get("gds") or os.path.join(root, "build", "gds", "ribe_core.gds")   # klayout -rd gds=PATH
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
b = top.dbbox()
print(f"ribe_core: {b.width():.2f} x {b.height():.2f} um, written to {out}")
