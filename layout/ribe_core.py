# ribe_core layout from the SG13_dev PCells; writes build/gds/ribe_core.gds
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ribe_core.py
import os
import pya

# device sizes (um), as in cells/ribe_core.spice
SW_W = [136.0, 104.0, 104.0, 104.0]           # switch segments 1..4, sg13_hv_nmos
SW_NG = [68, 52, 52, 52]
SW_L = 0.45
SB_W, SB_NG = 80.0, 40                     # bank switch, sg13_hv_nmos
INV_N_W, INV_N_NG = [16.0, 14.0, 14.0, 14.0], [8, 7, 7, 7]     # last inverters, sg13_lv
INV_P_W, INV_P_NG = [36.0, 28.0, 28.0, 28.0], [18, 14, 14, 14]
INV_L = 0.13
CC_SIDE = [34.7, 30.1, 30.1, 30.1]         # coupling caps, cap_cmim w = l
CB_SIDE = 2.5                              # bank cap, cap_cmim w = l
RG_W, RG_L = [2.25, 1.7, 1.7, 1.7], 10.6    # gate returns, rppd
RS_W, RS_L = 32.0, 0.5                     # segment 1 series rppd
RB_W, RB_L = 0.5, 40.0                     # bank bleed rppd

# floorplan (um)
CENTRE_GAP = 6.0      # between the p and n drain spines
SPINE_W = 4.0         # drain spine, TopMetal2
STRAP_W = 1.0         # vss and vlocal straps
ROW_GAP = 0.5         # between one switch row's gate and the next row's tap
PT_GAP, PT_L = 0.6, 0.6   # tap below each row: gap to the active, tap height
PB_H = 0.38           # gate poly bar
TM_BAND = 2.0         # stack height where it reaches TopMetal2
CHIMNEY = 2.6         # a drain band's stack up to the spine, at its inner end
DRAIN_TRIM = 0.4      # drain band stops this short of the finger ends, away from the gate bar
LINE = 0.6            # gate lines on Metal3/Metal4
TRACK = 1.0           # gate lines on Metal5
WIDE_SP = 0.6         # Metal1 to Metal5 spacing next to wide shapes
CAP_GAP = 1.2         # between coupling caps
INV_GAP = 3.0         # caps to inverters
NP_GAP = 1.2          # inverter nmos active to pmos active
BUS_W = 1.0           # vss, bank, vbias_aux and vbias buses, Metal3

GDS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
       "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125,
       "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134, "NWell": 31, "ThickGateOx": 44, "MIM": 36,
       "PolyRes": 128}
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


def wide_drains(strips, y0, y1, via_top=None):
    """Drain strips widened for one Via1 column each."""
    for s in strips:
        b = draw("Metal1", B(s.center().x - 0.145, y0, s.center().x + 0.145, y1))
        cuts("Via1", B(b.left, y0, b.right, via_top or y1))


def poly_contacts(x0, x1, y0, y1, xs):
    draw("GatPoly", B(x0, y0, x1, y1))
    cy = (y0 + y1) / 2
    for x in xs:
        draw("Cont", B(x - 0.08, cy - 0.08, x + 0.08, cy + 0.08))
    return cy


# ---------------------------------------------------------------- inner column: bank cap, spine, vss strap
CB_M5_W = pcell_box("cmim", w=um(CB_SIDE), l=um(CB_SIDE)).width()
XV = max(CB_M5_W, SPINE_W) + WIDE_SP          # row vss strap
XR0 = XV + STRAP_W + WIDE_SP + 0.3           # active of every switch row starts here

# ---------------------------------------------------------------- switch rows, bottom up: bank, 4, 3, 2, 1
rows = [("sb", SB_W, SB_NG)] + [(f"sw{k}", SW_W[k - 1], SW_NG[k - 1]) for k in (4, 3, 2, 1)]
row = {}
y0 = 0.0
for name, w, ng in rows:
    wf = w / ng
    box, strips, fingers = mos("nmosHV", w, ng, SW_L, XR0, y0)
    src, drn = strips[0::2], strips[1::2]
    # tap below, sources down to it
    tap_box, tap = device("ptap1", XV, y0 - PT_GAP - PT_L, w=um(snap(box.right - XV)), l=um(PT_L))
    tap_m1 = tap("Metal1")[0]
    for s in src:
        draw("Metal1", B(s.left, tap_m1.bottom, s.right, y0))
    # drains: one Via1 column per strip, a band of Metal2 and Metal3 over the active, a chimney at its inner end
    band = stack(B(drn[0].left - 0.1, y0, drn[-1].right + 0.1, y0 + wf - DRAIN_TRIM), M2, M3)
    wide_drains(drn, y0, y0 + wf, band.top)
    chimney = B(band.left, y0, band.left + CHIMNEY, y0 + max(TM_BAND, band.height()))
    if name != "sw1":
        draw("Metal2", chimney)
        stack(chimney, M3, TM2 if name != "sb" else M5)
    # gate: poly bar over the finger ends, one contact a finger, Metal1 bar to a stack at the outer end
    gy = poly_contacts(fingers[0].left, fingers[-1].right, y0 + wf + 0.18, y0 + wf + 0.18 + PB_H,
                       [f.center().x for f in fingers])
    gs = stack(B(strips[-1].right + 0.4, gy - 0.3, strips[-1].right + 1.0, gy + 0.3), M1, M3)
    draw("Metal1", B(fingers[0].left, gy - 0.13, gs.right, gy + 0.13))
    row_top = max(chimney.top, gs.top, gy + PB_H / 2)
    row[name] = dict(band=band, chimney=chimney, gate=gs, gy=gy, tap=tap_box, tap_m1=tap_m1, top=row_top)
    y0 = max(row_top + ROW_GAP + PT_GAP + PT_L, chimney.top + 2.0)   # 2.0: TopMetal2 space

draw("ThickGateOx", B(XV - 0.3, row["sb"]["tap"].bottom - 0.3,
                      max(r["gate"].right for r in row.values()) + 0.3, row["sw1"]["top"] + 0.1))

# segment 1: d1 band up to the series rppd, its far end up to TopMetal2
sw1, sb = row["sw1"], row["sb"]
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

# bank bleed under the bank row: one end up to the bank cap, the other to the bank row's tap
rb_box = pcell_box("rppd", 90, w=um(RB_W), l=um(RB_L))
rb_box, rb = device("rppd", 1.0 - rb_box.left, min(sb["tap"].bottom - 0.3, cb_box.bottom) - 1.0 - rb_box.top,
                    rot=90, w=um(RB_W), l=um(RB_L))
rb_bk, rb_vss = sorted(rb("Metal1"), key=lambda b: b.left)
bk = stack(B(rb_bk.left - 0.4, rb_bk.center().y - 0.3, rb_bk.right, rb_bk.center().y + 0.3), M1, M5)
draw("Metal5", B(bk.left, bk.bottom, bk.right, cb_box.bottom + 0.7))
x = rb_vss.center().x
draw("Metal1", B(x - 0.3, rb_vss.bottom, x + 0.3, sb["tap_m1"].top))
draw("Metal1", B(min(x - 0.3, sb["tap_m1"].right - 1.0), sb["tap_m1"].bottom, max(x + 0.3, sb["tap_m1"].right),
                 sb["tap_m1"].top))
column_bottom = min(rb_box.bottom, cb_box.bottom)
column_top = max(rs_top.top, rs_box.top, sw1["top"])

# ---------------------------------------------------------------- coupling caps under the rows, 2 x 2
# 1 | 2      g_1 and o_1 run above the caps, g_4 and o_4 below
# 4 | 3      g_2, g_3, o_2 and o_3 come in from the outer side
h1 = column_bottom - WIDE_SP - TM_BAND / 2
cap_m5 = [side_ + 1.2 for side_ in CC_SIDE]
x_out = max(cap_m5[0], cap_m5[3]) + CAP_GAP
cap_top = h1 - TRACK / 2 - WIDE_SP
cap_low = cap_top - max(cap_m5[0], cap_m5[1]) - CAP_GAP
caps = {}
for k, (x, y) in {1: (0, cap_top), 2: (x_out, cap_top), 3: (x_out, cap_low), 4: (0, cap_low)}.items():
    box, shapes = device("cmim", x + 0.6, y - cap_m5[k - 1] + 0.6, w=um(CC_SIDE[k - 1]), l=um(CC_SIDE[k - 1]))
    caps[k] = dict(m5=box, tm1=shapes("TopMetal1")[0])
h3 = min(caps[3]["m5"].bottom, caps[4]["m5"].bottom) - WIDE_SP - TRACK / 2
assert caps[1]["tm1"].right - TM_BAND > SPINE_W + 2.0, "o_1 would pass under the drain spine"

# ---------------------------------------------------------------- gate channel beside the caps: gate lines, gate returns
XG0 = max([r["gate"].right for r in row.values()] + [rs_box.right, rb_box.right, caps[2]["m5"].right,
                                                    caps[3]["m5"].right]) + 1.0
x_bank = XG0 + LINE / 2
rg_pitch = max(RG_W) + 1.6
x_rg = [x_bank + rg_pitch * k for k in (1, 2, 3, 4)]
gate_y = [row[f"sw{k}"]["gy"] for k in (1, 2, 3, 4)]
target = [h1, caps[2]["m5"].top - 1.5, caps[3]["m5"].top - 1.5, h3]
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
    cap = caps[k + 1]["m5"]
    if k in (0, 3):   # inner caps: along the channel above or below, then a stub into the plate
        draw("Metal5", B(cap.right - TM_BAND, t - TRACK / 2, x + TRACK / 2, t + TRACK / 2))
        stub_y = cap.top - 0.6 if k == 0 else cap.bottom + 0.6
        draw("Metal5", B(cap.right - TM_BAND, stub_y, cap.right, t))
    else:
        draw("Metal5", B(cap.right - 0.6, t - TRACK / 2, x + TRACK / 2, t + TRACK / 2))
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
    tap_box, tap = device("ptap1", XD, yn - PT_GAP - PT_L, w=um(snap(right - XD)), l=um(PT_L))
    ntap_box, ntap = device("ntap1", XD, yp + p_wf + 0.6, w=um(snap(right - XD)), l="1u")
    tap_m1, ntap_m1 = tap("Metal1")[0], ntap("Metal1")[0]
    draw("NWell", B(XD - 0.31, yp - 0.31, ntap_box.right, ntap_box.top))
    for s in n_strips[0::2]:
        draw("Metal1", B(s.left, tap_m1.bottom, s.right, yn))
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
    return dict(out=out, a=a_bar, tap=tap_m1, ntap=ntap_m1, bottom=tap_box.bottom, top=ntap_box.top,
                right=max(right, ntap_box.right), yc=out.center().y)


def reach(k):
    """Inverter k's extent either side of its output's centre, with a gap."""
    return (INV_N_W[k] / INV_N_NG[k] + NP_GAP + INV_P_W[k] / INV_P_NG[k]) / 2 + 2.5


yc = [h1, caps[2]["tm1"].center().y, caps[3]["tm1"].center().y, h3]
yc[1] = min(yc[1], yc[0] - reach(0) - reach(1))
yc[2] = min(yc[2], yc[1] - reach(1) - reach(2))
yc[3] = min(yc[3], yc[2] - reach(2) - reach(3))
inv = [inverter(k, snap(y)) for k, y in enumerate(yc)]
# outputs to the top plates on TopMetal2
for k in range(4):
    tm1, y = caps[k + 1]["tm1"], inv[k]["yc"]
    if k in (1, 2):
        pad = B(tm1.right - TM_BAND, y - TM_BAND / 2, tm1.right, y + TM_BAND / 2)
    else:
        pad_y = tm1.top - TM_BAND if k == 0 else tm1.bottom
        pad = B(tm1.right - TM_BAND, pad_y, tm1.right, pad_y + TM_BAND)
        draw("TopMetal2", B(pad.left, min(pad.bottom, y - TM_BAND / 2), pad.right, max(pad.top, y + TM_BAND / 2)))
    cuts("TopVia2", pad)
    draw("TopMetal2", B(pad.left, y - TM_BAND / 2, XI0 + TM_BAND, y + TM_BAND / 2))
# taps to the vss and vlocal straps
x_vss = max(i["right"] for i in inv) + WIDE_SP
x_vl = x_vss + STRAP_W + WIDE_SP
for i in inv:
    stack(B(x_vss, i["tap"].bottom - 0.07, x_vss + STRAP_W, i["tap"].top + 0.07), M1, M2)
    draw("Metal1", B(i["tap"].right - 0.1, i["tap"].bottom - 0.07, x_vss, i["tap"].top + 0.07))
    stack(B(x_vl, i["ntap"].bottom, x_vl + STRAP_W, i["ntap"].top), M1, M2)
    draw("Metal1", B(i["ntap"].right - 0.1, i["ntap"].bottom, x_vl, i["ntap"].top))
vlocal = draw("Metal2", B(x_vl, inv[3]["ntap"].bottom, x_vl + STRAP_W, inv[0]["ntap"].top))

# ---------------------------------------------------------------- buses above the rows
bus = {}
right_end = {"vss": x_vss + STRAP_W, "bank": x_bank + LINE / 2, "vbias_aux": x_rg[3] + LINE / 2,
             "vbias": x_rg[0] + LINE / 2}
for n, name in enumerate(("vss", "bank", "vbias_aux", "vbias")):
    y = column_top + 1.0 + n * (BUS_W + WIDE_SP)
    bus[name] = draw("Metal3", B(0, y, right_end[name], y + BUS_W))
stack(B(XV, bus["vss"].bottom, XV + STRAP_W, bus["vss"].top), M1, M3)
draw("Metal1", B(XV, sb["tap"].bottom, XV + STRAP_W, bus["vss"].top))
stack(B(x_vss, bus["vss"].bottom, x_vss + STRAP_W, bus["vss"].top), M2, M3)
draw("Metal2", B(x_vss, inv[3]["tap"].bottom, x_vss + STRAP_W, bus["vss"].top))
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


def label(text, layer, point):
    top.shapes(ly.layer(GDS[layer], 25)).insert(pya.DText(text, pya.DTrans(point)))


for name, b in bus.items():
    label(name, "Metal3", pya.DPoint(0, b.center().y))
for s, t in (("p", p_side), ("n", n_side)):
    label(f"drain_{s}", "TopMetal2", t * pya.DPoint(SPINE_W / 2, spine.top - 1.0))
    label(f"vlocal_{s}", "Metal2", t * vlocal.center())
    label(f"g_{s}1", "Metal5", t * g1_point)
    for k in range(4):
        label(f"a_{s}{k + 1}", "Metal1", t * inv[k]["a"].center())

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
out = os.path.join(root, "build", "gds", "ribe_core.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
b = top.dbbox()
print(f"ribe_core: {b.width():.2f} x {b.height():.2f} um, written to {out}")
