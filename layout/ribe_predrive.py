# ribe_predrive layout from the SG13_dev PCells; writes build/gds/ribe_predrive.gds
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ribe_predrive.py
import os
import pya

# device sizes (um), as in cells/ribe_predrive.spice; NANDs 1..4 from the centre out
NAND_P_W = [13.5, 10.53, 10.53, 10.53]     # pull-ups, both of a NAND, sg13_lv_pmos
NAND_N_W = [9.0, 7.02, 7.02, 7.02]         # pull-down stack, both devices, sg13_lv_nmos
NAND_NG = 2
NAND_L = 0.13

# floorplan (um)
CENTRE_GAP = 3.0      # between the two sides' devices
COL_GAP = 0.6         # between a NAND's carrier column and its enable column
NAND_GAP = 0.8        # between NANDs
RAIL_H = 2.0          # vss and vlocal rails, Metal1 to Metal3
NTAP_H = 1.0          # ntap under the vlocal rail's metal
PT_GAP = 0.6          # nmos active to the vss rail
NT_GAP = 0.6          # pmos active to the vlocal rail
BUS_W = 0.5           # carrier and enable buses, Metal2, between the rows
BUS_SP = 0.35
BUS_EDGE = 0.4        # a row's Metal2 to the nearest bus
MID_H = 1.0           # mid band, Metal3, at the foot of the nmos row
OUT_GAP = 0.35        # mid band to the output pad on the carrier nmos drain
LINK_W = 0.6          # output riser, Metal3
BAND_H = 1.0          # output band across the pmos row, Metal3
STRIP = 0.29          # a contacted strip widened for one Via1 column

GDS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
       "Metal3": 30, "NWell": 31, "pSD": 14}
METALS = ["Metal1", "Metal2", "Metal3"]
M1, M2, M3 = range(3)
VIAS = ["Via1", "Via2"]
CUT = {"Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05)}   # size, space, enclosure

GRID = 0.005
if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("no SG13_dev library: set KLAYOUT_PATH to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ribe_predrive")
side = ly.create_cell("ribe_predrive_side")   # n side as drawn; the p side is its mirror image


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
    if name not in ("nmos", "pmos"):
        return
    fingers = boxes("GatPoly")
    got = {"l": fingers[0].width(), "ng": len(fingers), "w": len(fingers) * boxes("Activ")[0].height()}
    for key, value in want.items():
        if abs(got[key] - value) > 0.005 * value:
            raise ValueError(f"{name} with {key}={params[key]} is drawn with {key}={got[key]:g}")


def device(name, x, y, **params):
    """Place a PCell in the side cell; return its placed box and a function giving its merged shapes on a layer."""
    cell = ly.create_cell(name, "SG13_dev", params)
    drawn_as_asked(name, cell, params)
    t = pya.DCplxTrans(1, 0, False, snap(x), snap(y))
    side.insert(pya.DCellInstArray(cell.cell_index(), t))

    def shapes(layer):
        region = pya.Region(cell.begin_shapes_rec(ly.layer(GDS[layer], 0)))
        boxes = [p.bbox().to_dtype(ly.dbu).transformed(t) for p in region.merged().each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))
    return cell.dbbox().transformed(t), shapes


def um(v):
    return f"{v:g}u"


def mos(name, w, x, y):
    """A two-finger MOS with its active's lower left at (x, y): bbox, S/D/S strips and poly fingers."""
    box, shapes = device(name, x, y, w=um(w), l=um(NAND_L), ng=str(NAND_NG))
    strips = [s for s in shapes("Metal1") if abs(s.height() - w / NAND_NG) < 0.01]
    return box, strips, shapes("GatPoly")


def strip(s, y0, y1, via=None):
    """A strip widened to STRIP from y0 to y1, with a Via1 column over (y0, y1) or over via."""
    b = draw("Metal1", B(s.center().x - STRIP / 2, y0, s.center().x + STRIP / 2, y1))
    if via:
        cuts("Via1", B(b.left, via[0], b.right, via[1]))
    return b


def pad(s, y0, y1, top_layer=M2):
    """Metal2 (and Metal3) over a strip from y0 to y1, with Via1 and, for Metal3, Via2."""
    b = B(s.center().x - STRIP / 2, y0, s.center().x + STRIP / 2, y1)
    return stack(b, M1, top_layer)


# ---------------------------------------------------------------- rows
# nmos actives end at y = 0 and pmos actives start at y = GAP; the buses run between them
P_WF = [w / NAND_NG for w in NAND_P_W]
N_WF = [w / NAND_NG for w in NAND_N_W]
tracks = ["in", "en_seg1", "en_seg234"]
GAP = snap(2 * BUS_EDGE + len(tracks) * BUS_W + (len(tracks) - 1) * BUS_SP)
track_y = {name: BUS_EDGE + k * (BUS_W + BUS_SP) + BUS_W / 2 for k, name in enumerate(tracks)}
vss_top = -max(N_WF) - PT_GAP
vlocal_bottom = GAP + max(P_WF) + NT_GAP

# ---------------------------------------------------------------- NANDs from the centre out
# Each NAND is two columns: the carrier column (pmos xp1 over nmos xn1) and the enable
# column (xp2 over xn2). A poly plate joins each column's two devices between the rows.
X0 = CENTRE_GAP / 2
nand = []
x = X0
for k in range(4):
    cols = {}
    for col, x_col in (("in", x), ("en", None)):
        if x_col is None:
            x_col = cols["in"]["n_box"].right + COL_GAP
        n_box, n_strips, n_fingers = mos("nmos", NAND_N_W[k], x_col, -N_WF[k])
        p_box, p_strips, p_fingers = mos("pmos", NAND_P_W[k], x_col, GAP)
        # gate: poly plate over the finger ends, a contact column and a Metal1 cover along it
        plate = draw("GatPoly", B(n_fingers[0].left, 0.18, n_fingers[-1].right, GAP - 0.18))
        xc = plate.center().x
        cover = draw("Metal1", B(xc - STRIP / 2, 0.2, xc + STRIP / 2, GAP - 0.2))
        y = 0.25
        while y + 0.16 <= GAP - 0.25 + 1e-6:
            draw("Cont", B(xc - 0.08, y, xc + 0.08, y + 0.16))
            y += 0.34
        cols[col] = dict(n_box=n_box, p_box=p_box, n=n_strips, p=p_strips, cover=cover, x=xc)
    a, e = cols["in"], cols["en"]
    yn = -N_WF[k]
    yp_top = GAP + P_WF[k]

    # mid: the carrier nmos's outer strips to the enable nmos's middle strip, on Metal3 at the foot
    mid = B(a["n"][0].center().x - STRIP / 2, yn + 0.1, e["n"][1].center().x + STRIP / 2, yn + 0.1 + MID_H)
    draw("Metal3", mid)
    # The enable nmos's middle strip carries the whole stack current, so it has Metal2 and
    # Metal3 along the device; the carrier nmos's outer strips have Metal2 and reach Metal3 at the foot.
    for s in (a["n"][0], a["n"][2]):
        strip(s, yn, 0)
        pad(s, yn, 0, M2)
        cuts("Via2", B(s.center().x - STRIP / 2, mid.bottom, s.center().x + STRIP / 2, mid.top))
    strip(e["n"][1], yn, 0)
    pad(e["n"][1], yn, 0, M3)

    # vss: the enable nmos's outer strips down into the rail, Metal2 over the Metal1
    # A source strip alone would carry about 1.1 mA/um RMS in segment 1, over the
    # kit's 1 mA/um, so every source strip has Metal2 on top along the whole device.
    for s in (e["n"][0], e["n"][2]):
        strip(s, vss_top - 0.5, 0, (yn, 0))
        draw("Metal2", B(s.center().x - STRIP / 2, vss_top - 0.5, s.center().x + STRIP / 2, 0))

    # vlocal: all four pmos outer strips up into the rail, Metal2 over the Metal1
    for c in (a, e):
        for s in (c["p"][0], c["p"][2]):
            strip(s, GAP, vlocal_bottom + 0.5, (GAP, yp_top))
            draw("Metal2", B(s.center().x - STRIP / 2, GAP, s.center().x + STRIP / 2, vlocal_bottom + 0.5))

    # output: pads on the three drains, a Metal3 riser from the nmos up to a band across the pmos row
    n_out = pad(a["n"][1], mid.top + OUT_GAP, 0, M3)
    strip(a["n"][1], yn, 0)
    for c in (a, e):
        strip(c["p"][1], GAP, yp_top)
        pad(c["p"][1], GAP, yp_top, M3)
    band = draw("Metal3", B(a["p"][1].center().x - STRIP / 2, GAP, e["p"][1].center().x + STRIP / 2, GAP + BAND_H))
    riser = draw("Metal3", B(a["x"] - LINK_W / 2, n_out.bottom, a["x"] + LINK_W / 2, band.top))
    # one pSD over the NAND's two pmos, whose own implants come closer than pSD.b
    draw("pSD", B(a["p_box"].left + 0.13, GAP - 0.3, e["p_box"].right - 0.13, yp_top + 0.3))
    nand.append(dict(a=a, e=e, band=band, right=max(e["n_box"].right, e["p_box"].right)))
    x = e["n_box"].right + NAND_GAP

x_end = max(n["right"] for n in nand) + 0.6

# ---------------------------------------------------------------- buses between the rows
# The enable buses start at the centre line, where they meet the mirrored side's.
bus = {}
bus["in"] = B(nand[0]["a"]["x"] - STRIP / 2, track_y["in"] - BUS_W / 2, nand[3]["a"]["x"] + STRIP / 2,
              track_y["in"] + BUS_W / 2)
bus["en_seg1"] = B(0, track_y["en_seg1"] - BUS_W / 2, nand[0]["e"]["x"] + STRIP / 2, track_y["en_seg1"] + BUS_W / 2)
bus["en_seg234"] = B(0, track_y["en_seg234"] - BUS_W / 2, nand[3]["e"]["x"] + STRIP / 2,
                     track_y["en_seg234"] + BUS_W / 2)
for b in bus.values():
    draw("Metal2", b)


def tap(name, cover, b):
    cuts("Via1", B(cover.left, b.bottom, cover.right, b.top))


for k, n in enumerate(nand):
    tap("in", n["a"]["cover"], bus["in"])
    tap("en", n["e"]["cover"], bus["en_seg1" if k == 0 else "en_seg234"])

# ---------------------------------------------------------------- rails
# vss: ptap from the centre line out, Metal1 to Metal3; the mirrored side's rail meets it at x = 0
vss = B(0, vss_top - RAIL_H, x_end, vss_top)
tap_cell, tap_shapes = device("ptap1", 0.4, vss.bottom, w=um(snap(x_end - 0.8)), l=um(RAIL_H))
draw("Activ", vss)
draw("pSD", B(vss.left, vss.bottom - 0.03, vss.right + 0.03, vss.top + 0.03))
stack(vss, M1, M3)

# vlocal: ntap under a Metal1 to Metal3 rail, the nwell over the pmos row and the rail
vlocal = B(X0 - 0.3, vlocal_bottom, x_end, vlocal_bottom + RAIL_H)
device("ntap1", vlocal.left, vlocal.top - NTAP_H, w=um(snap(vlocal.width())), l=um(NTAP_H))
stack(vlocal, M1, M3)
draw("NWell", B(X0 - 0.31 - 0.3, GAP - 0.31, x_end + 0.24, vlocal.top + 0.24))

# ---------------------------------------------------------------- top: both sides, labels
n_side = pya.DCplxTrans(1, 0, False, 0, 0)
p_side = pya.DCplxTrans(1, 180, True, 0, 0)      # mirror about the centre line
for t in (p_side, n_side):
    top.insert(pya.DCellInstArray(side.cell_index(), t))


def label(text, layer, point):
    top.shapes(ly.layer(GDS[layer], 25)).insert(pya.DText(text, pya.DTrans(point)))


label("vss", "Metal2", pya.DPoint(0, vss.center().y))
label("en_seg1", "Metal2", pya.DPoint(0, bus["en_seg1"].center().y))
label("en_seg234", "Metal2", pya.DPoint(0, bus["en_seg234"].center().y))
for s, t, carrier in (("p", p_side, "inp"), ("n", n_side, "inn")):
    label(carrier, "Metal2", t * bus["in"].center())
    label(f"vlocal_{s}", "Metal2", t * vlocal.center())
    for k in range(4):
        label(f"a_{s}{k + 1}", "Metal3", t * nand[k]["band"].center())

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
out = globals().get("gds") or os.path.join(root, "build", "gds", "ribe_predrive.gds")   # klayout -rd gds=PATH
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
b = top.dbbox()
print(f"ribe_predrive: {b.width():.2f} x {b.height():.2f} um, written to {out}")
